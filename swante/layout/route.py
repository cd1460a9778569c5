from itertools import product

from ..template import snap
from . import placer as P


# RULES
VIA_SPACE = 0.22                # V1.b
VIA_BOX = (0.29, 0.21)          # Metal1 under Via1 on a track, V1.c1 at the ends and V1.c at the sides
VIA_WIDE = 0.45                 # the same, long enough for M1.d when nothing else joins it
METAL1_AREA = 0.09              # M1.d
TRUNK_PITCH = 0.42              # Metal2 0.21 wide, M2.b 0.21
STEPS = 3000                    # wirings tried in one row search
SEARCHES = 100                  # row searches in one routing
CANDIDATES = 12                 # trunk positions tried per net
PAD_CHOICES = 6                 # pad places tried per gate group
COMBOS = 12                     # pad place combinations tried per track
PIN_CHOICES = 4                 # pin tracks tried per wiring of a pin net
PIN_LEVELS = 3                  # pin places kept per pin track
PIN_TRACKS = 6                  # pin tracks looked at per wiring, before the trunks are known
STUB = 0.3                      # cost of a terminal off its trunk, in um of track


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

    def fits(self, row, net, metal, poly, vias):
        """The shapes keep the kit's spacings among themselves and to the row's shapes."""
        for index, box in enumerate(metal):
            if box[0] < P.EDGE_METAL - 1e-9 or box[2] > self.width - P.EDGE_METAL + 1e-9:
                return False
            for other in metal[index + 1:]:
                if not touch(box, other) and not P.clear(box, other):
                    return False
            for other, placed in self.metal[row.name]:
                if other == net and touch(box, placed):
                    continue
                if not P.clear(box, placed):
                    return False
        for box in poly:
            for other, placed in self.poly[row.name]:
                if other == net and touch(box, placed):
                    continue
                if not apart(box, placed, P.GATE_SPACE):
                    return False
        for _net, x, y in vias:
            for _other, vx, vy in self.vias[row.name]:
                if (abs(vx - x) > 1e-9 or abs(vy - y) > 1e-9) and \
                        max(abs(vx - x), abs(vy - y)) < 0.19 + VIA_SPACE - 1e-9:
                    return False
        return True

    def add(self, row, net, metal, poly, vias, pads=()):
        self.metal[row.name] += [(net, box) for box in metal]
        self.poly[row.name] += [(net, box) for box in poly]
        self.vias[row.name] += list(vias)
        for key, column, state in pads:
            self.pads[key] = (row.name, column, state)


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


def joint(x, via_x, level, half):
    """The wire from a stub or pin of half width half to a via; when the two stand closer
    than M1.b, the wire takes the via's height so that no notch is left between them."""
    if abs(x - via_x) - half - VIA_BOX[0] / 2 >= P.M1_SPACE - 1e-9:
        return wire(x, via_x, level)
    box = via_box(via_x, level)
    return (snap(min(x - half, box[0])), box[1], snap(max(x + half, box[2])), box[3])


def pad_shapes(row, column, name, offset):
    state = (name, offset)
    x, (y1, y2) = snap(column.x + offset), row.levels[name]
    metal = [(snap(x - P.CONT / 2 - P.M1_END), y1, snap(x + P.CONT / 2 + P.M1_END), y2)]
    poly = [(snap(column.x + b[0]), b[1], snap(column.x + b[2]), b[3])
            for b in P._poly_boxes(row, column, state)]
    return x, metal, poly, state


def _with_area(net, state, row, metal, x, level):
    """Widen the landing when the branch is a Metal1 island short of M1.d."""
    if any(other == net and touch(box, placed) for box in metal
           for other, placed in state.metal[row.name]):
        return metal
    if union_area(metal) >= METAL1_AREA - 1e-9:
        return metal
    return metal + [via_box(x, level, VIA_WIDE)]


# TRUNK POSITIONS

def trunk_cost(rows, net, x):
    """Metal1 along the tracks, with a stub for each terminal off the trunk."""
    cost = 0.0
    for row in rows:
        xs = [t.x for t in terminals(row, net)] if net in row.routed else []
        if xs:
            cost += max(xs + [x]) - min(xs + [x])
            cost += STUB * sum(1 for t in xs if abs(t - x) > 1e-9)
    return cost


