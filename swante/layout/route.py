from ..template import snap
from . import placer as P


# RULES
VIA_SPACE = 0.22                # V1.b
VIA_BOX = (0.29, 0.21)          # Metal1 under Via1 on a track, V1.c1 at the ends and V1.c at the sides
VIA_WIDE = 0.45                 # the same, long enough for M1.d when nothing else joins it
METAL1_AREA = 0.09              # M1.d
TRUNK_PITCH = 0.42              # Metal2 0.21 wide, M2.b 0.21
STEPS = 4000                    # options tried in one search
TRIES = 16                      # searches, each with the last failing net first


def apart(a, b, space) -> bool:
    x_gap = max(a[0] - b[2], b[0] - a[2])
    y_gap = max(a[1] - b[3], b[1] - a[3])
    return max(x_gap, y_gap) >= space - 1e-9


def touch(a, b) -> bool:
    return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 \
        and b[1] <= a[3] + 1e-9


def union_area(boxes) -> float:
    xs = sorted({v for b in boxes for v in (b[0], b[2])})
    ys = sorted({v for b in boxes for v in (b[1], b[3])})
    area = 0.0
    for x1, x2 in zip(xs, xs[1:]):
        for y1, y2 in zip(ys, ys[1:]):
            if any(b[0] <= x1 and x2 <= b[2] and b[1] <= y1 and y2 <= b[3] for b in boxes):
                area += (x2 - x1) * (y2 - y1)
    return area


# ROUTED NETS

def classify(row, trunks, landing, pins):
    """Nets that the local joins cannot wire go on zone tracks."""
    nets = {e.net for e in row.elements() if not isinstance(e, P.Diffusion) or e.contacted}
    routed = set()
    for net in sorted(nets - set(P.RAILS.values())):
        if net == landing:
            continue
        n = row.diffusions(net=net, side="nmos")
        p = row.diffusions(net=net, side="pmos")
        groups = {c.group for c in row.columns if P._column_net(c) == net}
        vertical = bool(n) and bool(p) and len({d.x for d in n + p}) == 1 and len(p) == 1
        if (net in trunks or len(groups) > 1 or len(p) > 1 or (n and p and not vertical)
                or (groups and (n or p) and not vertical)
                or (net in pins and not groups and not vertical)):
            routed.add(net)
    row.routed = routed


def tracks(row):
    return sorted(row.levels.items(), key=lambda item: item[1][0])


# TERMINALS

class Terminal:
    def __init__(self, net, x, diffusion=None, columns=()):
        self.net = net
        self.x = x
        self.diffusion = diffusion
        self.columns = list(columns)


def terminals(row, net):
    found = [Terminal(net, d.x, diffusion=d) for d in row.diffusions(net=net)]
    groups = {}
    for column in row.columns:
        if P._column_net(column) == net and net not in row.row.outer:
            groups.setdefault(column.group, []).append(column)
    found += [Terminal(net, columns[0].x, columns=columns) for columns in groups.values()]
    return found


# STATE

class State:
    def __init__(self, rows, width):
        self.width = width
        self.metal = {row.name: [(net, box) for net, layer, box, _pin in row.metal
                                 if layer == "Metal1"] for row in rows}
        self.poly = {row.name: fixed_poly(row) for row in rows}
        self.vias = {row.name: list(row.vias) for row in rows}
        self.pads = {}              # id(column) -> (row name, column, state)
        self.trunk_x = {}
        self.pins = {row.name: [] for row in rows}      # (net, pin track x, box)
        self.tracks = {}            # (row name, net) -> (track, x) of a net with no trunk

    def fits(self, row, net, metal, poly, vias):
        for index, box in enumerate(metal):
            for other in metal[index + 1:]:
                if not touch(box, other) and not P.clear(box, other):
                    return False
            if box[0] < P.EDGE_METAL - 1e-9 or box[2] > self.width - P.EDGE_METAL + 1e-9:
                return False
            for other, placed in self.metal[row.name]:
                if other == net:
                    if not touch(box, placed) and not P.clear(box, placed):
                        return False
                elif not P.clear(box, placed):
                    return False
        for box in poly:
            for other, placed in self.poly[row.name]:
                if other == net:
                    if not touch(box, placed) and not apart(box, placed, P.GATE_SPACE):
                        return False
                elif not apart(box, placed, P.GATE_SPACE):
                    return False
        for _net, x, y in vias:
            for _other, vx, vy in self.vias[row.name]:
                if (abs(vx - x) > 1e-9 or abs(vy - y) > 1e-9) and \
                        max(abs(vx - x), abs(vy - y)) < 0.19 + VIA_SPACE - 1e-9:
                    return False
        return True

    def add(self, row, net, metal, poly, vias, pads=()):
        mark = (len(self.metal[row.name]), len(self.poly[row.name]), len(self.vias[row.name]),
                [key for key, *_ in pads])
        self.metal[row.name] += [(net, box) for box in metal]
        self.poly[row.name] += [(net, box) for box in poly]
        self.vias[row.name] += list(vias)
        for key, column, state in pads:
            self.pads[key] = (row.name, column, state)
        return mark

    def undo(self, row, mark):
        metal, poly, vias, keys = mark
        del self.metal[row.name][metal:]
        del self.poly[row.name][poly:]
        del self.vias[row.name][vias:]
        for key in keys:
            self.pads.pop(key, None)


