from itertools import product
from typing import NamedTuple

from .. import template as T
from ..template import snap
from . import canvas as C
from . import route
# the row plan and its rules, also under the placer's name for its users
from .rows import (  # noqa: F401
    ACTIV_CONT, ACTIV_SPACE, BREAK, CONT, CONT_GATE, EDGE_ACTIV, EDGE_METAL, EDGE_POLY,
    GATE_SPACE, GUTTER_METAL, GUTTER_POLY, M1_END, M1_SPACE, N_BAND, N_BOTTOM, P_BAND, P_TOP, PAD,
    PIN_HEIGHT, PIN_WIDTH, POLY_ACTIV, RAILS, SD_WIDTH, SPREAD, TRACK_PITCH, TRUNK_HALF,
    TRUNK_KEEPOUT, TRUNK_SIDE, VIA_LANDING, VIA_PROUD, Column, Diffusion, Gate, LayoutError, Plan,
    Row, RoutingError, RowPlan, UndecidedError, bridge_box, bridged, clear, column_net, inside,
    pad_cont, pad_offsets, pin_access, poly_boxes, side_margin)


# CHAINS

def _first_terminal(ends, fingers, following, trunks):
    def last(first):
        if fingers % 2 == 0:
            return first
        return ends[1] if first == ends[0] else ends[0]

    def score(first):
        return (last(first) in following, first in trunks, first in RAILS.values())

    return max(ends, key=score)


def chain(row_name, side, devices, table, trunks):
    band = N_BAND if side == "nmos" else P_BAND
    sequence = []
    broken = False
    for index, name in enumerate(devices):
        if name in (BREAK, SPREAD):
            broken = True
            continue
        device = table[name]
        if device["kind"] != side:
            raise LayoutError(f"{name} is a {device['kind']}, listed with the {side} devices")
        fingers = device.get("nf", 1)
        w = snap(device["w"] / fingers)
        if w > band + 1e-9:
            raise LayoutError(
                f"{name}: {fingers} finger(s) of {w:.3f} um do not fit the {row_name} row's "
                f"{side} band of {band:.2f} um; raise its nf in the cell table")
        ends = (device["s"], device["d"])
        following = ()
        if index + 1 < len(devices) and devices[index + 1] not in (BREAK, SPREAD):
            after = table[devices[index + 1]]
            following = (after["s"], after["d"])
        previous = sequence[-1] if sequence and not broken else None
        broken = False
        if previous is not None and previous.net in ends:
            first = previous.net
            previous.w = max(previous.w, w)
        else:
            first = _first_terminal(ends, fingers, following, trunks)
            sequence.append(Diffusion(first, side, w))
        other = ends[1] if first == ends[0] else ends[0]
        net = first
        for finger in range(fingers):
            instance = name if fingers == 1 else f"{name}_{finger + 1}"
            following_net = other if net == first else first
            sequence.append(Gate(name, instance, device["g"], side, w, device["l"],
                                 left=net, right=following_net))
            net = following_net
            sequence.append(Diffusion(net, side, w))
    return sequence


def mark_contacts(plans, table, ports):
    """A diffusion between two gates keeps no contact when nothing else uses its net."""
    count = {}
    for plan in plans:
        for element in plan.elements():
            if isinstance(element, Diffusion):
                count[element.net] = count.get(element.net, 0) + 1
    gate_nets = {device["g"] for device in table.values()}
    for plan in plans:
        for sequence in plan.sides.values():
            for index, element in enumerate(sequence):
                if not isinstance(element, Diffusion):
                    continue
                inner = (0 < index < len(sequence) - 1
                         and isinstance(sequence[index - 1], Gate)
                         and isinstance(sequence[index + 1], Gate))
                alone = (count[element.net] == 1 and element.net not in ports
                         and element.net not in gate_nets)
                element.contacted = not (inner and alone)
                if not element.contacted:
                    left, right = sequence[index - 1], sequence[index + 1]
                    if abs(left.w - right.w) > 1e-9:
                        raise LayoutError(
                            f"{left.instance} and {right.instance} share an uncontacted "
                            f"diffusion but differ in width")


# PLACEMENT

def _spacing(left, right) -> float:
    if isinstance(left, Diffusion) and isinstance(right, Diffusion):
        return CONT + 2 * ACTIV_CONT + ACTIV_SPACE
    diffusion, gate = (left, right) if isinstance(left, Diffusion) else (right, left)
    # a gate beside a wider Activ keeps Gat.d from it
    gap = CONT_GATE if diffusion.w <= gate.w + 1e-9 else POLY_ACTIV + ACTIV_CONT
    return CONT / 2 + gap + gate.l / 2


