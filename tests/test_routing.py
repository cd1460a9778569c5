import copy
from pathlib import Path

import pytest

import kit_run
from swante import cells
from swante.layout import placer, route
from test_cells import check_cell, read_cdl

CASES = Path(__file__).resolve().parent / "cases"
LATCH = "swante_cross_latch"
DICE = "swante_dice_dlhq_1"


def what_if(stem, name):
    return copy.deepcopy(cells.cells(CASES / f"{stem}.toml")[name])


def plan_of(table):
    return placer.Plan.from_table(table["plan"])


# WHAT-IF TABLES

@pytest.mark.parametrize("stem, name", [("cross_latch", LATCH), ("dice_latch", DICE)])
def test_what_if_table_and_schematic_agree(stem, name):
    assert check_cell(what_if(stem, name), read_cdl(CASES / f"{stem}.cdl", name)) == []


# TRUNKS

def test_trunks_reach_gates_in_both_rows():
    table = what_if("cross_latch", LATCH)
    rows, _poly, trunk_x, _width = placer.plan_cell(LATCH, table, plan_of(table))
    assert sorted(trunk_x) == ["GATE", "X1", "X2"]
    lower, upper = rows
    padded = {(row.name, placer._column_net(c)) for row in rows for c in row.columns if c.pad}
    assert {("lower", "X2"), ("upper", "X1"), ("lower", "GATE"), ("upper", "GATE")} <= padded
    xs = sorted(trunk_x.values())
    assert all(b - a >= route.TRUNK_PITCH - 1e-9 for a, b in zip(xs, xs[1:]))
    pins = [(net, box) for row in rows for net, _layer, box, pin in row.metal if pin]
    assert sorted(net for net, _box in pins) == ["D", "DN", "GATE", "X1"]
    for _net, box in pins:
        middle = (box[0] + box[2]) / 2
        assert all(abs(middle - x) >= placer.TRUNK_KEEPOUT - 1e-9 for x in xs)


def test_trunks_one_site_short_fail_by_name():
    table = what_if("cross_latch", LATCH)
    table["width_sites"] = 5
    with pytest.raises(placer.RoutingError, match=r"swante_cross_latch: no zone routing found "
                                                 r"in \d+ tries .* stopped at (trunk|net) \w+"):
        placer.plan_cell(LATCH, table, plan_of(table))


def test_pin_on_a_net_with_one_diffusion():
    # D of the latch has one nMOS contact and nothing else in its row
    table = what_if("cross_latch", LATCH)
    rows, _poly, _trunk_x, _width = placer.plan_cell(LATCH, table, plan_of(table))
    lower = rows[0]
    assert "D" in lower.routed
    assert [d.side for d in lower.diffusions(net="D")] == ["nmos"]
    assert any(net == "D" and pin for net, _layer, _box, pin in lower.metal)


# DIFFUSION BREAKS AND STACKS

def test_break_starts_a_new_diffusion():
    table = what_if("cross_latch", LATCH)
    table["width_sites"] = 8
    plan = plan_of(table)
    lower = placer.Row(nmos=("MW1", placer.BREAK, "MN1"), pmos=plan.lower.pmos,
                       shared=plan.lower.shared, pins=plan.lower.pins)
    rows, _poly, _trunk_x, _width = placer.plan_cell(
        LATCH, table, placer.Plan(lower, plan.upper, plan.trunks))
    nets = [e.net for e in rows[0].sides["nmos"] if isinstance(e, placer.Diffusion)]
    assert nets == ["X1", "D", "X1", "VSS"]


def test_stacked_net_needs_both_contacts():
    table = what_if("dice_latch", DICE)
    table["plan"]["lower"]["stacked"] = ["X1", "D"]
    with pytest.raises(placer.LayoutError, match="D is stacked in the lower row but lacks"):
        placer.plan_cell(DICE, table, plan_of(table))


def test_spreading_break_cannot_end_a_list():
    table = what_if("dice_latch", DICE)
    table["plan"]["upper"]["pmos"] = table["plan"]["upper"]["pmos"] + ["~"]
    with pytest.raises(placer.LayoutError, match="a spreading break ends the upper row's pmos"):
        placer.plan_cell(DICE, table, plan_of(table))


def test_spreading_break_shares_the_spare_width():
    table = what_if("dice_latch", DICE)
    rows = [placer.RowPlan("upper", plan_of(table).upper, True)]
    rows[0].sides = {side: placer.chain("upper", side, getattr(rows[0].row, side),
                                        table["devices"], ())
                     for side in ("nmos", "pmos")}
    placer.mark_contacts(rows, table["devices"], set(table["ports"].split()))
    placer.place(rows[0], table["devices"])
    before = placer.row_width(rows[0])
    width = table["width_sites"] * 0.48
    placer.spread_breaks(rows[0], width)
    assert abs(placer.row_width(rows[0]) - width) < 0.005 + 1e-9
    assert before < width - 1.0


# PLANS IN A TABLE

def test_plan_with_an_unknown_row_key_fails():
    table = what_if("cross_latch", LATCH)
    table["plan"]["lower"]["gates"] = ["MN1"]
    with pytest.raises(placer.LayoutError, match="unknown row keys gates"):
        plan_of(table)


def test_plan_without_an_upper_row_fails():
    table = what_if("cross_latch", LATCH)
    del table["plan"]["upper"]
    with pytest.raises(placer.LayoutError, match="the plan has no upper row"):
        plan_of(table)


# DICE WHAT-IF

@pytest.mark.kit
@pytest.mark.xfail(strict=True, raises=placer.RoutingError,
                   reason="listed miss: the zone search finds no routing for the DICE what-if")
def test_dice_what_if_routes():
    table = what_if("dice_latch", DICE)
    placer.plan_cell(DICE, table, plan_of(table))


# KIT CHECKS

@pytest.mark.kit
def test_cross_latch_passes_kit_drc_and_lvs(tmp_path):
    gds = kit_run.built(LATCH, CASES / "cross_latch.toml", tmp_path)
    cdl = CASES / "cross_latch.cdl"
    assert kit_run.drc(gds, LATCH, tmp_path / "drc") == {}
    assert kit_run.lvs(gds, LATCH, cdl, tmp_path / "lvs")

    # GATE and X2 swapped between the gates of MW1 and MN1 must not match
    swapped = tmp_path / "swapped.cdl"
    text = cdl.read_text().replace("MN1 X1 X2 VSS", "MN1 X1 GATE VSS").replace(
        "MW1 X1 GATE D", "MW1 X1 X2 D")
    assert text != cdl.read_text()
    swapped.write_text(text)
    assert not kit_run.lvs(gds, LATCH, swapped, tmp_path / "lvs_swapped")