def trunk_candidates(rows, net, width):
    """Terminal x's and a half-pitch grid, cheapest first."""
    margin = P.EDGE_METAL + VIA_BOX[0] / 2
    xs = {t.x for row in rows for t in terminals(row, net)}
    xs.update(snap(margin + k * TRUNK_PITCH / 2)
              for k in range(int((width - 2 * margin) / (TRUNK_PITCH / 2)) + 1))
    xs = [x for x in xs if margin - 1e-9 <= x <= width - margin + 1e-9]
    return sorted(xs, key=lambda x: (trunk_cost(rows, net, x), x))


# NET LAYOUTS

def on_strip(net, d, x):
    """A Via1 on the contact's own strip, kept to the band's rail side."""
    if d.side == "nmos":
        y2 = d.strip[1]
        y1 = snap(y2 - P.VIA_LANDING[1])
    else:
        y1 = d.strip[0]
        y2 = snap(y1 + P.VIA_LANDING[1])
    box = (snap(x - P.VIA_LANDING[0] / 2), y1, snap(x + P.VIA_LANDING[0] / 2), y2)
    return box, (net, x, snap((y1 + y2) / 2))


def pad_choices(row, columns, anchor):
    """(column, offset) for a gate group's pad, nearest the anchor first."""
    found = [(column, offset) for column in columns
             for offset in P.pad_offsets(column, arms=True)]
    found.sort(key=lambda choice: (abs(choice[0].x + choice[1] - anchor), abs(choice[1])))
    return found[:PAD_CHOICES]


def layouts(state, row, net, trunk):
    """Ways to wire a net in a row, fewest tracks and shortest first: (metal, poly, vias,
    pads, parts), parts giving each track used and its x span. Contacts under the trunk take
    a Via1 on their strip. With a trunk, the terminals may split between two tracks at least
    two apart, so that the two vias on the trunk keep V1.b."""
    contacts, groups = [], []
    for terminal in terminals(row, net):
        if terminal.diffusion is None:
            groups.append(terminal.columns)
        else:
            contacts.append(terminal.diffusion)
    anchor = trunk if trunk is not None else (
        sum(d.x for d in contacts) / len(contacts) if contacts else groups[0][0].x)
    names = [name for name, _level in tracks(row)]

    # each terminal's places, clear of the fixed shapes: (track, x, metal, poly, pad, vias),
    # no track for a Via1 on the strip of a contact under the trunk
    places = []
    for d in contacts:
        found = []
        if trunk is not None and abs(d.x - trunk) < 1e-9:
            box, via = on_strip(net, d, trunk)
            found.append((None, d.x, [box], [], None, [via]))
        for name in names:
            level = row.levels[name]
            metal = [stub(row, d, level)]
            if trunk is not None:
                metal.append(joint(d.x, trunk, level, P.CONT / 2))
            if state.fits(row, net, metal, [], []):
                found.append((name, d.x, metal, [], None, []))
        places.append(found)
    for columns in groups:
        found = []
        for column, offset in pad_choices(row, columns, anchor):
            for name in names:
                x, metal, poly, pad = pad_shapes(row, column, name, offset)
                if state.fits(row, net, metal, poly, []):
                    found.append((name, x, metal, poly, (id(column), column, pad), []))
        places.append(found)
    if places and all(found and found[0][0] is None for found in places):
        # every terminal is a contact under the trunk
        return [([m for found in places for m in found[0][2]], [],
                 [v for found in places for v in found[0][5]], [], [])]
    if not all(places):
        return []
    vias = [name for name in names if trunk is None or state.fits(
        row, net, [via_box(trunk, row.levels[name])], [], [])]

    sets = [(None, name) for name in vias]
    if trunk is not None:
        sets += [(None, a, b) for a in vias for b in vias
                 if names.index(b) - names.index(a) >= 2]
    chosen = []
    for used in sets:
        options = [[place for place in found if place[0] in used] for found in places]
        if not all(options):
            continue
        combos = []
        for combo in product(*options):
            if not all(any(p[0] == name for p in combo) for name in used[1:]):
                continue
            spans = {}
            for place in combo:
                if place[0] is not None:
                    spans.setdefault(place[0], []).append(place[1])
            cost = sum(max(xs + ([trunk] if trunk is not None else [])) -
                       min(xs + ([trunk] if trunk is not None else []))
                       for xs in spans.values())
            combos.append((cost, combo))
            if len(combos) > 4 * COMBOS:
                combos = sorted(combos, key=lambda item: item[0])[:COMBOS]
        combos.sort(key=lambda item: item[0])
        chosen += [(len(used) - 1, cost, combo) for cost, combo in combos[:COMBOS]]
    chosen.sort(key=lambda item: (item[0], item[1]))

    found = []
    for _count, _cost, combo in chosen:
        metal, poly, vias_, pads, parts = [], [], [], [], []
        on = {}
        for place in combo:
            if place[0] is None:
                metal += place[2]
                vias_ += place[5]
            else:
                on.setdefault(place[0], []).append(place)
        for name, items in on.items():
            level = row.levels[name]
            xs = [place[1] for place in items] + ([trunk] if trunk is not None else [])
            part = [wire(min(xs), max(xs), level)] if len(xs) > 1 else []
            for _name, _x, item_metal, item_poly, pad, _vias in items:
                part += item_metal
                poly += item_poly
                if pad is not None:
                    pads.append(pad)
            if trunk is not None:
                part.append(via_box(trunk, level))
                part = _with_area(net, state, row, part, trunk, level)
                vias_.append((net, trunk, snap(sum(level) / 2)))
            metal += part
            parts.append((name, level, min(xs), max(xs)))
        found.append((metal, poly, vias_, pads, parts))
    return found