def place(plan: RowPlan, table):
    pairs = []
    for nmos, pmos in plan.row.shared:
        if table[nmos]["g"] != table[pmos]["g"]:
            raise LayoutError(f"{nmos} and {pmos} share a gate column but not a gate net")
        first = {}
        for side, name in (("nmos", nmos), ("pmos", pmos)):
            gates = [e for e in plan.sides[side] if isinstance(e, Gate) and e.device == name]
            if not gates:
                raise LayoutError(f"{name} is shared in the {plan.name} row but not listed")
            first[side] = gates[0]
        pairs.append((first["nmos"], first["pmos"]))
    stacks = []
    for net in plan.row.stacked:
        found = [plan.diffusions(net=net, side=side) for side in ("nmos", "pmos")]
        if not all(found):
            raise LayoutError(f"{net} is stacked in the {plan.name} row but lacks an nMOS or a "
                              f"pMOS contact there")
        stacks.append((found[0][0], found[1][0]))

    start = EDGE_ACTIV + ACTIV_CONT + CONT / 2
    for _ in range(100):
        moved = False
        for sequence in plan.sides.values():
            for index, element in enumerate(sequence):
                if isinstance(element, Diffusion) and not element.contacted:
                    continue
                if index == 0:
                    bound = start
                elif (isinstance(sequence[index - 1], Diffusion)
                      and not sequence[index - 1].contacted):
                    before = sequence[index - 2]
                    bound = before.x + before.l / 2 + GATE_SPACE + element.l / 2
                else:
                    bound = sequence[index - 1].x + _spacing(sequence[index - 1], element)
                bound = snap(bound)
                if bound > element.x + 1e-9:
                    element.x = bound
                    moved = True
        for nmos, pmos in pairs + stacks:
            x = max(nmos.x, pmos.x)
            if nmos.x != x or pmos.x != x:
                nmos.x = pmos.x = x
                moved = True
        if not moved:
            break
    else:
        raise LayoutError(f"the {plan.name} row does not settle")

    # pull each chain right against its next element, so contacts sit by their gates
    pinned = {id(e) for pair in pairs + stacks for e in pair}
    for sequence in plan.sides.values():
        placed = [e for e in sequence if not (isinstance(e, Diffusion) and not e.contacted)]
        for index in range(len(placed) - 2, -1, -1):
            element, following = placed[index], placed[index + 1]
            if id(element) in pinned:
                continue
            # a diffusion break is never stretched
            if isinstance(element, Diffusion) and isinstance(following, Diffusion):
                continue
            if isinstance(element, Gate) and isinstance(following, Gate):
                bound = following.x - following.l / 2 - GATE_SPACE - element.l / 2
            else:
                bound = following.x - _spacing(element, following)
            element.x = max(element.x, snap(bound))
    _centre_open_diffusions(plan)

    plan.columns = []
    partner = {id(n): p for n, p in pairs}
    paired = {id(p) for _, p in pairs}
    for element in plan.elements():
        if not isinstance(element, Gate) or id(element) in paired:
            continue
        if element.side == "nmos":
            plan.columns.append(Column(element.x, element.l, nmos=element,
                                       pmos=partner.get(id(element))))
        else:
            plan.columns.append(Column(element.x, element.l, pmos=element))
    plan.columns.sort(key=lambda c: c.x)


def islands(sequence):
    """Activ x spans of a side's diffusion islands, left to right."""
    spans = []
    for index, element in enumerate(sequence):
        reach = CONT / 2 + ACTIV_CONT
        if index == 0 or (isinstance(element, Diffusion)
                          and isinstance(sequence[index - 1], Diffusion)):
            spans.append([snap(element.x - reach), snap(element.x + reach)])
        spans[-1][1] = snap(max(spans[-1][1], element.x + reach))
    return spans


