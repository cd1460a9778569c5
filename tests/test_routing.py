import copy
import dataclasses
from pathlib import Path

import klayout.db as kdb
import pytest

from swante import cells, template as T
from swante.layout import dice as dice_layout
from swante.layout import domino, placer, route, whatif
from test_cells import check_cell, read_cdl

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
WHATIF = ROOT / "build" / "whatif"
GDS = ROOT / "build" / "gds"
LATCH = "swante_whatif_cross_latch"
DICE = "swante_whatif_dice_latch"
DLHQ = "swante_dice_dlhq_1"
DOMINO = "swante_dom_and2_1"
TWIN = "swante_twin_and2_1"
INT = "swante_int_and2_1"
FINGERS = "swante_whatif_fingers"
DFF = "swante_whatif_dice_dff"
DETOUR = "swante_whatif_pad_detour"

# A listed miss (signoff/pending, whatif:*:swante_whatif_dice_dff): the model finds no wiring
# for the flip-flop what-if, so it has no GDS to measure or to build again.
DFF_REFUSED = pytest.mark.xfail(raises=AssertionError, strict=True,
                                reason="the DICE flip-flop what-if is refused at 29 sites; "
                                       "listed in signoff/pending")


def what_if(stem, name):
    return copy.deepcopy(cells.cells(CASES / f"{stem}.toml")[name])


def plan_of(table):
    return placer.Plan.from_table(table["plan"])


@pytest.fixture(scope="module")
def latch():
    table = what_if("whatif_cross_latch", LATCH)
    return placer.plan_cell(LATCH, table, plan_of(table))


@pytest.fixture(scope="module")
def dlhq():
    return placer.plan_cell(DLHQ, cells.cells()[DLHQ], dice_layout.latch_plan())


@pytest.fixture(scope="module")
def dice():
    table = what_if("whatif_dice_latch", DICE)
    return placer.plan_cell(DICE, table, plan_of(table))


def prepared(stem, name, **changes):
    table = what_if(stem, name)
    table.update(changes)
    return placer.prepare(name, table, plan_of(table))


def router(stem, name, candidates=None, **changes):
    rows, _poly, trunks, trunk_x, width = prepared(stem, name, **changes)
    return route.Router(name, rows, trunks, trunk_x, width, candidates)


def option(model, row, net, kind, track=None, x=None):
    for found in model.options:
        if (found.row, found.net, found.kind) == (row, net, kind) and \
                (track is None or found.track == track) and \
                (x is None or any(abs((box[0] + box[2]) / 2 - x) < 1e-9
                                  for box, _band in found.metal + found.pins)):
            return found
    raise LookupError(f"no {kind} option of {net} in the {row} row")


# WHAT-IF TABLES

@pytest.mark.parametrize("stem, name", [("whatif_cross_latch", LATCH), ("whatif_dice_latch", DICE),
                                        ("whatif_pad_detour", DETOUR),
                                        ("whatif_dice_dff", DFF)])
def test_what_if_table_and_schematic_agree(stem, name):
    assert check_cell(what_if(stem, name), read_cdl(CASES / f"{stem}.cdl", name)) == []


# TRUNKS AND PINS

def test_trunks_reach_gates_in_both_rows(latch):
    assert sorted(latch.trunk_x) == ["GATE", "X1", "X2"]
    padded = {(row.name, placer.column_net(c)) for row in latch.rows for c in row.columns
              if c.pad}
    assert {("lower", "X2"), ("upper", "X1"), ("lower", "GATE"), ("upper", "GATE")} <= padded
    xs = sorted(latch.trunk_x.values())
    assert all(b - a >= route.TRUNK_PITCH - 1e-9 for a, b in zip(xs, xs[1:]))


@pytest.mark.parametrize("planned", ["latch", "dice"])
def test_pins_keep_clear_of_metal2_beside_them(planned, request):
    planned = request.getfixturevalue(planned)
    pins = 0
    for row in planned.rows:
        for _net, _layer, box, pin in row.metal:
            if not pin:
                continue
            pins += 1
            middle = (box[0] + box[2]) / 2
            for x, y1, y2 in placer.metal2(row, planned.trunk_x):
                if y1 < box[3] and box[1] < y2:
                    assert abs(middle - x) >= placer.TRUNK_KEEPOUT - 1e-9
    assert pins == len(planned.rows[0].row.pins) + len(planned.rows[1].row.pins)


def test_pin_on_a_net_with_one_diffusion(latch):
    # D of the latch has one nMOS contact and nothing else in its row
    lower = latch.rows[0]
    assert "D" in lower.routed
    assert [d.side for d in lower.diffusions(net="D")] == ["nmos"]
    assert any(net == "D" and pin for net, _layer, _box, pin in lower.metal)


# SIDE KEEP-OUTS