def fixed_poly(row):
    """Every gate's poly as placed so far, with its pad if it has one."""
    boxes = []
    for column in row.columns:
        net = P._column_net(column)
        for box in P._poly_boxes(row, column, column.pad):
            boxes.append((net, (snap(column.x + box[0]), box[1], snap(column.x + box[2]), box[3])))
        for gate in (column.nmos, column.pmos):
            if gate is None:
                continue
            if gate.side == "nmos":
                y1, y2 = row.n_activ(gate.w)
            else:
                y1, y2 = snap(P.P_TOP - gate.w), P.P_TOP
            boxes.append((net, (snap(column.x - column.l / 2), snap(y1 - P.ENDCAP),
                                snap(column.x + column.l / 2), snap(y2 + P.ENDCAP))))
        for side, following in column.bridges:
            boxes.append((net, P.bridge_box(row, column, side, following)))
    return boxes


# SHAPES

def stub(row, diffusion, level):
    y1, y2 = level
    strip = diffusion.strip
    if diffusion.side == "nmos":
        return (snap(diffusion.x - P.CONT / 2), strip[0], snap(diffusion.x + P.CONT / 2), y2)
    return (snap(diffusion.x - P.CONT / 2), y1, snap(diffusion.x + P.CONT / 2), strip[1])


def via_box(x, level, width=VIA_BOX[0]):
    middle = snap((level[0] + level[1]) / 2)
    return (snap(x - width / 2), snap(middle - VIA_BOX[1] / 2),
            snap(x + width / 2), snap(middle + VIA_BOX[1] / 2))


def wire(x1, x2, level):
    return (snap(min(x1, x2)), level[0], snap(max(x1, x2)), level[1])


def pad_shapes(row, column, name, offset):
    state = (name, offset)
    x, (y1, y2) = snap(column.x + offset), row.levels[name]
    metal = [(snap(x - P.CONT / 2 - P.M1_END), y1, snap(x + P.CONT / 2 + P.M1_END), y2)]
    poly = [(snap(column.x + b[0]), b[1], snap(column.x + b[2]), b[3])
            for b in P._poly_boxes(row, column, state)]
    return x, metal, poly, state


def pad_offsets(column):
    reach = max(0.0, (P.PAD - column.l) / 2)
    return sorted({0.0, snap(-reach), snap(reach)}, key=abs)


def _with_area(net, state, row, metal, x, level):
    """Widen the landing when the branch is a Metal1 island short of M1.d."""
    if any(other == net and touch(box, placed) for box in metal
           for other, placed in state.metal[row.name]):
        return metal
    if union_area(metal) >= METAL1_AREA - 1e-9:
        return metal
    return metal + [via_box(x, level, VIA_WIDE)]