def spread_breaks(plan: RowPlan, width: float):
    """Share the row's spare width among its spreading breaks, each marked on both sides."""
    cuts = set()
    for side in ("nmos", "pmos"):
        names = getattr(plan.row, side)
        sequence = plan.sides[side]
        for index, name in enumerate(names):
            if name != SPREAD:
                continue
            following = [n for n in names[index + 1:] if n not in (BREAK, SPREAD)]
            if not following:
                raise LayoutError(f"a spreading break ends the {plan.name} row's {side} list")
            first = next(k for k, e in enumerate(sequence)
                         if isinstance(e, Gate) and e.device == following[0])
            diffusion = sequence[first - 1]
            cuts.add(snap(diffusion.x - CONT / 2 - ACTIV_CONT - ACTIV_SPACE / 2))
    if not cuts:
        return

    # a break marked on both sides is one cut, left of both islands
    spans = [span for sequence in plan.sides.values() for span in islands(sequence)]
    moved = set()
    for cut in cuts:
        for _ in range(len(spans)):
            crossing = [x1 for x1, x2 in spans if x1 < cut < x2]
            if not crossing:
                break
            cut = snap(min(crossing) - ACTIV_SPACE / 2)
        moved.add(cut)
    cuts = sorted(moved)
    cuts = [c for index, c in enumerate(cuts) if index == 0 or c - cuts[index - 1] > ACTIV_SPACE]
    spare = width - row_width(plan)
    if spare <= 0:
        return
    share = int(spare / len(cuts) / T.GRID + 1e-9) * T.GRID
    for cut in reversed(cuts):
        _spread(plan, cut, snap(share))


def _centre_open_diffusions(plan):
    for sequence in plan.sides.values():
        for index, element in enumerate(sequence):
            if isinstance(element, Diffusion) and not element.contacted:
                element.x = snap((sequence[index - 1].x + sequence[index + 1].x) / 2)


def shift(plan: RowPlan, dx: float):
    for element in plan.elements():
        element.x = snap(element.x + dx)
    for column in plan.columns:
        column.x = snap(column.x + dx)


def _spread(plan: RowPlan, x_from: float, dx: float):
    for element in plan.elements():
        if element.x >= x_from - 1e-9:
            element.x = snap(element.x + dx)
    for column in plan.columns:
        if column.x >= x_from - 1e-9:
            column.x = snap(column.x + dx)
    _centre_open_diffusions(plan)


# GATE GROUPS AND PADS

def group_gates(plan: RowPlan):
    """Columns joined by a shared gate, or by a poly bridge over one diffusion between two
    gates of the same net; groups of one net left apart are joined on a zone track."""
    for index, column in enumerate(plan.columns):
        column.group = index
    for side in ("nmos", "pmos"):
        sequence = plan.sides.get(side, [])
        for index in range(len(sequence) - 2):
            left, right = sequence[index], sequence[index + 2]
            if isinstance(left, Gate) and isinstance(right, Gate) and left.net == right.net:
                a = _column_of(plan, left)
                b = _column_of(plan, right)
                a.bridges.append((side, b))
                _merge(plan, a.group, b.group)



def _merge(plan, a, b):
    for column in plan.columns:
        if column.group == b:
            column.group = a


def _column_of(plan, gate):
    for column in plan.columns:
        if column.nmos is gate or column.pmos is gate:
            return column
    raise LayoutError(f"{gate.instance} has no column")



def zone(plan: RowPlan):
    n_widths = [e.w for e in plan.sides.get("nmos", []) if isinstance(e, Gate)]
    p_widths = [e.w for e in plan.sides.get("pmos", []) if isinstance(e, Gate)]
    low = plan.n_activ(max(n_widths) if n_widths else N_BAND)[1]
    high = snap(P_TOP - (max(p_widths) if p_widths else P_BAND))
    plan.zone = (low, high)


def pad_levels(plan: RowPlan, strapped: bool):
    """Cont y spans of the gate pads; two levels where the zone is tall enough."""
    low, high = plan.zone
    bottom = snap(low - 0.02 + M1_SPACE)
    if strapped:
        bottom = snap(bottom + CONT + M1_SPACE)
    top = snap(high + 0.02 - M1_SPACE)
    # evenly spread tracks where three or more fit, else two pad polys and Gat.b between them
    count = int((top - bottom - CONT) / TRACK_PITCH + 1e-9) + 1
    if count >= 3:
        # the outer tracks keep a flat Via1 landing, not only the wire, clear of the strips
        bottom = snap(bottom + VIA_PROUD)
        top = snap(top - VIA_PROUD)
        count = int((top - bottom - CONT) / TRACK_PITCH + 1e-9) + 1
        pitch = (top - CONT - bottom) / (count - 1)
        names = ["low"] + [f"track{k}" for k in range(1, count - 1)] + ["high"]
        plan.levels = {}
        for k, name in enumerate(names):
            y1 = snap(bottom + k * pitch)
            plan.levels[name] = (y1, snap(y1 + CONT))
    elif top - bottom >= 2 * CONT + (PAD - CONT) + GATE_SPACE - 1e-9:
        plan.levels = {"low": (bottom, snap(bottom + CONT)), "high": (snap(top - CONT), top)}
    elif top - bottom >= CONT - 1e-9:
        middle = snap((bottom + top) / 2 - CONT / 2)
        plan.levels = {"middle": (middle, snap(middle + CONT))}
    else:
        raise LayoutError(f"no room for a gate pad between the bands of the {plan.name} row")