@pytest.mark.parametrize("layer, net, margin", [
    ("Metal2", "X2", T.METAL2_SIDE), ("Metal1", "D", T.PIN_SIDE),
    ("Metal1", "X2", placer.EDGE_METAL)])
def test_model_keeps_shapes_off_the_sides(layer, net, margin):
    model = router("whatif_cross_latch", LATCH)
    row, width = model.rows[0], model.width
    for distance, fits in ((margin, True), (placer.snap(margin - 0.005), False)):
        left = (distance, 6.0, distance + 0.21, 7.0)
        right = (placer.snap(width - distance - 0.21), 6.0, placer.snap(width - distance), 7.0)
        for box in (left, right):
            assert model._fits(row, net, layer, box) is fits, (box, fits)


def test_trunk_candidates_keep_the_side_keepout():
    model = router("whatif_cross_latch", LATCH)
    least = T.METAL2_SIDE + placer.TRUNK_HALF
    xs = [x for candidates in model.trunk.values() for x in candidates]
    assert xs and all(least - 1e-9 <= x <= model.width - least + 1e-9 for x in xs)
    # the places nearest the sides are candidates too
    assert {placer.TRUNK_SIDE, placer.snap(model.width - placer.TRUNK_SIDE)} <= set(
        model.trunk["X2"])
    # a listed candidate inside the keep-out is dropped with the rest
    model = router("whatif_cross_latch", LATCH, {"X2": [placer.snap(least - 0.005), 1.2]})
    assert list(model.trunk["X2"]) == [1.2]


def test_contact_jogs_across_its_band_to_its_trunk():
    planned = placer.plan_cell(DOMINO, cells.cells()[DOMINO], domino.plan())
    lower, x = planned.rows[0], planned.trunk_x["X"]
    contact = lower.diffusions(net="X", side="pmos")[0]
    y = placer.snap(sum(contact.strip) / 2)
    assert contact.x != x and ("X", x, y) in lower.vias


def test_landing_trunk_moves_the_rows_off_the_side():
    # the first X contact stood at 0.26 um; past the keep-out at 0.355 the trunk would
    # straddle pin tracks 0.24 and 0.72, so it goes on to 0.655
    table = cells.cells()[DOMINO]
    rows, _poly, _trunks, trunk_x, _width = placer.prepare(DOMINO, table, domino.plan())
    assert trunk_x == {"X": 0.655}
    assert rows[0].diffusions(net="X", side="nmos")[0].x == 0.655
    assert abs(T.pin_x(0) - trunk_x["X"]) >= placer.TRUNK_KEEPOUT - 1e-9
    table = dict(table, width_sites=4)
    with pytest.raises(placer.LayoutError,
                       match=r"swante_dom_and2_1: the upper row needs 2.095 um, .* it fits 5"):
        placer.prepare(DOMINO, table, domino.plan())


def test_drawn_metal2_near_a_side_is_refused(monkeypatch):
    wired = route.route

    def with_stub(name, rows, *args, **kwargs):
        answer = wired(name, rows, *args, **kwargs)
        rows[1].stubs.append(("Y", placer.snap(T.METAL2_SIDE + placer.TRUNK_HALF - 0.005),
                              1.0, 1.5))
        return answer

    monkeypatch.setattr(route, "route", with_stub)
    with pytest.raises(placer.LayoutError, match=r"swante_dom_and2_1: Y Metal2 at x = 0.245 "
                       r"to 0.455 in the upper row is too close to a side"):
        placer.plan_cell(DOMINO, cells.cells()[DOMINO], domino.plan())


# DIFFUSION BREAKS AND STACKS

def test_break_starts_a_new_diffusion():
    table = what_if("whatif_cross_latch", LATCH)
    table["width_sites"] = 8
    plan = plan_of(table)
    lower = placer.Row(nmos=("MW1", placer.BREAK, "MN1"), pmos=plan.lower.pmos,
                       shared=plan.lower.shared, pins=plan.lower.pins)
    rows = placer.plan_cell(LATCH, table, placer.Plan(lower, plan.upper, plan.trunks)).rows
    nets = [e.net for e in rows[0].sides["nmos"] if isinstance(e, placer.Diffusion)]
    assert nets == ["X1", "D", "X1", "VSS"]


def test_stacked_net_needs_both_contacts():
    table = what_if("whatif_dice_latch", DICE)
    table["plan"]["lower"]["stacked"] = ["X1", "D"]
    with pytest.raises(placer.LayoutError, match="D is stacked in the lower row but lacks"):
        placer.prepare(DICE, table, plan_of(table))


def test_spreading_break_cannot_end_a_list():
    table = what_if("whatif_dice_latch", DICE)
    table["plan"]["upper"]["pmos"] = table["plan"]["upper"]["pmos"] + ["~"]
    with pytest.raises(placer.LayoutError, match="a spreading break ends the upper row's pmos"):
        placer.prepare(DICE, table, plan_of(table))