def branch_options(state, row, terminal, x):
    """Ways to join one terminal to its trunk at x: (metal, poly, vias, pads, cost)."""
    net = terminal.net
    levels = tracks(row)
    d = terminal.diffusion
    if d is not None:
        if d.side == "pmos":
            levels = levels[::-1]
        if abs(d.x - x) < 1e-9:
            # the landing keeps to the band's rail side, clear of the zone tracks
            if d.side == "nmos":
                y2 = d.strip[1]
                y1 = snap(y2 - P.VIA_LANDING[1])
            else:
                y1 = d.strip[0]
                y2 = snap(y1 + P.VIA_LANDING[1])
            box = (snap(x - P.VIA_LANDING[0] / 2), y1, snap(x + P.VIA_LANDING[0] / 2), y2)
            yield [box], [], [(net, x, snap((y1 + y2) / 2))], [], 0.0
        for rank, (_name, level) in enumerate(levels):
            metal = [stub(row, d, level), wire(d.x, x, level), via_box(x, level)]
            metal = _with_area(net, state, row, metal, x, level)
            yield metal, [], [(net, x, snap(sum(level) / 2))], [], abs(d.x - x) + 0.01 * rank
        return
    columns = sorted(terminal.columns, key=lambda c: abs(c.x - x))
    for rank, (name, level) in enumerate(levels):
        for column in columns:
            for offset in pad_offsets(column):
                px, metal, poly, pad = pad_shapes(row, column, name, offset)
                metal = metal + [wire(px, x, level), via_box(x, level)]
                metal = _with_area(net, state, row, metal, x, level)
                yield (metal, poly, [(net, x, snap(sum(level) / 2))],
                       [(id(column), column, pad)], abs(px - x) + 0.01 * rank)


def net_options(state, row, net):
    """A net with no trunk: one track through all its terminals."""
    found = terminals(row, net)
    for name, level in tracks(row):
        metal, poly, pads, xs = [], [], [], []
        for terminal in found:
            if terminal.diffusion is not None:
                metal.append(stub(row, terminal.diffusion, level))
                xs.append(terminal.x)
                continue
            for column in terminal.columns:
                choice = None
                for offset in pad_offsets(column):
                    px, pad_metal, pad_poly, pad = pad_shapes(row, column, name, offset)
                    if state.fits(row, net, pad_metal, pad_poly, []):
                        choice = (px, pad_metal, pad_poly, pad, column)
                        break
                if choice is not None:
                    break
            if choice is None:
                metal = None
                break
            px, pad_metal, pad_poly, pad, column = choice
            metal += pad_metal
            poly += pad_poly
            pads.append((id(column), column, pad))
            xs.append(px)
        if metal is None:
            continue
        if len(xs) > 1:
            metal.append(wire(min(xs), max(xs), level))
        yield metal, poly, [], pads, ((name, level), snap(sum(xs) / len(xs)))


def pin_options(state, row, net, anchor, level_of=None):
    """A pin on a free pin track, joined on a zone track to the trunk or the net's wire."""
    used = {x for _net, x, _box in state.pins[row.name]}
    sites = int(round(state.width / P.T.SITE_W))
    xs = [P.T.pin_x(k) for k in range(sites)]
    xs = [x for x in xs if x not in used and all(
        abs(x - t) >= P.TRUNK_KEEPOUT - 1e-9 for t in state.trunk_x.values())]
    levels = tracks(row) if level_of is None else [level_of]
    half = P.PIN_WIDTH / 2
    for x in sorted(xs, key=lambda x: abs(x - anchor)):
        for name, level in levels:
            middle = (level[0] + level[1]) / 2
            for y1 in (snap(middle - P.PIN_HEIGHT / 2), level[0], snap(level[1] - P.PIN_HEIGHT)):
                box = (snap(x - half), y1, snap(x + half), snap(y1 + P.PIN_HEIGHT))
                if box[1] < P.T.PIN_Y[0][0] - 1e-9 or box[3] > P.T.PIN_Y[0][1] + 1e-9:
                    continue
                metal = [box, wire(x, anchor, level)]
                vias = []
                if level_of is None:
                    metal.append(via_box(anchor, level))
                    vias.append((net, anchor, snap(sum(level) / 2)))
                yield x, box, metal, vias


# SEARCH

def route(name, rows, trunks, fixed_x, width):
    """Tracks, pads and trunk positions for every routed net. Each try is a depth-first search
    with a step limit; the net it could not place goes first in the next try."""
    units = [("trunk", net) for net in trunks
             if net not in fixed_x and any(net in row.routed for row in rows)]
    units += [("net", (row.name, net)) for row in rows for net in sorted(row.routed - set(trunks))]
    tried = []
    for _attempt in range(TRIES):
        state, failed = _search(rows, units, fixed_x, width)
        if failed is None:
            break
        tried.append(failed)
        if units.index(failed[0]) == 0:
            break
        units.remove(failed[0])
        units.insert(0, failed[0])
    else:
        failed = tried[-1]
    if failed is not None:
        (kind, key), where = failed
        net = key if kind == "trunk" else key[1]
        raise P.RoutingError(f"{name}: no zone routing found in {len(tried)} tries of {STEPS} "
                             f"steps; the last stopped at {kind} {net}{where}")

    # commit
    for row in rows:
        start = len([m for m in row.metal if m[1] == "Metal1"])
        pins = {box for _net, _x, box in state.pins[row.name]}
        for net, box in state.metal[row.name][start:]:
            row.metal.append((net, "Metal1", box, box in pins))
        row.flat = {(x, y) for _net, x, y in state.vias[row.name][len(row.vias):]
                    if row.zone[0] < y < row.zone[1]}
        row.vias = list(dict.fromkeys(state.vias[row.name]))
    for _row_name, column, pad in state.pads.values():
        column.pad = pad
    return {net: x for net, x in state.trunk_x.items() if net not in fixed_x}