def pin_choices(state, row, net, parts, trunk):
    """A pin strip on each pin track, nearest first, joined to the net's wire on its track,
    or to the trunk through a Via1 when the net has no track in the row."""
    sites = int(round(state.width / P.T.SITE_W))
    half = P.PIN_WIDTH / 2
    if parts:
        middle = sum(x1 + x2 for _name, _level, x1, x2 in parts) / (2 * len(parts))
        ways = [(level, x1, x2, False) for _name, level, x1, x2 in parts]
    else:
        middle = trunk
        ways = [(level, trunk, trunk, True) for _name, level in tracks(row)]
    for x in sorted((P.T.pin_x(k) for k in range(sites)), key=lambda x: abs(x - middle)):
        for level, x1, x2, via in ways:
            reach = min(max(x, x1), x2)
            centre = (level[0] + level[1]) / 2
            for y1 in (snap(centre - P.PIN_HEIGHT / 2), level[0], snap(level[1] - P.PIN_HEIGHT)):
                box = (snap(x - half), y1, snap(x + half), snap(y1 + P.PIN_HEIGHT))
                if box[1] < P.T.PIN_Y[0][0] - 1e-9 or box[3] > P.T.PIN_Y[0][1] + 1e-9:
                    continue
                if via:
                    metal = [box, joint(x, trunk, level, half), via_box(trunk, level)]
                    yield x, box, metal, [(net, trunk, snap(sum(level) / 2))]
                else:
                    yield x, box, [box, wire(x, reach, level)], []


# SEARCH
# Trunk positions are chosen first, left to right in the plan's order, each net's cheapest
# first, and a position is kept only if both rows can still be routed with the trunks placed
# so far. A row is routed a net at a time by a depth-first search with forward checking: it
# takes the net with the fewest wirings left, places one, drops every wiring of the other nets
# that clashes with it, and backs up when a net has none left.

class Exhausted(Exception):
    pass