def test_spreading_break_shares_the_spare_width():
    table = what_if("whatif_dice_latch", DICE)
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
    table = what_if("whatif_cross_latch", LATCH)
    table["plan"]["lower"]["gates"] = ["MN1"]
    with pytest.raises(placer.LayoutError, match="unknown row keys gates"):
        plan_of(table)


def test_plan_without_an_upper_row_fails():
    table = what_if("whatif_cross_latch", LATCH)
    del table["plan"]["upper"]
    with pytest.raises(placer.LayoutError, match="the plan has no upper row"):
        plan_of(table)


# SPACING RULES

def test_wide_spacing_only_beside_a_wide_line():
    line = (0.0, 0.0, 2.0, 0.16)
    assert placer.clear(line, (0.0, 0.37, 2.0, 0.53))
    at_limit = (0.0, 0.37, 2.0, 0.67)
    wide = (0.0, 0.37, 2.0, 0.68)
    assert placer.clear(line, at_limit) and placer.clear(at_limit, line)
    assert not placer.clear(line, wide) and not placer.clear(wide, line)
    assert placer.clear(line, (1.1, 0.37, 2.0, 0.68))


@pytest.mark.parametrize("width, gap, ok", [
    (0.21, 0.21, True), (0.21, 0.205, False), (0.40, 0.24, True), (0.40, 0.235, False)])
def test_metal2_space_and_its_wide_case(width, gap, ok):
    line = (0.0, 0.0, width, 2.0)
    other = (width + gap, 0.0, width + gap + 0.21, 2.0)
    assert route.spaced("Metal2", line, other) is ok
    assert route.spaced("Metal2", other, line) is ok


@pytest.mark.parametrize("gap, crowded", [(0.21, False), (0.205, True)])
def test_stub_and_trunk_share_a_slot_only_when_too_close(gap, crowded):
    trunk = (0.0, 0.0, 0.21, 3.0)
    stub = (0.21 + gap, 1.0, 0.42 + gap, 1.8)
    for order in ((trunk, stub), (stub, trunk)):
        items = [(owner, None, route.slot("Metal2", box)) for owner, box in zip("AB", order)]
        assert (route.cliques(items) == [[0, 1]]) is crowded


def test_one_net_never_crowds_its_own_slot():
    items = [("A", None, route.slot("Metal1", (0.0, 0.0, 1.0, 0.16))),
             ("A", None, route.slot("Metal1", (0.5, 0.0, 1.5, 0.16)))]
    assert route.cliques(items) == []


def test_slots_keep_the_largest_set_only():
    boxes = [(0.0, 0.0, 1.0, 0.16), (0.2, 0.0, 1.2, 0.16), (0.2, 0.1, 0.5, 0.5)]
    items = [(owner, None, route.slot("Metal1", box)) for owner, box in zip("ABC", boxes)]
    assert route.cliques(items) == [[0, 1, 2]]


@pytest.mark.parametrize("pitch, notched", [(0.34, True), (0.68, False)])
def test_vias_of_one_net_on_nearby_tracks(pitch, notched):
    low, high = (1.0, 1.16), (1.0 + pitch, 1.16 + pitch)
    a, b = route.via_box(2.0, low), route.via_box(2.0, high)
    assert route.notched("Metal1", a, low, b, high) is notched
    assert route.notched("Metal1", b, high, a, low) is notched


@pytest.mark.parametrize("gap, notched", [(0.175, True), (0.18, False)])
def test_stub_beside_a_via_on_its_own_track(gap, notched):
    level = (1.0, 1.16)
    via = route.via_box(2.0, level)
    x = via[2] + gap + placer.CONT / 2
    stub = (x - placer.CONT / 2, 0.6, x + placer.CONT / 2, level[1])
    assert route.notched("Metal1", via, level, stub, level) is notched
    assert route.notched("Metal1", stub, level, via, level) is notched


@pytest.mark.parametrize("other, notched", [
    ((1.755, 0.61, 1.915, 1.78), False), ((1.87, 1.62, 2.03, 2.0), True)])
def test_parts_off_a_track_notch_only_on_one_side(other, notched):
    # a pin across its track beside a contact's stub up to the track, whose part below it
    # joins the pin's through the track, or beside a stub that rises past the track
    level = (1.62, 1.78)
    pin = (1.55, 1.52, 1.81, 1.88)
    assert route.notched("Metal1", pin, level, other, level) is notched
    assert route.notched("Metal1", other, level, pin, level) is notched


def test_pads_on_one_track_of_one_net_merge():
    level = (1.0, 1.16)
    pad = (0.0, 1.0, 0.26, 1.16)
    other = (0.3, 1.0, 0.56, 1.16)
    assert not route.notched("Metal1", pad, level, other, level)


