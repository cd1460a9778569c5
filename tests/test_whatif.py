import tomllib
from pathlib import Path

import pytest

from swante import cells
from swante.layout import whatif

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLES = sorted(CASES.glob("whatif_*.toml"))
CONFIG = ROOT / "signoff" / "whatif.toml"


def configuration():
    with open(CONFIG, "rb") as f:
        return tomllib.load(f)


# NAMES

def test_no_what_if_takes_a_library_or_planned_name():
    names = [whatif.cell_name(table) for table in TABLES]
    assert whatif.clashes(names, set(cells.cells()), whatif.planned_cells(whatif.PENDING)) == []


@pytest.mark.parametrize("library, planned, found", [
    ({"swante_whatif_fingers"}, set(), "swante_whatif_fingers is a library cell"),
    (set(), {"swante_whatif_fingers"}, "swante_whatif_fingers is a plan:cell row")])
def test_a_taken_name_is_refused(library, planned, found):
    names = ["swante_whatif_cross_latch", "swante_whatif_fingers"]
    taken = whatif.clashes(names, library | {"swante_dom_and2_1"}, planned | {"swante_fill_dh_1"})
    assert len(taken) == 1 and taken[0].startswith(found)


def test_planned_cells_are_read_from_their_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# plan:cell:swante_commented not a row\n\n"
                       "plan:cell:swante_dice_dfrbp_1    not built yet\n"
                       "plan:fault:dice_cut_coupling    not built yet\n")
    assert whatif.planned_cells(pending) == {"swante_dice_dfrbp_1"}
    assert "swante_dice_dfrbp_1" in whatif.planned_cells(whatif.PENDING)


def test_table_and_cell_name_must_agree(tmp_path):
    text = (CASES / "whatif_cross_latch.toml").read_text()
    other = tmp_path / "whatif_other.toml"
    other.write_text(text)
    with pytest.raises(ValueError, match="must be swante_whatif_other"):
        whatif.cell_name(other)
    plain = tmp_path / "cross_latch.toml"
    plain.write_text(text.replace("swante_whatif_cross_latch", "swante_cross_latch"))
    with pytest.raises(ValueError, match=r"in a file whatif_\*\.toml"):
        whatif.cell_name(plain)


def test_a_table_of_two_cells_is_refused(tmp_path):
    text = (CASES / "whatif_cross_latch.toml").read_text()
    double = tmp_path / "whatif_cross_latch.toml"
    double.write_text(text + text.replace("swante_whatif_cross_latch", "swante_whatif_twice"))
    with pytest.raises(ValueError, match="holds one cell, found 2"):
        whatif.cell_name(double)


@pytest.mark.parametrize("text", [None, "[cells.swante_whatif_garbled\n"])
def test_a_missing_or_garbled_table_stops_the_step(tmp_path, text):
    table = tmp_path / "whatif_garbled.toml"
    if text is not None:
        table.write_text(text)
    with pytest.raises(SystemExit, match="^whatif: "):
        whatif.main(["--out", str(tmp_path / "out"), str(table)])


# CONFIGURATION

def test_configuration_lists_every_table():
    config = configuration()
    names = {whatif.cell_name(table) for table in TABLES}
    assert set(config["library"]["cells"]) == names
    assert {cell["name"] for cell in config["cell"]} == names


def test_configuration_takes_ports_and_schematic_from_each_table():
    config = {cell["name"]: cell for cell in configuration()["cell"]}
    for table in TABLES:
        name = whatif.cell_name(table)
        assert config[name]["ports"] == cells.cells(table)[name]["ports"]
        assert config[name]["schematic"] == f"tests/cases/{table.stem}.cdl"
        assert config[name]["joined"] == ["VSS"]


def test_configuration_includes_the_locked_limits():
    config = configuration()
    assert config["include"] == "signoff/swante.limits.toml"
    assert config["library"]["layout"] == "build/whatif/{cell}.gds"


# REFUSED BUILDS

def test_a_refused_table_leaves_its_message_and_the_rest_are_built(tmp_path):
    table = tmp_path / "whatif_fingers.toml"
    table.write_text((CASES / "whatif_fingers.toml").read_text()
                     .replace("width_sites = 9", "width_sites = 8"))
    out = tmp_path / "out"
    out.mkdir()
    stale = out / "swante_whatif_fingers.gds"
    stale.write_text("an earlier build")

    assert whatif.main(["--out", str(out), str(table),
                        str(CASES / "whatif_pmos_fingers.toml")]) == 0
    refused = out / "swante_whatif_fingers.refused"
    assert "lower row needs 4.090 um" in refused.read_text()
    assert not stale.exists() and not (out / "swante_whatif_fingers.lef").exists()
    assert (out / "swante_whatif_pmos_fingers.gds").exists()
    assert (out / "swante_whatif_pmos_fingers.lef").exists()


def test_a_build_that_fails_otherwise_stops_the_step(tmp_path):
    table = tmp_path / "whatif_fingers.toml"
    table.write_text((CASES / "whatif_fingers.toml").read_text().replace("nf = 2", "nf = 0", 1))
    with pytest.raises(SystemExit, match="exited 1"):
        whatif.main(["--out", str(tmp_path / "out"), str(table)])
    assert not (tmp_path / "out" / "swante_whatif_fingers.refused").exists()