def _pad_column(plan: RowPlan, group: int):
    columns = [c for c in plan.columns if c.group == group]
    return columns[0]


def pad_room(plan: RowPlan):
    """Spread the columns until every gate group can take a zone pad at some level and offset
    beside its neighbours' pads, with the least added spacing. The wiring model then chooses
    each pad."""
    columns = plan.columns
    if not columns:
        return
    padded = {id(_pad_column(plan, c.group)) for c in columns
              if column_net(c) not in plan.row.outer}

    def states(column):
        if id(column) not in padded:
            return [None]
        return [(level, offset) for level in plan.levels for offset in pad_offsets(column)]

    def need(left, left_state, right, right_state):
        if left.group == right.group:
            return 0.0
        worst = 0.0
        for a in poly_boxes(plan, left, left_state):
            for b in poly_boxes(plan, right, right_state):
                if a[1] < b[3] + GATE_SPACE - 1e-9 and b[1] < a[3] + GATE_SPACE - 1e-9:
                    worst = max(worst, a[2] - b[0] + GATE_SPACE)
        return snap(worst)

    # least total spread, left to right
    best = {state: (0.0, [state]) for state in states(columns[0])}
    for index in range(1, len(columns)):
        left, right = columns[index - 1], columns[index]
        pitch = right.x - left.x
        following = {}
        for right_state in states(right):
            options = []
            for left_state, (cost, path) in best.items():
                extra = max(0.0, need(left, left_state, right, right_state) - pitch)
                options.append((cost + extra, path + [right_state]))
            following[right_state] = min(options, key=lambda o: o[0])
        best = following
    _cost, path = min(best.values(), key=lambda o: o[0])

    for index in range(1, len(columns)):
        left, right = columns[index - 1], columns[index]
        extra = need(left, path[index - 1], right, path[index]) - (right.x - left.x)
        if extra > 1e-9:
            _spread(plan, right.x, snap(extra))


# METAL1

def _strip_default(plan, diffusion):
    if diffusion.side == "nmos":
        y1, y2 = plan.n_activ(diffusion.w)
        return (snap(y1 + 0.02), snap(y2 - 0.02))
    return (snap(P_TOP - diffusion.w + 0.02), snap(P_TOP - 0.02))


def join_diffusions(plan: RowPlan):
    """The row's nMOS-only nets that the wiring model leaves out join in the gutter (down) or
    above the band (up)."""
    nmos = plan.diffusions(side="nmos")
    joined = sorted({d.net for d in nmos if sum(1 for e in nmos if e.net == d.net) > 1}
                    - plan.routed - {"VSS"})
    for choice in product(("down", "up"), repeat=len(joined)):
        ways = dict({"VSS": "down"}, **dict(zip(joined, choice)))
        if all(_free(plan, nmos, net, ways) for net in joined):
            plan.gutter = {net: ways[net] for net in joined}
            break
    else:
        raise LayoutError(f"{', '.join(joined)} cannot all be joined in the {plan.name} row")


def _span(diffusions, net):
    xs = [d.x for d in diffusions if d.net == net]
    return min(xs) - CONT / 2, max(xs) + CONT / 2


def _free(plan, nmos, net, ways):
    x1, x2 = _span(nmos, net)
    for d in nmos:
        if d.net != net and x1 - M1_SPACE < d.x < x2 + M1_SPACE and ways.get(d.net) == ways[net]:
            return False
    return True