@pytest.mark.parametrize("gap, spaced", [(0.22, True), (0.215, False)])
def test_vias_keep_their_space_in_one_net(gap, spaced):
    a = (0.0, 0.0, route.VIA, route.VIA)
    b = (route.VIA + gap, 0.0, 2 * route.VIA + gap, route.VIA)
    assert route.notched("Via1", a, None, b, None) is not spaced
    assert route.notched("Via1", b, None, a, None) is not spaced


def test_pad_on_an_arm_joins_its_gate(latch):
    row = latch.rows[0]
    column = next(c for c in row.columns if c.nmos and not c.pmos)
    arm = placer.snap(placer.CONT / 2 + placer.CONT_GATE + column.l / 2)
    offsets = placer.pad_offsets(column, arms=True)
    assert arm in offsets and -arm in offsets and arm not in placer.pad_offsets(column)
    for offset in (arm, -arm):
        stem, pad = placer.poly_boxes(row, column, ("track1", offset))
        assert pad[0] <= stem[0] + 1e-9 and pad[2] >= stem[2] - 1e-9
        assert abs((pad[0] + pad[2]) / 2 - offset) <= placer.PAD / 2


def test_outer_tracks_keep_a_via_clear_of_the_strips(latch):
    for row in latch.rows:
        low, high = row.levels["low"], row.levels["high"]
        via_low = route.via_box(0.0, low)
        via_high = route.via_box(0.0, high)
        assert via_low[1] - (row.zone[0] - 0.02) >= placer.M1_SPACE - 1e-9
        assert (row.zone[1] + 0.02) - via_high[3] >= placer.M1_SPACE - 1e-9


def test_stub_is_long_enough_for_its_area():
    box = route.metal2_box(1.0, 1.0, 1.0)
    assert (box[2] - box[0]) * (box[3] - box[1]) >= route.METAL2_AREA - 1e-9
    long = route.metal2_box(1.0, 0.69, 2.63)
    assert long[1:4:2] == (placer.snap(0.69 - route.METAL2_END),
                           placer.snap(2.63 + route.METAL2_END))


# THE WIRING MODEL

def test_no_stub_beside_the_side():
    # D's contact stands 0.26 um from the left side, so a stub there would bring Metal2
    # within 0.155 um of it, inside the side keep-out
    model = router("whatif_cross_latch", LATCH)
    assert model.rows[0].diffusions(net="D")[0].x == 0.26
    with pytest.raises(LookupError, match="no stub option of D"):
        option(model, "lower", "D", "stub")


@pytest.mark.parametrize("offset, refused", [(0.21, True), (0.42, False)])
def test_stub_beside_another_nets_trunk(offset, refused):
    # W1: X1's Metal2 stub 0.21 um from GATE's trunk would touch it
    rows, _poly, trunks, trunk_x, width = prepared("whatif_cross_latch", LATCH)
    x = rows[0].diffusions(net="X1")[0].x
    model = route.Router(LATCH, rows, trunks, trunk_x, width,
                         {"GATE": [placer.snap(x + offset)]})
    stub = option(model, "lower", "X1", "stub", track="track1")
    if refused:
        with pytest.raises(placer.RoutingError):
            model.solve(forced=[stub.literal])
    else:
        model.solve(forced=[stub.literal])
        assert ("X1", x) in {(net, sx) for net, sx, _y1, _y2 in rows[0].stubs}


@pytest.mark.parametrize("gap, crowded", [(0.41, True), (0.415, False)])
def test_pin_access_slot(gap, crowded):
    pin = (1.0 - placer.PIN_WIDTH / 2, 1.0, 1.0 + placer.PIN_WIDTH / 2, 1.36)
    stub = (1.0 + gap - placer.TRUNK_HALF, 0.5, 1.0 + gap + placer.TRUNK_HALF, 1.2)
    items = [("pin D", None, route.slot("access", pin)),
             ("Metal2", None, route.slot("access", stub))]
    for order in (items, items[::-1]):
        assert (route.cliques(order) == [[0, 1]]) is crowded


@pytest.mark.parametrize("gap, low, high, access", [
    (0.41, 0.5, 1.2, False), (0.415, 0.5, 1.2, True),
    (0.0, 0.5, 1.0, True), (0.0, 0.5, 1.005, False),
    (0.0, 1.36, 2.0, True), (0.0, 1.355, 2.0, False)])
def test_pin_access_beside_metal2(gap, low, high, access):
    # the pin strip spans y 1.0 to 1.36; Metal2 left and right of it
    for side in (1, -1):
        metal2 = [(1.0 + side * gap, low, high), (3.0, 0.0, 3.0)]
        assert placer.pin_access(1.0, 1.0, 1.36, metal2) is access
        assert placer.pin_access(1.0, 1.0, 1.36, metal2[::-1]) is access