def _search(rows, units, fixed_x, width):
    state = State(rows, width)
    state.trunk_x = dict(fixed_x)
    by_name = {row.name: row for row in rows}
    decisions = []
    for unit in units:
        kind, key = unit
        if kind == "trunk":
            decisions.append((unit, "trunk", None, key, None))
            for row in rows:
                for terminal in terminals(row, key):
                    decisions.append((unit, "branch", row, key, terminal))
            for row in rows:
                if key in row.row.pins:
                    decisions.append((unit, "pin", row, key, None))
        else:
            row = by_name[key[0]]
            decisions.append((unit, "net", row, key[1], None))
            if key[1] in row.row.pins:
                decisions.append((unit, "pin", row, key[1], None))
    steps = [0]
    deepest = [-1]

    def trunk_candidates(net):
        xs = set()
        for row in rows:
            for terminal in terminals(row, net):
                xs.add(terminal.x)
        found = terminals(rows[0], net) + terminals(rows[1], net)
        margin = P.EDGE_METAL + VIA_BOX[0] / 2
        # and a half-pitch grid over the whole cell
        xs.update(snap(margin + k * TRUNK_PITCH / 2)
                  for k in range(int((width - 2 * margin) / (TRUNK_PITCH / 2)) + 1))
        pins = [x for placed in state.pins.values() for _net, x, _box in placed]
        for x in sorted(xs, key=lambda x: (sum(abs(t.x - x) for t in found), x)):
            if margin - 1e-9 <= x <= width - margin + 1e-9 and all(
                    abs(x - other) >= TRUNK_PITCH - 1e-9 for other in state.trunk_x.values()) \
                    and all(abs(x - pin) >= P.TRUNK_KEEPOUT - 1e-9 for pin in pins):
                yield x

    def search(index):
        deepest[0] = max(deepest[0], index)
        if index == len(decisions):
            return True
        _unit, kind, row, net, terminal = decisions[index]
        if kind == "trunk":
            for x in list(trunk_candidates(net)):
                steps[0] += 1
                if steps[0] > STEPS:
                    return False
                state.trunk_x[net] = x
                if search(index + 1):
                    return True
                del state.trunk_x[net]
            return False
        if kind == "pin":
            if net in state.trunk_x:
                options = pin_options(state, row, net, state.trunk_x[net])
            else:
                level, anchor = state.tracks[(row.name, net)]
                options = pin_options(state, row, net, anchor, level)
            for x, box, metal, vias in list(options):
                steps[0] += 1
                if steps[0] > STEPS:
                    return False
                if not state.fits(row, net, metal, [], vias):
                    continue
                mark = state.add(row, net, metal, [], vias)
                state.pins[row.name].append((net, x, box))
                if search(index + 1):
                    return True
                state.pins[row.name].pop()
                state.undo(row, mark)
            return False
        if kind == "branch":
            options = sorted(branch_options(state, row, terminal, state.trunk_x[net]),
                             key=lambda option: option[4])
        else:
            options = list(net_options(state, row, net))
        for metal, poly, vias, pads, extra in options:
            steps[0] += 1
            if steps[0] > STEPS:
                return False
            if not state.fits(row, net, metal, poly, vias):
                continue
            mark = state.add(row, net, metal, poly, vias, pads)
            if kind == "net":
                state.tracks[(row.name, net)] = extra
            if search(index + 1):
                return True
            state.undo(row, mark)
        return False

    if search(0):
        return state, None
    unit, _kind, row, _net, _terminal = decisions[min(deepest[0], len(decisions) - 1)]
    return state, (unit, f" in the {row.name} row" if row is not None else "")