def strips(plan: RowPlan):
    low, _high = plan.zone
    down = [net for net, way in plan.gutter.items() if way == "down"]
    up = [net for net, way in plan.gutter.items() if way == "up"]
    nmos = plan.diffusions(side="nmos")
    spans = {net: _span(nmos, net) for net in down + up}
    strap_low = snap(low - 0.02 + M1_SPACE)

    for d in plan.diffusions():
        y1, y2 = _strip_default(plan, d)
        if d.side == "nmos":
            if d.net == "VSS":
                y1 = 0.0
            elif d.net in down:
                y1 = GUTTER_METAL[0]
            elif any(x1 - M1_SPACE < d.x < x2 + M1_SPACE for net, (x1, x2) in spans.items()
                     if net in down):
                y1 = snap(GUTTER_METAL[1] + M1_SPACE)
            if d.net in up:
                y2 = snap(strap_low + CONT)
        elif d.net == "VDD":
            y2 = T.ROW_H
        if y2 - y1 < CONT + 2 * M1_END - 1e-9:
            raise LayoutError(f"the {d.net} contact at x = {d.x:.3f} in the {plan.name} row "
                              f"has no room for a Cont")
        d.strip = (snap(y1), snap(y2))
        plan.metal.append((d.net, "Metal1", (snap(d.x - CONT / 2), d.strip[0],
                                            snap(d.x + CONT / 2), d.strip[1]), False))

    for net in down:
        x1, x2 = spans[net]
        box = (snap(x1), GUTTER_METAL[0], snap(x2), GUTTER_METAL[1])
        plan.metal.append((net, "Metal1", box, False))
    for net in up:
        x1, x2 = spans[net]
        box = (snap(x1), strap_low, snap(x2), snap(strap_low + CONT))
        plan.metal.append((net, "Metal1", box, False))


# OUTER PADS

def outer_pads(plan: RowPlan, trunk_x: dict):
    """Poly from the gate down into the gutter and across to a pad in the free nMOS band."""
    poly = []
    for net in plan.row.outer:
        columns = [c for c in plan.columns if column_net(c) == net]
        if not columns or columns[0].nmos is None:
            raise LayoutError(f"outer pad {net}: no nMOS gate on it in the {plan.name} row")
        if net not in trunk_x:
            raise LayoutError(f"outer pad {net} needs a trunk to sit under")
        column, x = columns[0], trunk_x[net]
        half = column.l / 2
        # The gutter poly passes under the end caps of any nMOS gate between.
        between = [c for c in plan.columns if c is not column and c.nmos is not None
                   and min(x, column.x) - 1e-9 < c.x < max(x, column.x) + 1e-9]
        if between:
            raise LayoutError(f"outer pad {net}: nMOS gate {between[0].nmos.instance} is in "
                              f"the way")
        pad_middle = snap(N_BOTTOM + N_BAND / 2)
        pad_box = (snap(x - PAD / 2), snap(pad_middle - PAD / 2),
                   snap(x + PAD / 2), snap(pad_middle + PAD / 2))
        for d in plan.sides.get("nmos", []):
            if isinstance(d, Diffusion) and not d.contacted:
                continue
            reach = CONT / 2 + ACTIV_CONT if isinstance(d, Diffusion) else d.l / 2 + SD_WIDTH
            gap = max(pad_box[0] - (d.x + reach), (d.x - reach) - pad_box[2])
            if gap < POLY_ACTIV - 1e-9:
                raise LayoutError(f"outer pad {net}: the nMOS Activ at x = {d.x:.3f} is in "
                                  f"the way")
        poly += [
            (net, (snap(column.x - half), GUTTER_POLY[0], snap(column.x + half),
                   plan.n_activ(column.nmos.w)[0])),
            (net, (snap(min(x, column.x) - half), GUTTER_POLY[0],
                   snap(max(x, column.x) + half), GUTTER_POLY[1])),
            (net, (snap(x - half), GUTTER_POLY[0], snap(x + half), pad_box[1])),
            (net, pad_box),
        ]
        cont = (snap(pad_middle - CONT / 2), snap(pad_middle + CONT / 2))
        box = (snap(x - CONT / 2 - M1_END), cont[0], snap(x + CONT / 2 + M1_END), cont[1])
        plan.metal.append((net, "Metal1", box, False))
        plan.vias.append((net, x, pad_middle))
        column.outer = (x, pad_middle)
    return poly


# TRUNKS

def _obstacles(plan, net):
    return [box for other, layer, box, _pin in plan.metal if layer == "Metal1" and other != net]