@pytest.mark.parametrize("pin_x, refused", [(0.72, True), (1.68, False)])
def test_pin_beside_a_stub(pin_x, refused):
    # W2: a pin within TRUNK_KEEPOUT of a stub over its y span has no via of its own
    model = router("whatif_cross_latch", LATCH)
    rows = model.rows
    x = rows[0].diffusions(net="X1")[0].x
    assert (abs(pin_x - x) < placer.TRUNK_KEEPOUT) is refused
    stub = option(model, "lower", "X1", "stub", track="low")
    pin = option(model, "lower", "X1", "pin", track="low", x=pin_x)
    if refused:
        with pytest.raises(placer.RoutingError):
            model.solve(forced=[stub.literal, pin.literal])
    else:
        model.solve(forced=[stub.literal, pin.literal])


@pytest.mark.parametrize("offset, refused", [(0.295, True), (0.30, False)])
def test_pad_keeps_its_distance_from_its_trunk(offset, refused):
    # a pad and its trunk's Via1 alone on a track would make a Metal1 island short of M1.d
    rows, _poly, trunks, trunk_x, width = prepared("whatif_cross_latch", LATCH)
    column = next(c.x for c in rows[0].columns if placer.column_net(c) == "X2")
    model = route.Router(LATCH, rows, trunks, trunk_x, width,
                         {"X2": [placer.snap(column + offset)]})
    pad = option(model, "lower", "X2", "pad", track="low", x=column)
    if refused:
        with pytest.raises(placer.RoutingError):
            model.solve(forced=[pad.literal])
    else:
        model.solve(forced=[pad.literal])


def test_clashing_trunks_are_named():
    # W4: X1 and GATE 0.21 um apart cannot both stand; X2, D and DN are free
    x = route.TRUNK_PITCH * 4
    model = router("whatif_cross_latch", LATCH, {"X1": [x], "GATE": [placer.snap(x + 0.21)]})
    with pytest.raises(placer.RoutingError,
                       match=r"swante_whatif_cross_latch: nets GATE, X1 cannot all be wired"):
        model.solve()


def test_undecided_model_is_never_drawn():
    model = router("whatif_cross_latch", LATCH)
    with pytest.raises(placer.UndecidedError, match="deterministic limit"):
        model.solve(limit=1e-6)
    assert not any(row.stubs or row.flat for row in model.rows)


def test_row_one_site_short_fails_by_name():
    table = what_if("whatif_cross_latch", LATCH)
    table["width_sites"] = 3
    with pytest.raises(placer.LayoutError, match=r"lower row needs 1.540 um, .* it fits 4"):
        placer.plan_cell(LATCH, table, plan_of(table))


def test_dice_two_sites_short_names_its_nets():
    table = what_if("whatif_dice_latch", DICE)
    table["width_sites"] = 10
    with pytest.raises(placer.RoutingError, match=r"swante_whatif_dice_latch: nets .* cannot all"):
        placer.plan_cell(DICE, table, plan_of(table))


@pytest.mark.parametrize("first", [0, 1])
def test_cost_picks_the_cheaper_trunk_whichever_is_listed_first(latch, first):
    best, other = latch.trunk_x["X2"], 2.16
    costs = {x: router("whatif_cross_latch", LATCH, {"X2": [x]}).solve().cost for x in (best, other)}
    assert costs[best] < costs[other]
    listed = [best, other] if first == 0 else [other, best]
    answer = router("whatif_cross_latch", LATCH, {"X2": listed}).solve()
    assert answer.trunk_x["X2"] == best and answer.cost == costs[best]


@pytest.mark.parametrize("stem, name", [
    ("whatif_cross_latch", LATCH), ("whatif_dice_latch", DICE)])
def test_tie_break_leaves_one_optimum(stem, name):
    # W3: without the tie-break other drawings cost the same
    model = router(stem, name)
    model.solve()
    assert not model.rivals()
    assert model.rivals(ties=False)


# DICE WHAT-IF

def test_dice_what_if_is_wired(dice):
    assert dice.width == pytest.approx(12 * 0.48)
    assert sorted(dice.trunk_x) == ["D", "DN", "GATE", "X1", "X2", "X3", "X4"]
    xs = sorted(dice.trunk_x.values())
    assert all(b - a >= route.TRUNK_PITCH - 1e-9 for a, b in zip(xs, xs[1:]))
    assert dice.model.stubs == sum(len(row.stubs) for row in dice.rows) > 0


@pytest.mark.parametrize("pair", [("X1", "X3"), ("X2", "X4")])
def test_dice_pairs_have_their_pmos_drains_at_opposite_ends(dice, pair):
    found = {}
    for row in dice.rows:
        for d in row.diffusions(side="pmos"):
            if d.net in pair:
                found[d.net] = d.x
    assert abs(found[pair[0]] - found[pair[1]]) > dice.width / 2


