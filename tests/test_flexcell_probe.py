import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flexcell_probe", ROOT / "flow" / "flexcell_probe.py")
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)


def test_markers_counted_per_rule():
    counts = probe.fired_rules(CASES / "flexcell_probe_two_rules.lyrdb")
    assert counts == {"Gat.d": 2, "NW.d": 3}


def test_clean_report_fires_nothing():
    assert probe.fired_rules(CASES / "flexcell_probe_clean.lyrdb") == {}


def test_garbled_report_raises():
    with pytest.raises(ValueError, match="not a KLayout report"):
        probe.fired_rules(CASES / "flexcell_probe_garbled.lyrdb")


def test_undeclared_category_raises():
    with pytest.raises(ValueError, match="undeclared category 'CntB.h1'"):
        probe.fired_rules(CASES / "flexcell_probe_undeclared.lyrdb")


def test_missing_report_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        probe.fired_rules(tmp_path / "absent.lyrdb")


@pytest.mark.parametrize("text, name", [
    ("'Gat.d'", "Gat.d"),
    ("NW_a", "NW_a"),
    ("group.'M1.b'", "group.M1.b"),
])
def test_category_paths(text, name):
    assert probe.category_name(text) == name


def test_unbalanced_quote_raises():
    with pytest.raises(ValueError):
        probe.category_name("'Gat.d")
