from pathlib import Path

import pytest

from swante import kit_checks as probe

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_markers_counted_per_rule():
    counts = probe.fired_rules(CASES / "kit_drc_two_rules.lyrdb")
    assert counts == {"Gat.d": 2, "NW.d": 3}


def test_clean_report_fires_nothing():
    assert probe.fired_rules(CASES / "kit_drc_clean.lyrdb") == {}


def test_garbled_report_raises():
    with pytest.raises(ValueError, match="not a KLayout report"):
        probe.fired_rules(CASES / "kit_drc_garbled.lyrdb")


def test_undeclared_category_raises():
    with pytest.raises(ValueError, match="undeclared category 'CntB.h1'"):
        probe.fired_rules(CASES / "kit_drc_undeclared.lyrdb")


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


# LVS

MATCH = """Cell pin lists are equivalent.
Device classes swante_dom_and2_1 and swante_dom_and2_1 are equivalent.

Final result: Circuits match uniquely.
.
"""


def test_lvs_match(tmp_path):
    path = tmp_path / "comp.out"
    path.write_text(MATCH)
    assert probe.lvs_result(path) is True


def test_lvs_mismatch(tmp_path):
    path = tmp_path / "comp.out"
    path.write_text(MATCH.replace("Circuits match uniquely.", "Netlists do not match."))
    assert probe.lvs_result(path) is False


def test_lvs_without_verdict_raises(tmp_path):
    path = tmp_path / "comp.out"
    path.write_text(MATCH.replace("Final result", "Result"))
    with pytest.raises(ValueError, match="0 'Final result' lines"):
        probe.lvs_result(path)


def test_lvs_two_verdicts_raise(tmp_path):
    path = tmp_path / "comp.out"
    path.write_text(MATCH + MATCH)
    with pytest.raises(ValueError, match="2 'Final result' lines"):
        probe.lvs_result(path)


def test_lvs_missing_output_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        probe.lvs_result(tmp_path / "absent.out")


def test_cdl_cards_become_subcircuit_calls():
    cdl = ".SUBCKT c Y A VDD VSS\n*.PININFO A:I Y:O\nMN Y A VSS VSS sg13_lv_nmos w=0.74u\n.ENDS c\n"
    assert probe.cdl_to_spice(cdl).splitlines() == [
        ".SUBCKT c Y A VDD VSS", "XMN Y A VSS VSS sg13_lv_nmos w=0.74u", ".ENDS c"]