# PAD DETOUR

def test_pad_detour_is_wired():
    table = what_if("whatif_pad_detour", DETOUR)
    planned = placer.plan_cell(DETOUR, table, plan_of(table))
    assert planned.trunk_x == {} and planned.model.stubs == 0
    lower = planned.rows[0]
    pads = {placer.column_net(c): c.pad for c in lower.columns}
    column = next(c for c in lower.columns if placer.column_net(c) == "N")
    arm = placer.snap(placer.CONT / 2 + placer.CONT_GATE + column.l / 2)

    # N's pad leaves its gate for the arm over Y's nMOS contact, two tracks above A_N's pad
    assert pads["N"] == ("track2", arm)
    assert pads["A_N"][0] == "low"


def test_pad_detour_cannot_keep_both_pads_on_their_gates():
    # N's wire on the lowest track, from its gate to its contacts, runs through A_N's pad
    model = router("whatif_pad_detour", DETOUR)
    columns = {placer.column_net(c): c.x for c in model.rows[0].columns}
    straight = [option(model, "lower", net, "pad", track="low", x=columns[net]).literal
                for net in ("N", "A_N")]
    with pytest.raises(placer.RoutingError, match="the forced pieces of wiring cannot stand"):
        model.solve(forced=straight)


def test_row_that_cannot_be_wired_names_exactly_the_clashing_nets():
    # Without B the NAND is an inverter, and both of Y's contacts stand left of N's gate, too
    # near the side for a Metal2 stub. N's pad comes within M1.b of them on its gate, lies
    # over them on its left arm, and on its right arm comes within Gat.b of A_N's gate.
    table = what_if("whatif_pad_detour", DETOUR)
    devices = table["devices"]
    del devices["MN_B"], devices["MP_B"]
    devices["MN_N"]["s"] = "VSS"
    table["plan"]["lower"].update(nmos=["MN_N", "MN_INV"], pmos=["MP_N", "MP_INV"],
                                  shared=[["MN_N", "MP_N"], ["MN_INV", "MP_INV"]],
                                  pins=["A_N", "Y"])
    with pytest.raises(placer.RoutingError, match=r"^swante_whatif_pad_detour: nets N, Y cannot "
                                                  r"all be wired in the lower row$"):
        placer.plan_cell(DETOUR, table, plan_of(table))


# ACTIV BETWEEN A GATE AND ITS CONTACT

def activ_gaps(rows, drawn=True):
    """Contacts whose Activ does not reach the Activ of a gate beside them, as placed or, with
    drawn, as draw() widens the contact's Activ."""
    gaps = []
    for row in rows:
        for sequence in row.sides.values():
            for index, contact in enumerate(sequence):
                if not (isinstance(contact, placer.Diffusion) and contact.contacted):
                    continue
                if drawn:
                    x1, x2 = placer.activ_span(row, contact)
                else:
                    reach = placer.CONT / 2 + placer.ACTIV_CONT
                    x1, x2 = contact.x - reach, contact.x + reach
                for gate in sequence[max(index - 1, 0):index + 2:2]:
                    if not isinstance(gate, placer.Gate):
                        continue
                    left, right = (gate.x - gate.l / 2 - placer.SD_WIDTH,
                                   gate.x + gate.l / 2 + placer.SD_WIDTH)
                    if right < x1 - 1e-9 or left > x2 + 1e-9:
                        gaps.append((row.name, gate.instance, contact.net))
    return gaps


# In the detour variant without its pMOS break the VDD contact between MP_N and MP_INV is
# pulled against MP_INV, whose column the nMOS side holds, and in the wide-writes latch MP3
# stands 1.275 um from its stacked X3 contact.
@pytest.mark.parametrize("stem, name, pmos", [
    ("whatif_pad_detour", DETOUR, ["MP_B", "MP_N", "MP_INV"]),
    ("whatif_dice_wide_writes", "swante_whatif_dice_wide_writes", None)])
def test_contact_activ_reaches_a_gate_held_apart(stem, name, pmos):
    table = what_if(stem, name)
    if pmos is not None:
        table["plan"]["lower"]["pmos"] = pmos
    rows = placer.prepare(name, table, plan_of(table)).rows
    assert len(activ_gaps(rows, drawn=False)) == 1
    assert activ_gaps(rows) == []


# In the DICE latch the two-finger MP_DI holds MN_DI's VSS contact apart from its gate, and MP3
# stands apart from its stacked X3 contact as in the wide-writes latch.
def test_latch_contacts_held_apart_reach_their_gates_as_drawn():
    rows = placer.prepare(DLHQ, cells.cells()[DLHQ], dice_layout.latch_plan()).rows
    assert sorted(activ_gaps(rows, drawn=False)) == [("lower", "MN_DI", "VSS"),
                                                     ("upper", "MP3", "X3")]
    assert activ_gaps(rows) == []