def via_landings(plan: RowPlan, net: str):
    """Metal1 under each Via1 of the net placed so far."""
    for net_, vx, vy in list(plan.vias):
        if net_ == net:
            box = (snap(vx - VIA_LANDING[0] / 2), snap(vy - VIA_LANDING[1] / 2),
                   snap(vx + VIA_LANDING[0] / 2), snap(vy + VIA_LANDING[1] / 2))
            if not all(clear(box, o) for o in _obstacles(plan, net)):
                raise LayoutError(f"the {net} via at x = {vx:.3f} in the {plan.name} row "
                                  f"is too close to other Metal1")
            plan.metal.append((net, "Metal1", box, False))
    plan.vias = list(dict.fromkeys(plan.vias))


# CELL

def landing_trunk(rows, table, trunks, land=False):
    """The first trunk lands on its net's contacts when no gate of it is padded in a zone. A
    plan that lands it anyway fixes its x there and leaves its wiring to the model."""
    if not trunks:
        return None
    net = trunks[0]
    padded = any(device not in (BREAK, SPREAD) and table[device]["g"] == net
                 and net not in row.row.outer
                 for row in rows for device in row.row.nmos + row.row.pmos)
    if padded and not land:
        return None
    if not rows[0].diffusions(net=net, side="nmos"):
        return None
    return net


class Planned(NamedTuple):
    rows: list
    poly: dict
    trunk_x: dict
    width: float
    model: object       # the wiring model's size and work (route.Answer)


class Prepared(NamedTuple):
    rows: list
    poly: dict
    trunks: tuple
    trunk_x: dict       # the landing trunk's, when the plan has one
    width: float


def plan_cell(name: str, cell_table: dict, plan: Plan, limit: float = route.LIMIT):
    """Both rows placed, their spare width shared among the spreading breaks, and wired;
    local coordinates, ready to draw."""
    rows, poly, trunks, trunk_x, width = prepare(name, cell_table, plan)
    answer = route.route(name, rows, trunks, trunk_x, width, limit)
    trunk_x = dict(trunk_x, **answer.trunk_x)
    pins = {net for row in rows for net in row.row.pins}
    for row in rows:
        for net, _layer, box, _pin in row.metal:
            if not inside(box, width, side_margin("Metal1", net, pins)):
                if not (net in RAILS.values() and box[0] == 0.0 and box[2] == width):
                    raise LayoutError(f"{name}: {net} Metal1 at x = {box[0]:.3f} to "
                                      f"{box[2]:.3f} in the {row.name} row is too close to a side")

        # stubs and Via1s as draw() puts down their Metal2
        drawn = [(net, route.metal2_box(x, y1, y2)) for net, x, y1, y2 in row.stubs]
        drawn += [(net, (snap(x - route.VIA_METAL2[0] / 2), y, snap(x + route.VIA_METAL2[0] / 2),
                         y)) for net, x, y in row.vias]
        for net, box in drawn:
            if not inside(box, width, side_margin("Metal2", net, pins)):
                raise LayoutError(f"{name}: {net} Metal2 at x = {box[0]:.3f} to {box[2]:.3f} "
                                  f"in the {row.name} row is too close to a side")
    for net, x in trunk_x.items():
        box = (snap(x - TRUNK_HALF), 0.0, snap(x + TRUNK_HALF), T.SITE_H)
        if not inside(box, width, side_margin("Metal2", net, pins)):
            raise LayoutError(f"{name}: the {net} trunk's Metal2 at x = {box[0]:.3f} to "
                              f"{box[2]:.3f} is too close to a side")
    return Planned(rows, poly, trunk_x, width, answer)


def metal2(row: RowPlan, trunk_x: dict):
    """(x, y1, y2) of the Metal2 in a row: each trunk from its lowest via there to the VDD
    rail, and the row's stubs."""
    boxes = []
    for net, x in trunk_x.items():
        ys = [y for other, vx, y in row.vias if other == net and abs(vx - x) < 1e-9]
        if ys:
            boxes.append(route.trunk_box(x, min(ys)))
    boxes += [route.metal2_box(x, y1, y2) for _net, x, y1, y2 in row.stubs]
    return [((box[0] + box[2]) / 2, box[1], box[3]) for box in boxes]


