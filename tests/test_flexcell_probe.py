import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "flexcell.toml"
spec = importlib.util.spec_from_file_location("flexcell_probe", ROOT / "flow" / "flexcell_probe.py")
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)

CELLS = ["flexcell_inv_x1_stock", "flexcell_inv_x1_moved"]


def test_config_lists_both_inverters():
    assert probe.config_cells(CONFIG) == CELLS


def test_markers_counted_per_rule():
    fired = probe.fired_rules(CASES / "flexcell_report_two_rules.json", CELLS)
    assert fired == {"flexcell_inv_x1_stock": {},
                     "flexcell_inv_x1_moved": {"Gat.d": 2, "NW.d": 5}}


def test_report_printed(capsys):
    code = probe.main(["--report", str(CASES / "flexcell_report_two_rules.json"),
                       "--config", str(CONFIG)])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "flexcell_inv_x1_stock: 0 rules fire",
        "flexcell_inv_x1_moved/Gat.d: 2 markers",
        "flexcell_inv_x1_moved/NW.d: 5 markers",
        "flexcell_inv_x1_moved: 2 rules fire",
    ]


def test_cell_without_item_raises():
    with pytest.raises(ValueError, match="flexcell_inv_x1_stock: neither passed nor fired"):
        probe.fired_rules(CASES / "flexcell_report_no_item.json", CELLS)


def test_error_item_raises():
    with pytest.raises(ValueError, match="flexcell_inv_x1_moved: could not be checked"):
        probe.fired_rules(CASES / "flexcell_report_error.json", CELLS)


def test_error_item_exits_nonzero(capsys):
    code = probe.main(["--report", str(CASES / "flexcell_report_error.json"),
                       "--config", str(CONFIG)])
    assert code != 0
    assert "could not be checked" in capsys.readouterr().err


def test_missing_report_exits_nonzero(tmp_path, capsys):
    code = probe.main(["--report", str(tmp_path / "report.json"), "--config", str(CONFIG)])
    assert code != 0
    assert "No such file" in capsys.readouterr().err


def test_garbled_report_raises(tmp_path):
    path = tmp_path / "report.json"
    path.write_text((CASES / "flexcell_report_two_rules.json").read_text()[:600])
    with pytest.raises(ValueError, match="not JSON"):
        probe.fired_rules(path, CELLS)


def test_report_without_drc_raises(tmp_path):
    report = json.loads((CASES / "flexcell_report_two_rules.json").read_text())
    report["checks"] = {}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(ValueError, match="no drc check"):
        probe.fired_rules(path, CELLS)


def test_unread_item_raises(tmp_path):
    report = json.loads((CASES / "flexcell_report_two_rules.json").read_text())
    report["checks"]["drc"]["items"][0]["text"] = "5 markers"
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(ValueError, match="unread fail item"):
        probe.fired_rules(path, CELLS)