def test_library_contacts_reach_their_gates_as_placed():
    plans = {DOMINO: domino.plan(), TWIN: domino.twin_plan(), INT: domino.int_plan()}
    for name, plan in plans.items():
        assert activ_gaps(placer.prepare(name, cells.cells()[name], plan).rows, False) == []


# DICE LATCH

def test_dice_latch_is_wired(dlhq):
    assert dlhq.width == pytest.approx(cells.cells()[DLHQ]["width_sites"] * 0.48)
    assert sorted(dlhq.trunk_x) == ["DB", "DI", "DN", "GATE", "X1", "X2", "X3", "X4"]


@pytest.mark.parametrize("pair", [("X1", "X3"), ("X2", "X4")])
def test_dice_latch_pairs_are_split_across_rows_and_ends(dlhq, pair):
    rows, xs = {}, {}
    for row in dlhq.rows:
        for d in row.diffusions(side="pmos"):
            if d.net in pair:
                rows[d.net], xs[d.net] = row.name, d.x
    assert rows[pair[0]] != rows[pair[1]]
    assert abs(xs[pair[0]] - xs[pair[1]]) > dlhq.width / 2


# MODEL SIZE AND WORK

def test_model_size_and_work(latch, capsys):
    library = cells.cells()[DOMINO]
    fingers = what_if("whatif_fingers", FINGERS)
    models = {DOMINO: placer.plan_cell(DOMINO, library, domino.plan()).model,
              FINGERS: placer.plan_cell(FINGERS, fingers, plan_of(fingers)).model,
              LATCH: latch.model}
    with capsys.disabled():
        for name, model in models.items():
            print(f"\nwiring model of {name}: {model}")
    # every net but the rails is in the model, the domino cell's too
    assert 0 < models[DOMINO].booleans < models[LATCH].booleans


def test_dice_model_is_larger_than_the_latch(latch, dice, capsys):
    with capsys.disabled():
        print(f"\nwiring model of {DICE}: {dice.model}")
    assert dice.model.booleans > latch.model.booleans


# DRAIN DISTANCE