def free_pin_tracks(planned: Planned) -> dict:
    """Pin tracks of each row with no pin on them and no Metal2 within TRUNK_KEEPOUT over
    the pin band, where the router can still drop a via."""
    sites = int(round(planned.width / T.SITE_W))
    free = {}
    for row in planned.rows:
        pins = {snap((box[0] + box[2]) / 2) for _net, _layer, box, pin in row.metal if pin}
        spans = metal2(row, planned.trunk_x)
        low, high = T.PIN_Y[0]
        free[row.name] = sum(1 for k in range(sites) if T.pin_x(k) not in pins
                             and pin_access(T.pin_x(k), low, high, spans))
    return free


def prepare(name: str, cell_table: dict, plan: Plan):
    """Both rows placed, with their gutter joins and outer pads, before the wiring model."""
    table = cell_table["devices"]
    ports = set(cell_table["ports"].split())
    width = snap(cell_table["width_sites"] * T.SITE_W)
    trunks = tuple(plan.trunks)
    rows = [RowPlan("lower", plan.lower, False), RowPlan("upper", plan.upper, True)]

    listed = [d for r in rows for d in r.row.nmos + r.row.pmos if d not in (BREAK, SPREAD)]
    for device in table:
        if listed.count(device) != 1:
            raise LayoutError(f"{name}: {device} must be listed once in the rows, "
                              f"not {listed.count(device)} times")
    for row in rows:
        row.sides = {side: chain(row.name, side, getattr(row.row, side), table, trunks)
                     for side in ("nmos", "pmos")}
    mark_contacts(rows, table, ports)

    landing = landing_trunk(rows, table, trunks, plan.land)
    for row in rows:
        place(row, table)
        spread_breaks(row, width)
        group_gates(row)
        route.classify(row, trunks, row.row.pins)
        join_diffusions(row)
        zone(row)
        pad_levels(row, strapped="up" in row.gutter.values())
        pad_room(row)

    # the landing trunk lines the rows up over its lower row's first nMOS contact
    trunk_x = {}
    if landing is not None:
        lower = rows[0].diffusions(net=landing, side="nmos")
        upper = rows[1].diffusions(net=landing)
        if upper:
            dx = snap(lower[0].x - upper[0].x)
            if dx > 0:
                shift(rows[1], dx)
            elif dx < 0:
                shift(rows[0], -dx)
        x = rows[0].diffusions(net=landing, side="nmos")[0].x

        # Both rows move right until the trunk's Metal2 keeps the side keep-out. A trunk that
        # has to move goes on to where it blocks one pin track, not the two it would straddle.
        if x < TRUNK_SIDE - 1e-9:
            reach = snap(T.SITE_W - TRUNK_KEEPOUT)
            track = next(T.pin_x(k) for k in range(int(round(width / T.SITE_W)) + 1)
                         if T.pin_x(k) + reach >= TRUNK_SIDE - 1e-9)
            target = max(TRUNK_SIDE, snap(track - reach))
            for row in rows:
                shift(row, snap(target - x))
            x = target
        if x > width - TRUNK_SIDE + 1e-9:
            raise LayoutError(f"{name}: the {landing} trunk at x = {x:.3f} comes within "
                              f"{T.METAL2_SIDE} um of the right side")
        trunk_x[landing] = x

    widest = max(rows, key=row_width)
    needed = row_width(widest)
    if needed > width + 1e-9:
        sites = int(-(-needed // T.SITE_W))
        raise LayoutError(f"{name}: the {widest.name} row needs {needed:.3f} um, more than "
                          f"{cell_table['width_sites']} sites; it fits {sites}")

    poly = {}
    for row in rows:
        strips(row)
        poly[row.name] = row.outer_poly = outer_pads(row, trunk_x)
        if landing is not None:
            via_landings(row, landing)
    return Prepared(rows, poly, trunks, trunk_x, width)


def row_width(row: RowPlan) -> float:
    """Right edge of the row's last shape plus the side margin."""
    right = 0.0
    for element in row.elements():
        if isinstance(element, Diffusion) and element.contacted:
            right = max(right, element.x + CONT / 2 + ACTIV_CONT + EDGE_ACTIV)
    return snap(right)


def activ_span(row: RowPlan, diffusion: Diffusion):
    """x span of a contact's Activ, out to the Activ of a gate beside it. Columns of the other
    band can hold a gate further from its contact than the two pieces reach."""
    sequence = row.sides[diffusion.side]
    index = next(k for k, e in enumerate(sequence) if e is diffusion)
    x1 = snap(diffusion.x - CONT / 2 - ACTIV_CONT)
    x2 = snap(diffusion.x + CONT / 2 + ACTIV_CONT)
    if index > 0 and isinstance(sequence[index - 1], Gate):
        gate = sequence[index - 1]
        x1 = min(x1, snap(gate.x + gate.l / 2 + SD_WIDTH))
    if index + 1 < len(sequence) and isinstance(sequence[index + 1], Gate):
        gate = sequence[index + 1]
        x2 = max(x2, snap(gate.x - gate.l / 2 - SD_WIDTH))
    return x1, x2


def draw(lib, name: str, cell_table: dict, plan: Plan):
    planned = plan_cell(name, cell_table, plan)
    rows, outer_poly, trunk_x, width, _model = planned
    table = cell_table["devices"]
    cell = C.SwanteCell(name=name, lib=lib, width_sites=cell_table["width_sites"])
    for port in cell_table["ports"].split():
        cell.net(port, external=True)

    # CIRCUIT
    for row in rows:
        for element in row.elements():
            if isinstance(element, Gate):
                device = table[element.device]
                primitive = C.nmos if element.side == "nmos" else C.pmos
                instance = cell.ckt.instantiate(primitive, name=element.instance,
                                                w=element.w, l=element.l)
                for port, net in (("sourcedrain1", element.left), ("gate", element.net),
                                  ("sourcedrain2", element.right), ("bulk", device["b"])):
                    cell.net(net).childports += instance.ports[port]

    cell.start_layout()
    cell.draw_template()

    # DEVICES
    for row in rows:
        for element in row.elements():
            if isinstance(element, Gate):
                if element.side == "nmos":
                    middle = sum(row.n_activ(element.w)) / 2
                else:
                    middle = P_TOP - element.w / 2
                cell.mos(element.instance, element.x, row.y(middle), sd_width=SD_WIDTH)
        for d in row.diffusions():
            if d.side == "nmos":
                activ = row.n_activ(d.w)
            else:
                activ = (snap(P_TOP - d.w), P_TOP)
            conts = (max(d.strip[0], snap(activ[0] + 0.02)), min(d.strip[1], snap(activ[1] - 0.02)))
            a = row.box((0, activ[0], 0, activ[1]))
            m = row.box((0, conts[0], 0, conts[1]))
            cell.sd_contact(d.net, d.x, a[1], a[3], d.side, metal=(m[1], m[3]),
                            span=activ_span(row, d))

    # GATE POLY
    for row in rows:
        for column in row.columns:
            net = column_net(column)
            boxes = poly_boxes(row, column, column.pad)
            stem = boxes[0]
            if column.nmos and not column.pmos and column.pad is None and not bridged(
                    row, column, "nmos"):
                stem = None
            if stem is not None:
                cell.wire(net, C.poly, *row.box((column.x + stem[0], stem[1],
                                                 column.x + stem[2], stem[3])))
            for side, following in column.bridges:
                cell.wire(net, C.poly, *row.box(bridge_box(row, column, side, following)))
            if column.pad is not None:
                # the pad's own poly, with its arm when it stands off the gate
                arm = boxes[1]
                cell.wire(net, C.poly, *row.box((column.x + arm[0], arm[1],
                                                 column.x + arm[2], arm[3])))
                x, (y1, y2) = pad_cont(row, column)
                cell.poly_contact(net, x, row.y((y1 + y2) / 2))
        for net, box in outer_poly[row.name]:
            cell.wire(net, C.poly, *row.box(box))
        for column in row.columns:
            if column.outer is not None:
                cell.poly_contact(column_net(column), column.outer[0], row.y(column.outer[1]))

    # METAL
    ends = {}
    for row in rows:
        for net, _layer, box, pin in row.metal:
            cell.wire(net, C.metal1, *row.box(box), pin=pin)
        for net, x, y in row.vias:
            cell.via1(net, x, row.y(y), flat=(x, y) in row.flat)
            if net in trunk_x and abs(x - trunk_x[net]) < 1e-9:
                ends.setdefault(net, []).append(row.y(y))
        for net, x, y1, y2 in row.stubs:
            cell.wire(net, C.metal2, *row.box(route.metal2_box(x, y1, y2)))
    for net, x in trunk_x.items():
        ys = ends.get(net, [])
        if len(ys) < 2:
            raise LayoutError(f"{name}: trunk {net} lands fewer than twice")
        cell.wire(net, C.metal2, x - TRUNK_HALF, min(ys) - route.METAL2_END,
                  x + TRUNK_HALF, max(ys) + route.METAL2_END)
    return cell, planned
