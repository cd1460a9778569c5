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
                                                 r"in \d+ row searches .* stopped at net \w+ "
                                                 r"in the (lower|upper) row"):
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
        placer._plan_cell(DICE, table, plan_of(table), spread=True)


def test_spreading_break_shares_the_spare_width():
    table = what_if("dice_latch", DICE)
    upper = table["plan"]["upper"]
    upper["nmos"] = ["~" if name == "|" else name for name in upper["nmos"]]
    upper["pmos"] = ["~" if name == "|" else name for name in upper["pmos"]]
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


# ZONE WIRING

def latch_rows():
    table = what_if("cross_latch", LATCH)
    return placer.plan_cell(LATCH, table, plan_of(table))


def test_trunks_stand_in_plan_order():
    table = what_if("cross_latch", LATCH)
    _rows, _poly, trunk_x, _width = latch_rows()
    xs = [trunk_x[net] for net in table["plan"]["trunks"]]
    assert xs == sorted(xs)


def test_wide_spacing_only_beside_a_wide_line():
    line = (0.0, 0.0, 2.0, 0.16)
    assert placer.clear(line, (0.0, 0.37, 2.0, 0.53))
    at_limit = (0.0, 0.37, 2.0, 0.67)
    wide = (0.0, 0.37, 2.0, 0.68)
    assert placer.clear(line, at_limit) and placer.clear(at_limit, line)
    assert not placer.clear(line, wide) and not placer.clear(wide, line)
    assert placer.clear(line, (1.1, 0.37, 2.0, 0.68))


def test_joint_fills_the_notch_by_a_via():
    level = (1.0, 1.16)
    far = route.joint(0.0, 0.405, level, placer.CONT / 2)
    assert far == (0.0, 1.0, 0.405, 1.16)
    near = route.joint(0.0, 0.4, level, placer.CONT / 2)
    assert near == (-0.08, 0.975, 0.545, 1.185)


def test_pad_on_an_arm_joins_its_gate():
    rows, _poly, _trunk_x, _width = latch_rows()
    row = rows[0]
    column = next(c for c in row.columns if c.nmos and not c.pmos)
    arm = placer.snap(placer.CONT / 2 + placer.CONT_GATE + column.l / 2)
    offsets = placer.pad_offsets(column, arms=True)
    assert arm in offsets and -arm in offsets and arm not in placer.pad_offsets(column)
    for offset in (arm, -arm):
        stem, pad = placer._poly_boxes(row, column, ("track1", offset))
        assert pad[0] <= stem[0] + 1e-9 and pad[2] >= stem[2] - 1e-9
        assert abs((pad[0] + pad[2]) / 2 - offset) <= placer.PAD / 2


def test_outer_tracks_keep_a_via_clear_of_the_strips():
    rows, _poly, _trunk_x, _width = latch_rows()
    for row in rows:
        low, high = row.levels["low"], row.levels["high"]
        via_low = route.via_box(0.0, low)
        via_high = route.via_box(0.0, high)
        assert via_low[1] - (row.zone[0] - 0.02) >= placer.M1_SPACE - 1e-9
        assert (row.zone[1] + 0.02) - via_high[3] >= placer.M1_SPACE - 1e-9


def test_spacing_check_agrees_in_both_orders():
    one = route.Shapes("A", [(0.0, 1.0, 1.0, 1.16)], [], [])
    close = route.Shapes("B", [(0.0, 1.3, 1.0, 1.46)], [], [])
    apart = route.Shapes("B", [(0.0, 1.34, 1.0, 1.5)], [], [])
    assert not route.compatible(one, close) and not route.compatible(close, one)
    assert route.compatible(one, apart) and route.compatible(apart, one)
    via = route.Shapes("A", [], [], [("A", 0.5, 1.08)])
    near_via = route.Shapes("B", [], [], [("B", 0.5, 1.08 + 0.4)])
    assert not route.compatible(via, near_via) and not route.compatible(near_via, via)


def test_pin_net_tries_several_pin_tracks():
    table = what_if("cross_latch", LATCH)
    rows, _poly, trunk_x, width = latch_rows()
    lower = rows[0]
    state = route.State([lower], width)
    state.trunk_x = dict(trunk_x)
    base = [route.Shapes("D", *layout) for layout in route.layouts(state, lower, "D", None)]
    found = route.choices(state, lower, "D", None, base, {})
    assert len({choice.pin[0] for choice in found}) >= 2
    assert "D" in table["plan"]["lower"]["pins"]


def test_dogleg_tracks_stand_two_apart():
    rows, _poly, trunk_x, width = latch_rows()
    upper = rows[1]
    state = route.State([upper], width)
    names = [name for name, _level in route.tracks(upper)]
    split = [layout for layout in route.layouts(state, upper, "X2", trunk_x["X2"])
             if len(layout[4]) == 2]
    assert split
    for layout in split:
        first, second = (names.index(part[0]) for part in layout[4])
        assert abs(first - second) >= 2


# DICE WHAT-IF

def dice_rows(monkeypatch):
    """The DICE what-if's rows as placed, before the zone routing."""
    table = what_if("dice_latch", DICE)
    seen = {}

    def stop(name, rows, trunks, fixed_x, width):
        seen.update(rows=rows, trunks=trunks, width=width)
        raise placer.RoutingError("stopped for the test")

    monkeypatch.setattr(placer.route, "route", stop)
    with pytest.raises(placer.RoutingError):
        placer._plan_cell(DICE, table, plan_of(table), spread=False)
    return seen


ON_CONTACTS = {"X1": 0.77, "X4": 1.28, "X2": 1.79, "DN": 2.3, "X3": 2.81, "D": 3.32,
               "GATE": 3.805}


def test_dice_upper_row_routes_with_trunks_on_its_contacts(monkeypatch):
    seen = dice_rows(monkeypatch)
    upper = seen["rows"][1]
    assert [d.x for d in upper.diffusions(net="X4")] == [1.28, 1.28]
    assert [d.x for d in upper.diffusions(net="X3")] == [2.81, 2.81]
    state, failed = route._route_row(upper, seen["trunks"], ON_CONTACTS, seen["width"])
    assert failed is None and state is not None


@pytest.mark.xfail(strict=True, reason="listed miss: the lower row of the DICE what-if does not "
                                       "route with its trunks on the node contacts")
def test_dice_lower_row_routes_with_trunks_on_its_contacts(monkeypatch):
    seen = dice_rows(monkeypatch)
    lower = seen["rows"][0]
    state, failed = route._route_row(lower, seen["trunks"], ON_CONTACTS, seen["width"])
    assert failed is None

@pytest.mark.kit
@pytest.mark.xfail(strict=True, raises=placer.RoutingError,
                   reason="listed miss: the zone search finds no routing for the DICE what-if "
                          "at 12 sites")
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