def route(name, rows, trunks, fixed_x, width):
    """Tracks, pads, pins and trunk positions for every routed net."""
    nets = [net for net in trunks
            if net not in fixed_x and any(net in row.routed for row in rows)]
    candidates = {net: trunk_candidates(rows, net, width) for net in nets}
    memo = {}
    shapes = {}
    searches = [0]
    last = [None]

    def routed(row, trunk_x):
        key = (row.name, tuple(sorted((net, x) for net, x in trunk_x.items()
                                      if net in row.routed)))
        if key not in memo:
            searches[0] += 1
            if searches[0] > SEARCHES:
                raise Exhausted
            state, failed = _route_row(row, trunks, trunk_x, width, shapes)
            memo[key] = state
            if failed is not None:
                last[0] = (row, failed)
        return memo[key]

    def place(index, trunk_x):
        if index == len(nets):
            return [routed(row, trunk_x) for row in rows]
        net = nets[index]
        left = trunk_x[nets[index - 1]] + TRUNK_PITCH if index else 0.0
        tried = 0
        for x in candidates[net]:
            if x < left - 1e-9 or any(abs(x - other) < TRUNK_PITCH - 1e-9
                                      for other in trunk_x.values()):
                continue
            tried += 1
            if tried > CANDIDATES:
                break
            trunk_x[net] = x
            if pin_room(rows, trunk_x, width) and all(
                    routed(row, trunk_x) is not None for row in rows if net in row.routed):
                states = place(index + 1, trunk_x)
                if states is not None:
                    return states
            del trunk_x[net]
        return None

    try:
        states = place(0, dict(fixed_x))
    except Exhausted:
        states = None
    if states is None:
        if last[0] is None:
            raise P.RoutingError(f"{name}: no trunk positions leave pin tracks for every pin")
        row, net = last[0]
        raise P.RoutingError(f"{name}: no zone routing found in {min(searches[0], SEARCHES)} row "
                             f"searches of {STEPS} steps; the last stopped at net {net} in the "
                             f"{row.name} row")

    # commit
    trunk_x = {}
    for row, state in zip(rows, states):
        trunk_x.update(state.trunk_x)
        start = len([m for m in row.metal if m[1] == "Metal1"])
        pins = {box for _net, _x, box in state.pins[row.name]}
        for net, box in state.metal[row.name][start:]:
            row.metal.append((net, "Metal1", box, box in pins))
        added = state.vias[row.name][len(row.vias):]
        row.flat = {(x, y) for _net, x, y in added if row.zone[0] < y < row.zone[1]}
        row.vias = list(dict.fromkeys(row.vias + added))
        for _row_name, column, pad in state.pads.values():
            column.pad = pad
    return {net: x for net, x in trunk_x.items() if net not in fixed_x}


def pin_room(rows, trunk_x, width):
    """Enough pin tracks clear of every trunk for each row's pins."""
    sites = int(round(width / P.T.SITE_W))
    free = [k for k in range(sites) if all(
        abs(P.T.pin_x(k) - x) >= P.TRUNK_KEEPOUT - 1e-9 for x in trunk_x.values())]
    return all(len(free) >= len(row.row.pins) for row in rows)


class Shapes:
    """One way to wire a net in a row, with the box around it for quick spacing checks."""

    def __init__(self, net, metal, poly, vias, pads=(), parts=()):
        self.net = net
        self.metal = metal
        self.poly = poly
        self.vias = vias
        self.pads = list(pads)
        self.parts = list(parts)
        boxes = metal + poly + [(x - 0.1, y - 0.1, x + 0.1, y + 0.1) for _n, x, y in vias]
        self.reach = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                      max(b[2] for b in boxes), max(b[3] for b in boxes)) if boxes else None


def compatible(one, other):
    """Two nets' shapes keep Metal1, GatPoly and Via1 spacing."""
    if one.reach is None or other.reach is None or apart(one.reach, other.reach, 0.45):
        return True
    for box in one.metal:
        if apart(box, other.reach, 0.45):
            continue
        for placed in other.metal:
            if not P.clear(box, placed):
                return False
    for box in one.poly:
        for placed in other.poly:
            if not apart(box, placed, P.GATE_SPACE):
                return False
    for _net, x, y in one.vias:
        for _other, vx, vy in other.vias:
            if max(abs(vx - x), abs(vy - y)) < 0.19 + VIA_SPACE - 1e-9:
                return False
    return True


class Choice:
    """A net's wiring and, for a pin net, its pin."""

    def __init__(self, shapes, pin=None):
        self.shapes = shapes
        self.pin = pin          # (x, box, Shapes) or None