def drain_distance(gds: Path, planned, one: str, other: str) -> float:
    """Least distance between the source/drain Activ (Activ outside GatPoly) under the two
    nodes' contacts, from the GDS. A node written NET:nmos or NET:pmos takes that band only."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    pieces = list((activ - poly).merged().each())
    regions = {one: kdb.Region(), other: kdb.Region()}
    for row in planned.rows:
        for d in row.diffusions():
            for node, region in regions.items():
                net, _, side = node.partition(":")
                if d.net == net and side in ("", d.side):
                    point = kdb.Point(round(d.x / layout.dbu),
                                      round(row.y(sum(d.strip) / 2) / layout.dbu))
                    region.insert([p for p in pieces if p.inside(point)])
    assert all(not region.is_empty() for region in regions.values())
    pairs = regions[one].separation_check(regions[other], round(20 / layout.dbu), False,
                                          kdb.Metrics.Euclidian)
    return min(pair.distance() for pair in pairs.each()) * layout.dbu


def row_pitch_apart(gds: Path, planned, pair, target: str) -> bool:
    """Node pairs hit together flip the latch; the aim is one row pitch between their drains."""
    assert gds.exists(), f"{gds} is not built; make {target} builds it"
    distance = drain_distance(gds, planned, *pair)
    print(f"\n{gds.stem}: drain Activ of {pair[0]} and {pair[1]} {distance:.3f} um apart")
    return distance >= 3.78


@pytest.mark.whatif
@pytest.mark.parametrize("pair", [("X1", "X3"), ("X2", "X4")])
def test_dice_pairs_keep_a_row_pitch_between_their_drains(dice, pair, capsys):
    with capsys.disabled():
        assert row_pitch_apart(WHATIF / f"{DICE}.gds", dice, pair, "whatif-cells")


@pytest.mark.built
@pytest.mark.parametrize("pair", [("X1", "X3"), ("X2", "X4")])
def test_dice_latch_pairs_keep_a_row_pitch_between_their_drains(dlhq, pair, capsys):
    with capsys.disabled():
        assert row_pitch_apart(GDS / f"{DLHQ}.gds", dlhq, pair, "cells")


# the flipping drain pairs of each ring of the flip-flop what-if
DFF_PAIRS = [(f"{ring}{one}:{side_one}", f"{ring}{other}:{side_other}") for ring in "MS"
             for one, side_one, other, side_other in (
                 (1, "nmos", 3, "nmos"), (1, "pmos", 3, "pmos"), (2, "nmos", 4, "nmos"),
                 (2, "pmos", 4, "pmos"), (1, "pmos", 2, "nmos"), (2, "pmos", 3, "nmos"),
                 (3, "pmos", 4, "nmos"), (4, "pmos", 1, "nmos"))]


@pytest.mark.whatif
@DFF_REFUSED
@pytest.mark.parametrize("pair", DFF_PAIRS, ids="-".join)
def test_dice_dff_pairs_keep_a_row_pitch_between_their_drains(pair, capsys):
    gds = WHATIF / f"{DFF}.gds"
    assert gds.exists(), f"{gds} is not built; make whatif-cells builds it"
    table = what_if("whatif_dice_dff", DFF)
    with capsys.disabled():
        assert row_pitch_apart(gds, placer.plan_cell(DFF, table, plan_of(table)), pair,
                               "whatif-cells")


# HASH SEEDS

def xor_empty(one: Path, other: Path) -> bool:
    layouts = []
    for path in (one, other):
        layout = kdb.Layout()
        layout.read(str(path))
        layouts.append(layout)
    infos = {(i.layer, i.datatype) for ly in layouts for i in
             (ly.get_info(index) for index in ly.layer_indexes())}
    for layer, datatype in sorted(infos):
        regions = []
        for layout in layouts:
            index = layout.find_layer(layer, datatype)
            regions.append(kdb.Region() if index is None else
                           kdb.Region(layout.top_cell().begin_shapes_rec(index)))
        if not (regions[0] ^ regions[1]).is_empty():
            return False
    return True


def built_again(table: Path, name: str, out: Path) -> Path:
    """The cell built under hash seed 1."""
    out.mkdir(parents=True, exist_ok=True)
    run = whatif.run_build(table, name, out, "1")
    assert run.returncode == 0, run.stderr
    return out / f"{name}.gds"


# W3: the wiring model is built in one order whatever the hash seed. `make cells` and
# `make whatif-cells` build under seed 0.
@pytest.mark.wiring
@pytest.mark.parametrize("name", [DOMINO, TWIN, INT])
def test_library_gds_does_not_depend_on_the_hash_seed(tmp_path, name):
    first = ROOT / "build" / "gds" / f"{name}.gds"
    assert first.exists(), f"{first} is not built; make cells builds it"
    assert xor_empty(first, built_again(ROOT / "cells" / "cells.toml", name, tmp_path))


@pytest.mark.whatif
@pytest.mark.parametrize("table", [
    pytest.param(path, marks=DFF_REFUSED) if path.stem == "whatif_dice_dff" else path
    for path in sorted(CASES.glob("whatif_*.toml"))], ids=lambda p: p.stem)
def test_what_if_gds_does_not_depend_on_the_hash_seed(tmp_path, table):
    name = "swante_" + table.stem
    first = WHATIF / f"{name}.gds"
    assert first.exists(), f"{first} is not built; make whatif-cells builds it"
    assert xor_empty(first, built_again(table, name, tmp_path))


# LANDED TRUNK WITH PADDED GATES

@pytest.mark.parametrize("name, plan", [(TWIN, domino.twin_plan()), (INT, domino.int_plan())])
def test_landed_trunk_is_wired_by_the_model(name, plan):
    table = copy.deepcopy(cells.cells()[name])
    planned = placer.plan_cell(name, table, plan)
    lower, upper = planned.rows
    x = lower.diffusions(net="X", side="nmos")[0].x
    # X lines the rows up over its lower nMOS contact and keeps that x
    assert planned.trunk_x["X"] == x
    assert any(d.x == x for d in upper.diffusions(net="X"))
    # the model lands every X contact and pad: each X contact has a Via1 or a wire of its own
    vias = [(vx, vy) for net, vx, vy in lower.vias if net == "X"]
    assert any(abs(vx - x) < 1e-9 for vx, _vy in vias)
    assert "X" in lower.routed


@pytest.mark.parametrize("name, plan", [(TWIN, domino.twin_plan()), (INT, domino.int_plan())])
def test_padded_trunk_without_landing_is_not_wired(name, plan):
    table = copy.deepcopy(cells.cells()[name])
    # the twin's outer X pad has no trunk to sit under, the INT's X has no wiring
    with pytest.raises(placer.LayoutError, match=r"\bX\b"):
        placer.plan_cell(name, table, dataclasses.replace(plan, land=False))


def test_plan_table_takes_land():
    table = {"lower": {"nmos": ["MN_A"]}, "upper": {"pmos": ["MP_A"]}, "trunks": ["X"],
             "land": True}
    assert placer.Plan.from_table(table).land
    with pytest.raises(placer.LayoutError, match="unknown plan keys lands"):
        placer.Plan.from_table(dict(table, lands=True))
