import copy
from pathlib import Path

import pytest

from swante import cells
from swante.layout import domino, placer
from test_cells import check_cell, read_cdl

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = "swante_dom_and2_1"
FINGERS = "swante_whatif_fingers"
PMOS_FINGERS = "swante_whatif_pmos_fingers"
STACK = ("MN_FOOT", "MN_A", "MN_B")


def what_if(name=FINGERS):
    return copy.deepcopy(cells.cells(CASES / f"{name.removeprefix('swante_')}.toml")[name])


def plan_of(table):
    return placer.Plan.from_table(table["plan"])


def library():
    return copy.deepcopy(cells.cells())


# WHAT-IF TABLES

@pytest.mark.parametrize("name", [FINGERS, PMOS_FINGERS])
def test_what_if_table_and_schematic_agree(name):
    cdl = CASES / f"{name.removeprefix('swante_')}.cdl"
    assert check_cell(what_if(name), read_cdl(cdl, name)) == []


@pytest.mark.parametrize("name, changed", [(FINGERS, STACK), (PMOS_FINGERS, ("MP_OUT",))])
def test_what_if_differs_from_the_library_only_in_fingers(name, changed):
    table, base = what_if(name), library()[CELL]
    assert set(table["devices"]) == set(base["devices"])
    for device, fields in base["devices"].items():
        expected = dict(fields, nf=2) if device in changed else fields
        assert table["devices"][device] == expected


@pytest.mark.parametrize("name", [FINGERS, PMOS_FINGERS])
def test_what_if_plan_is_the_library_plan(name):
    assert plan_of(what_if(name)) == domino.plan()


def test_stack_is_folded_with_its_inner_nets_joined():
    table = what_if()
    rows, _poly, trunk_x, _width, _model = placer.plan_cell(FINGERS, table, plan_of(table))
    lower = rows[0]
    gates = [e.instance for e in lower.sides["nmos"] if isinstance(e, placer.Gate)]
    assert gates == ["MN_B_1", "MN_B_2", "MN_A_1", "MN_A_2", "MN_FOOT_1", "MN_FOOT_2"]
    assert lower.gutter == {"N1": "down", "N2": "up"}
    assert trunk_x["X"] == lower.diffusions(net="X", side="nmos")[0].x


# LIMITS

@pytest.mark.parametrize("w, nf", [(0.75, 1), (1.49, 2)])
def test_device_too_wide_for_its_band_names_it(w, nf):
    table = library()
    table[CELL]["devices"]["MN_A"].update(w=w, nf=nf)
    with pytest.raises(placer.LayoutError, match=r"MN_A: .* do not fit the lower row's nmos band"):
        placer.plan_cell(CELL, table[CELL], domino.plan())


def test_device_at_the_band_fits():
    table = library()
    table[CELL]["devices"]["MN_A"].update(w=1.48, nf=2)
    table[CELL]["devices"]["MN_B"].update(w=1.48, nf=2)
    table[CELL]["devices"]["MN_FOOT"].update(w=1.48, nf=2)
    table[CELL]["width_sites"] = 9
    placer.plan_cell(CELL, table[CELL], domino.plan())


def test_pmos_too_wide_names_it():
    table = library()
    table[CELL]["devices"]["MP_OUT"].update(w=1.13)
    with pytest.raises(placer.LayoutError, match=r"MP_OUT: .* upper row's pmos band"):
        placer.plan_cell(CELL, table[CELL], domino.plan())


def test_pmos_fingers_are_bridged():
    table = what_if(PMOS_FINGERS)
    rows, _poly, _trunk_x, _width, _model = placer.plan_cell(PMOS_FINGERS, table, plan_of(table))
    upper = rows[1]
    columns = [c for c in upper.columns if c.pmos is not None and c.pmos.device == "MP_OUT"]
    assert len(columns) == 2 and columns[0].group == columns[1].group
    assert [side for c in columns for side, _c in c.bridges] == ["pmos"]


def test_narrow_cell_names_the_row_and_the_sites_it_needs():
    table = library()
    table[CELL]["width_sites"] = 3
    with pytest.raises(placer.LayoutError, match=r"upper row needs 2.095 um, .* it fits 5"):
        placer.plan_cell(CELL, table[CELL], domino.plan())


def test_what_if_one_site_short_fails():
    table = what_if()
    table["width_sites"] = 8
    with pytest.raises(placer.LayoutError, match=r"lower row needs 4.090 um, .* it fits 9"):
        placer.plan_cell(FINGERS, table, plan_of(table))


def test_device_left_out_of_the_rows_fails():
    table = library()
    table[CELL]["devices"]["MN_EXTRA"] = dict(table[CELL]["devices"]["MN_OUT"])
    with pytest.raises(placer.LayoutError, match="MN_EXTRA must be listed once"):
        placer.plan_cell(CELL, table[CELL], domino.plan())


def test_pins_keep_clear_of_the_trunk():
    rows, _poly, trunk_x, _width, _model = placer.plan_cell(CELL, library()[CELL], domino.plan())
    pins = [(net, box) for row in rows for net, _layer, box, pin in row.metal if pin]
    assert sorted(net for net, _box in pins) == ["A", "B", "CLK", "Y"]
    for _net, box in pins:
        assert abs((box[0] + box[2]) / 2 - trunk_x["X"]) >= placer.TRUNK_KEEPOUT


# METAL1 SPACING

SHORT = (0.0, 0.0, 0.16, 1.0)


@pytest.mark.parametrize("gap, ok", [(0.18, True), (0.175, False)])
def test_space_beside_a_short_line(gap, ok):
    other = (0.16 + gap, 0.0, 0.32 + gap, 1.0)
    assert placer.clear(SHORT, other) is ok
    assert placer.clear(other, SHORT) is ok


@pytest.mark.parametrize("run, ok", [(1.0, True), (1.005, False)])
def test_long_parallel_run_beside_a_wide_line_needs_the_wide_space(run, ok):
    wide = (0.0, 0.0, 0.31, run)
    other = (0.49, 0.0, 0.65, run)
    assert placer.clear(wide, other) is ok
    assert placer.clear(other, wide) is ok


def test_long_parallel_run_of_narrow_lines_keeps_the_plain_space():
    line = (0.0, 0.0, 0.16, 1.5)
    other = (0.34, 0.0, 0.50, 1.5)
    assert placer.clear(line, other) and placer.clear(other, line)