def agree(one, other, cache):
    def fits(a, b):
        key = (id(a), id(b))
        if key not in cache:
            cache[key] = compatible(a, b)
        return cache[key]

    if not fits(one.shapes, other.shapes):
        return False
    if one.pin is not None and other.pin is not None and one.pin[0] == other.pin[0]:
        return False
    for a, b in ((one.pin, other), (other.pin, one)):
        if a is not None:
            if not fits(a[2], b.shapes):
                return False
            if b.pin is not None and not fits(a[2], b.pin[2]):
                return False
    return True


def choices(state, row, net, trunk, base, memo):
    """Every wiring of the net clear of the fixed shapes; a pin net's with a few pins on each
    of its nearest pin tracks clear of the trunks."""
    found = []
    for shapes in base:
        if net not in row.row.pins:
            found.append(Choice(shapes))
            continue
        key = ("pins", id(shapes))
        if key not in memo:
            # every pin track, the trunks aside: those are dropped below
            pins = []
            per_track = {}
            for x, box, metal, vias in pin_choices(state, row, net, shapes.parts, trunk):
                if per_track.get(x, 0) >= PIN_LEVELS:
                    continue
                if x not in per_track and len(per_track) >= PIN_TRACKS:
                    break
                per_track.setdefault(x, 0)
                if not state.fits(row, net, metal, [], vias) or any(
                        not touch(box, own) and not P.clear(box, own)
                        for box in metal for own in shapes.metal):
                    continue
                pins.append((x, box, Shapes(net, metal, [], vias)))
                per_track[x] += 1
            memo[key] = pins
        tracks_kept = []
        for x, box, pin in memo[key]:
            if any(abs(x - t) < P.TRUNK_KEEPOUT - 1e-9 for t in state.trunk_x.values()):
                continue
            if x not in tracks_kept:
                if len(tracks_kept) >= PIN_CHOICES:
                    break
                tracks_kept.append(x)
            found.append(Choice(shapes, (x, box, pin)))
    return found


def _route_row(row, trunks, trunk_x, width, memo=None):
    """A row's nets with a placed trunk or none, by a depth-first search that takes the net with
    the fewest wirings left next and drops every wiring that clashes with the one just placed;
    (state, None) or (None, the net it stopped at)."""
    memo = {} if memo is None else memo
    nets = [net for net in row.routed if net in trunk_x or net not in trunks]
    state = State([row], width)
    state.trunk_x = dict(trunk_x)
    domains = {}
    for net in nets:
        key = (row.name, net, trunk_x.get(net))
        if key not in memo:
            memo[key] = [Shapes(net, *layout) for layout in layouts(state, row, net, key[2])
                         if state.fits(row, net, *layout[:3])]
        domains[net] = choices(state, row, net, trunk_x.get(net), memo[key], memo)
    cache = memo.setdefault("agree", {})
    steps = [0]
    worst = [None]

    def search(domains, assigned):
        if len(assigned) == len(nets):
            return True
        open_nets = [net for net in nets if net not in assigned]
        net = min(open_nets, key=lambda n: (len(domains[n]), n))
        for choice in domains[net]:
            steps[0] += 1
            if steps[0] > STEPS:
                raise Exhausted
            left = {}
            for other in open_nets:
                if other == net:
                    continue
                kept = [c for c in domains[other] if agree(choice, c, cache)]
                if not kept:
                    worst[0] = other
                    break
                left[other] = kept
            else:
                assigned[net] = choice
                if search(left, assigned):
                    return True
                del assigned[net]
        return False

    empty = [net for net in nets if not domains[net]]
    if empty:
        return None, empty[0]
    assigned = {}
    try:
        found = search(domains, assigned)
    except Exhausted:
        found = False
    if not found:
        return None, worst[0] or nets[0]
    for net in nets:
        choice = assigned[net]
        shapes = choice.shapes
        state.add(row, net, shapes.metal, shapes.poly, shapes.vias, shapes.pads)
        if choice.pin is not None:
            x, box, pin = choice.pin
            state.add(row, net, pin.metal, [], pin.vias)
            state.pins[row.name].append((net, x, box))
    return state, None
