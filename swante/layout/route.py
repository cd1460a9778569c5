import math
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .. import template as T
from ..template import snap
from . import rows as R


# RULES
VIA = T.VIA1_CUT                # V1.a
VIA_SPACE = 0.22                # V1.b
VIA_BOX = (0.29, 0.21)          # Metal1 under Via1 on a track: V1.c1 at its ends, V1.c above
VIA_METAL2 = (0.20, 0.29)       # Metal2 drawn over a Via1: M2.c at its sides, M2.c1 at its ends
METAL2_SPACE = T.METAL2_SPACE   # M2.b
METAL2_WIDE_SPACE = 0.24        # M2.b beside a line wider than METAL2_WIDE
METAL2_WIDE = 0.39
METAL2_AREA = 0.144             # M2.d
METAL2_END = 0.18               # Metal2 past a Via1's centre, as on the trunks
TRUNK_PITCH = 0.42              # Metal2 0.21 wide, M2.b 0.21
PAD_REACH = 0.30                # a pad nearer its trunk's via leaves a Metal1 island short of M1.d

# MODEL
# CP-SAT runs on one worker with a fixed seed, and its limit is deterministic time (the
# solver's own count of work), so a build gives the same wiring on every machine.
LIMIT = 30.0
SEED = 1
VIA_COST = 0.2                  # um of Metal1
STUB_COST = 3.0                 # um of Metal1, besides its two vias; a stub costs pin tracks
SCALE = 1000                    # cost units per um, a multiple of the 5 nm grid
STEP = 2000                     # integer coordinates per um for the spacing sweep


# ROUTED NETS

def classify(row, trunks, pins):
    """Every net of the row but the rails goes to the wiring model. An nMOS-only net of more
    than one contact and no gate is joined in the gutter instead, and a net with one terminal
    has nothing to join."""
    nets = {e.net for e in row.elements() if not isinstance(e, R.Diffusion) or e.contacted}
    routed = set()
    for net in sorted(nets - set(R.RAILS.values())):
        n = row.diffusions(net=net, side="nmos")
        p = row.diffusions(net=net, side="pmos")
        groups = {c.group for c in row.columns if R.column_net(c) == net}
        if net in trunks or net in pins or (groups and len(groups) + len(n) + len(p) > 1) or (
                p and len(n) + len(p) > 1):
            routed.add(net)
    row.routed = routed


def tracks(row):
    return sorted(row.levels.items(), key=lambda item: item[1][0])


def terminals(row, net):
    """The net's contacts and its gate groups (columns joined by poly) in the row."""
    contacts = row.diffusions(net=net)
    groups = {}
    for column in row.columns:
        if R.column_net(column) == net and net not in row.row.outer:
            groups.setdefault(column.group, []).append(column)
    return contacts, [groups[key] for key in sorted(groups)]


# SHAPES

def stub(row, diffusion, level):
    """Metal1 from a contact's strip to a track."""
    y1, y2 = level
    strip = diffusion.strip
    if diffusion.side == "nmos":
        return (snap(diffusion.x - R.CONT / 2), strip[0], snap(diffusion.x + R.CONT / 2), y2)
    return (snap(diffusion.x - R.CONT / 2), y1, snap(diffusion.x + R.CONT / 2), strip[1])


def jog(diffusion, x):
    """Metal1 across the band from a contact's strip to a trunk at x, with its Via1's y."""
    y = snap((diffusion.strip[0] + diffusion.strip[1]) / 2)
    # the Via1's own landing at least, so that a short jog keeps M1.d
    half = R.VIA_LANDING[0] / 2
    box = (snap(min(diffusion.x, x) - half), snap(y - R.VIA_LANDING[1] / 2),
           snap(max(diffusion.x, x) + half), snap(y + R.VIA_LANDING[1] / 2))
    return box, y


def via_box(x, level, width=VIA_BOX[0]):
    middle = snap((level[0] + level[1]) / 2)
    return (snap(x - width / 2), snap(middle - VIA_BOX[1] / 2),
            snap(x + width / 2), snap(middle + VIA_BOX[1] / 2))


def wire(x1, x2, level):
    return (snap(min(x1, x2)), level[0], snap(max(x1, x2)), level[1])


def on_strip(net, d, x):
    """A Via1 on the contact's own strip, kept to the band's rail side."""
    if d.side == "nmos":
        y2 = d.strip[1]
        y1 = snap(y2 - R.VIA_LANDING[1])
    else:
        y1 = d.strip[0]
        y2 = snap(y1 + R.VIA_LANDING[1])
    box = (snap(x - R.VIA_LANDING[0] / 2), y1, snap(x + R.VIA_LANDING[0] / 2), y2)
    return box, (net, x, snap((y1 + y2) / 2))


def pad_shapes(row, column, name, offset):
    state = (name, offset)
    x, (y1, y2) = snap(column.x + offset), row.levels[name]
    metal = [(snap(x - R.CONT / 2 - R.M1_END), y1, snap(x + R.CONT / 2 + R.M1_END), y2)]
    poly = [(snap(column.x + b[0]), b[1], snap(column.x + b[2]), b[3])
            for b in R.poly_boxes(row, column, state)]
    return x, metal, poly, state


def pin_bottoms(index, levels):
    """Lower edges of a pin on the track of that index. On the bottom and top tracks it may
    be centred or flush with either edge of the track, so that it can keep clear of the
    band's strips; between them it is centred. Off-centre places on the inner tracks as well
    took swante_dice_dlhq_1's model 20 units of deterministic time instead of 7.9 and wired
    no cell more."""
    y1, y2 = levels[index][1]
    centre = snap((y1 + y2) / 2 - R.PIN_HEIGHT / 2)
    if 0 < index < len(levels) - 1:
        return [centre]
    return sorted({centre, y1, snap(y2 - R.PIN_HEIGHT)})


def metal2_box(x, y1, y2):
    """Metal2 over Via1s at y1 and y2, long enough for M2.d, its ends out to the grid."""
    low, high = min(y1, y2) - METAL2_END, max(y1, y2) + METAL2_END
    short = METAL2_AREA / (2 * R.TRUNK_HALF) - (high - low)
    if short > 0:
        low, high = low - short / 2, high + short / 2
    low = snap(math.floor(low / T.GRID + 1e-6) * T.GRID)
    high = snap(math.ceil(high / T.GRID - 1e-6) * T.GRID)
    return (snap(x - R.TRUNK_HALF), low, snap(x + R.TRUNK_HALF), high)


def trunk_box(x, y):
    """A trunk's Metal2 from its Via1 at y to the VDD rail and on into the other row."""
    return (snap(x - R.TRUNK_HALF), snap(y - METAL2_END), snap(x + R.TRUNK_HALF), T.ROW_H + 1.0)


def fixed_poly(row):
    """Every gate's poly as placed so far, with its pad if it has one."""
    boxes = []
    for column in row.columns:
        net = R.column_net(column)
        for box in R.poly_boxes(row, column, column.pad):
            boxes.append((net, (snap(column.x + box[0]), box[1], snap(column.x + box[2]), box[3])))
        for gate in (column.nmos, column.pmos):
            if gate is None:
                continue
            if gate.side == "nmos":
                y1, y2 = row.n_activ(gate.w)
            else:
                y1, y2 = snap(R.P_TOP - gate.w), R.P_TOP
            boxes.append((net, (snap(column.x - column.l / 2), snap(y1 - R.ENDCAP),
                                snap(column.x + column.l / 2), snap(y2 + R.ENDCAP))))
        for side, following in column.bridges:
            boxes.append((net, R.bridge_box(row, column, side, following)))
    return boxes


# SPACING

def _space(layer, box):
    """Half the least space around a shape on its layer."""
    if layer == "Metal1":
        return R.M1_SPACE / 2
    if layer == "GatPoly":
        return R.GATE_SPACE / 2
    if layer == "Via1":
        return VIA_SPACE / 2
    # Metal2 and the trunks' own pitch; the wide case is taken whatever the run, to be safe
    wide = min(box[2] - box[0], box[3] - box[1]) > METAL2_WIDE + 1e-9
    return METAL2_WIDE_SPACE - METAL2_SPACE / 2 if wide else METAL2_SPACE / 2


def spaced(layer, a, b) -> bool:
    """Two shapes of one layer keep the kit's space, M1.e and M2's wide case included."""
    if layer == "Metal1":
        return R.clear(a, b)
    if layer == "Metal2":
        return R.apart(a, b, _space(layer, a) + _space(layer, b))
    return R.apart(a, b, 2 * _space(layer, a))


def slot(layer, box):
    """A shape grown by half its space, in integer steps: two shapes of different nets crowd
    each other when their slots overlap. A pin's access slot reaches TRUNK_KEEPOUT / 2 either
    side of its centre line, and so does each Metal2's."""
    if layer == "access":
        middle, half = (box[0] + box[2]) / 2, R.TRUNK_KEEPOUT / 2
        grown = (middle - half, box[1], middle + half, box[3])
    else:
        space = _space(layer, box)
        grown = (box[0] - space, box[1] - space, box[2] + space, box[3] + space)
    return tuple(round(v * STEP) for v in grown)


def _outside(box, band):
    """The parts of a box above and below its track, each with its side."""
    if band is None:
        return [(0, box)]
    parts = []
    if box[1] < band[0] - 1e-9:
        parts.append((-1, (box[0], box[1], box[2], min(box[3], band[0]))))
    if box[3] > band[1] + 1e-9:
        parts.append((1, (box[0], max(box[1], band[1]), box[2], box[3])))
    return parts


def notched(layer, a, band_a, b, band_b) -> bool:
    """Two shapes of one net that neither merge nor keep their space. Two shapes on one
    track merge through the track's wire, which each of them crosses, so only their parts
    off the track on one side of it can notch."""
    if layer == "Via1":
        return a != b and not spaced(layer, a, b)
    if band_a is not None and band_a == band_b:
        parts_a, parts_b = _outside(a, band_a), _outside(b, band_b)
    else:
        parts_a, parts_b = [(0, a)], [(0, b)]
    return any(not R.touch(p, q) and not spaced(layer, p, q)
               for side_p, p in parts_a for side_q, q in parts_b if side_p == side_q)


def cliques(items):
    """Sets of shapes that pairwise overlap once each is grown by half its space, found by
    sweeping x at every bottom edge, without the sets inside a larger one:
    (owner, literal, (x1, y1, x2, y2)) in, sorted lists of item indices out."""
    found = set()
    for y in sorted({box[1] for _owner, _literal, box in items}):
        events = []
        for index, (_owner, _literal, box) in enumerate(items):
            if box[1] <= y < box[3]:
                events.append((box[0], 1, index))
                events.append((box[2], 0, index))
        events.sort()
        active, grown = set(), False
        for _x, kind, index in events:
            if kind == 0:
                if grown and len({items[i][0] for i in active}) > 1:
                    found.add(frozenset(active))
                grown = False
                active.discard(index)
            else:
                active.add(index)
                grown = True
    kept, holding = [], {}
    for clique in sorted(found, key=lambda c: (-len(c), sorted(c))):
        first = min(clique, key=lambda i: len(holding.get(i, ())))
        if any(clique <= kept[k] for k in holding.get(first, ())):
            continue
        for index in clique:
            holding.setdefault(index, []).append(len(kept))
        kept.append(clique)
    return sorted(sorted(clique) for clique in kept)


# MODEL

@dataclass
class Option:
    """A candidate piece of wiring, drawn when its literal is true."""
    row: str
    net: str
    literal: object
    metal: list = field(default_factory=list)      # (box, band)
    pins: list = field(default_factory=list)       # (box, band)
    vias: list = field(default_factory=list)       # (x, y, flat)
    poly: list = field(default_factory=list)
    stubs: list = field(default_factory=list)      # (x, y1, y2)
    trunk: list = field(default_factory=list)      # (x, y) of vias on the net's trunk
    pad: tuple = None                               # (column, state)
    track: str = None
    kind: str = ""
    group: str = ""


@dataclass
class Answer:
    trunk_x: dict
    cost: float                 # um of Metal1, with the vias and stubs at their weights
    booleans: int
    constraints: int
    deterministic_time: float
    wall_time: float
    stubs: int = 0

    def __str__(self):
        return (f"{self.booleans} Booleans, {self.constraints} constraints, "
                f"{self.deterministic_time:.2f} deterministic, {self.wall_time:.1f} s wall, "
                f"cost {self.cost:.3f}")


class Router:
    """One CP-SAT model for a cell's routed nets: trunk positions, each terminal's landing,
    track segments, Metal2 stubs and pins. Spacing is written as at-most-one constraints
    over shapes that crowd one layer slot, and notches within a net as pairwise clauses."""

    def __init__(self, name, rows, trunks, fixed_x, width, candidates=None):
        self.name = name
        self.rows = rows
        self.width = width
        self.model = cp_model.CpModel()
        self.nets = sorted({net for row in rows for net in row.routed})
        self.pins = {net for row in rows for net in row.row.pins}
        self.fixed_x = dict(fixed_x)
        self.assume = {net: self.model.NewBoolVar(f"net {net}") for net in self.nets}
        self.options = []
        self.shapes = {row.name: [] for row in rows}   # (layer, owner, literal, box, band)
        self.cost = []                                 # (weight, literal)
        self.tie = []
        self.segments = []                             # (row, net, level, literal, box)
        self.trunk = {}
        self.fixed = {row.name: self._fixed(row) for row in rows}
        candidates = candidates or {}
        for net in sorted(set(trunks) & set(self.nets)):
            self._trunk(net, candidates.get(net))
        for row in rows:
            for net in sorted(row.routed):
                self._net(row, net)
        for row in rows:
            self._spacing(row)

    # FIXED SHAPES

    def _fixed(self, row):
        rail = R.RAILS
        fixed = {"Metal1": [], "GatPoly": fixed_poly(row) + list(row.outer_poly),
                 "Via1": [], "Metal2": []}
        fixed["Metal1"] += [(net, box) for net, layer, box, _pin in row.metal if layer == "Metal1"]
        half = T.RAIL_W / 2
        fixed["Metal1"] += [(rail["nmos"], (0.0, -half, self.width, half)),
                            (rail["pmos"], (0.0, T.ROW_H - half, self.width, T.ROW_H + half))]
        for net, x, y in row.vias:
            fixed["Via1"].append((net, (snap(x - VIA / 2), snap(y - VIA / 2),
                                        snap(x + VIA / 2), snap(y + VIA / 2))))
        for net, x in self.fixed_x.items():
            if net not in self.nets:
                fixed["Metal2"].append((net, self._trunk_box(x)))
        return fixed

    def _trunk_box(self, x):
        return (snap(x - R.TRUNK_HALF), -1.0, snap(x + R.TRUNK_HALF), T.ROW_H + 1.0)

    def _fits(self, row, net, layer, box):
        if layer in ("Metal1", "Metal2") and not R.inside(
                box, self.width, R.side_margin(layer, net, self.pins)):
            return False
        if layer == "GatPoly" and not R.inside(box, self.width, R.EDGE_POLY):
            return False
        for other, placed in self.fixed[row.name][layer]:
            if other == net:
                if layer == "Via1":
                    if box != placed and not spaced(layer, box, placed):
                        return False
                elif not R.touch(box, placed) and not spaced(layer, box, placed):
                    return False
            elif not spaced(layer, box, placed):
                return False
        return True

    def _access_free(self, box):
        """A pin keeps TRUNK_KEEPOUT in x from every fixed trunk."""
        trunks = [(x, -1.0, T.ROW_H + 1.0) for net, x in self.fixed_x.items()
                  if net not in self.nets]
        return R.pin_access((box[0] + box[2]) / 2, box[1], box[3], trunks)

    # OPTIONS

    def _layers(self, option):
        """(layer, box, band) of every shape of an option."""
        shapes = [("Metal1", box, band) for box, band in option.metal + option.pins]
        shapes += [("GatPoly", box, None) for box in option.poly]
        for x, y, _flat in option.vias:
            shapes.append(("Via1", (snap(x - VIA / 2), snap(y - VIA / 2), snap(x + VIA / 2),
                                    snap(y + VIA / 2)), None))
            shapes.append(("Metal2", metal2_box(x, y, y), None))
        shapes += [("Metal2", metal2_box(x, y1, y2), None) for x, y1, y2 in option.stubs]
        shapes += [("Metal2", trunk_box(x, y), None) for x, y in option.trunk]
        return shapes

    def _option(self, row, net, label, group, cost=0.0, tie=0, **parts):
        option = Option(row.name, net, None, group=group, **parts)
        shapes = self._layers(option)
        if not all(self._fits(row, net, layer, box) for layer, box, _band in shapes):
            return None
        if not all(self._access_free(box) for box, _band in option.pins):
            return None
        option.literal = self.model.NewBoolVar(f"{row.name} {net} {label}")
        self._register(row, net, option.literal, shapes, option)
        self.options.append(option)
        self.cost.append((cost, option.literal))
        self.tie.append((group, tie, option.literal))
        return option.literal

    def _register(self, row, net, literal, shapes, option=None, group=None):
        group = group if group is not None else (option.group if option else "")
        for layer, box, band in shapes:
            self.shapes[row.name].append((layer, net, literal, box, band, group))
        if option is not None:
            for box, _band in option.pins:
                self.shapes[row.name].append(("access", f"pin {net}", literal, box, None, group))
            for layer, box, _band in shapes:
                if layer == "Metal2":
                    self.shapes[row.name].append(("access", "Metal2", literal, box, None, group))

    # TRUNKS

    def _trunk(self, net, listed):
        if net in self.fixed_x:
            xs = [self.fixed_x[net]]
        elif listed is not None:
            xs = list(listed)
        else:
            # on the net's contacts, on a pin track, where a trunk costs one pin track, or as
            # near a side as the keep-out allows, where a contact at the end can jog to it
            margin = R.EDGE_METAL + VIA_BOX[0] / 2
            xs = {d.x for row in self.rows for d in terminals(row, net)[0]}
            xs.update(T.pin_x(k) for k in range(int(round(self.width / T.SITE_W))))
            xs.update((R.TRUNK_SIDE, snap(self.width - R.TRUNK_SIDE)))
            xs = sorted(x for x in xs if margin - 1e-9 <= x <= self.width - margin + 1e-9)
        if net not in self.fixed_x:
            # its Metal2 keeps the side keep-out
            xs = [x for x in xs if R.TRUNK_SIDE - 1e-9 <= x <= self.width - R.TRUNK_SIDE + 1e-9]
        xs = [x for x in xs if all(abs(x - fixed) >= TRUNK_PITCH - 1e-9
                                   for other, fixed in self.fixed_x.items()
                                   if other != net and other not in self.nets)]
        self.trunk[net] = {}
        for rank, x in enumerate(xs):
            literal = self.model.NewBoolVar(f"trunk {net} {x:.3f}")
            self.trunk[net][x] = literal
            self.tie.append((f"trunk {net}", rank, literal))
            box = self._trunk_box(x)
            for row in self.rows:
                self.shapes[row.name].append(("trunks", net, literal, box, None, "trunk"))
        self.model.Add(sum(self.trunk[net].values()) == self.assume[net])

    # NETS

    def _net(self, row, net):
        model = self.model
        assume = self.assume[net]
        trunk = self.trunk.get(net)
        levels = tracks(row)
        points = {name: [] for name, _level in levels}
        landings = {name: [] for name, _level in levels}
        contacts, groups = terminals(row, net)
        stubbed = []

        # CONTACTS
        for index, d in enumerate(contacts):
            choices = []
            label = f"contact {index}"
            group = f"{row.name} {net} {label}"
            if trunk is not None and d.x in trunk:
                box, (_net, x, y) = on_strip(net, d, d.x)
                literal = self._option(row, net, f"{label} on trunk", group, cost=VIA_COST,
                                       metal=[(box, None)], vias=[(x, y, False)],
                                       trunk=[(x, y)], kind="strip")
                if literal is not None:
                    model.AddImplication(literal, trunk[d.x])
                    choices.append(literal)

            # or across the band at the strip's middle to a trunk beside it
            for rank, x in enumerate(sorted(trunk or (), key=lambda x: (abs(x - d.x), x))):
                if x == d.x:
                    continue
                box, y = jog(d, x)
                literal = self._option(row, net, f"{label} jog {x:.3f}", group,
                                       cost=box[2] - box[0] + VIA_COST, tie=rank,
                                       metal=[(box, None)], vias=[(x, y, False)],
                                       trunk=[(x, y)], kind="jog")
                if literal is not None:
                    model.AddImplication(literal, trunk[x])
                    choices.append(literal)
            for rank, (name, level) in enumerate(levels):
                box = stub(row, d, level)
                literal = self._option(row, net, f"{label} metal1 {name}", group,
                                       cost=box[3] - box[1], tie=1 + 2 * rank,
                                       metal=[(box, level)], track=name, kind="metal1")
                if literal is not None:
                    choices.append(literal)
                    points[name].append((d.x, literal))
                    landings[name].append(literal)
                strip, (_net, x, y) = on_strip(net, d, d.x)
                middle = snap((level[0] + level[1]) / 2)
                literal = self._option(
                    row, net, f"{label} metal2 {name}", group, cost=STUB_COST + 2 * VIA_COST,
                    tie=2 + 2 * rank, metal=[(strip, None), (via_box(d.x, level), level)],
                    vias=[(x, y, False), (d.x, middle, True)], stubs=[(d.x, y, middle)],
                    track=name, kind="stub")
                if literal is not None:
                    if trunk is not None and d.x in trunk:
                        model.AddImplication(literal, trunk[d.x].Not())
                    stubbed.append((name, d.x, literal))
                    choices.append(literal)
                    points[name].append((d.x, literal))
                    landings[name].append(literal)
            model.Add(sum(choices) == assume)

        # GATE GROUPS
        for index, columns in enumerate(groups):
            choices = []
            rank = 0
            for column in columns:
                for offset in R.pad_offsets(column, arms=True):
                    for name, level in levels:
                        x, metal, poly, state = pad_shapes(row, column, name, offset)
                        literal = self._option(
                            row, net, f"gate {index} {column.x:.3f} {offset:.3f} {name}",
                            f"{row.name} {net} gate {index}", tie=rank,
                            metal=[(box, level) for box in metal], poly=poly,
                            pad=(column, state), track=name, kind="pad")
                        rank += 1
                        if literal is None:
                            continue
                        # nor beside a stub's Via1 on its track, for the same reason
                        if trunk is not None:
                            for x_trunk, on in trunk.items():
                                if abs(x - x_trunk) < PAD_REACH - 1e-9:
                                    model.AddBoolOr([literal.Not(), on.Not()])
                        for track, x_stub, stub_literal in stubbed:
                            if track == name and abs(x - x_stub) < PAD_REACH - 1e-9:
                                model.AddBoolOr([literal.Not(), stub_literal.Not()])
                        choices.append(literal)
                        points[name].append((x, literal))
                        landings[name].append(literal)
            model.Add(sum(choices) == assume)

        # PIN
        if net in row.row.pins:
            choices = []
            half = R.PIN_WIDTH / 2
            rank = 0
            for k in range(int(round(self.width / T.SITE_W))):
                x = T.pin_x(k)
                for index, (name, level) in enumerate(levels):
                    for y1 in pin_bottoms(index, levels):
                        box = (snap(x - half), y1, snap(x + half), snap(y1 + R.PIN_HEIGHT))
                        rank += 1
                        if box[1] < T.PIN_Y[0][0] - 1e-9 or box[3] > T.PIN_Y[0][1] + 1e-9:
                            continue
                        literal = self._option(row, net, f"pin {x:.3f} {name} {y1:.3f}",
                                               f"{row.name} {net} pin", tie=rank,
                                               pins=[(box, level)], track=name, kind="pin")
                        if literal is not None:
                            choices.append(literal)
                            points[name].append((x, literal))
                            landings[name].append(literal)
            model.Add(sum(choices) == assume)

        # TRACKS
        used = {}
        for name, level in levels:
            if not landings[name]:
                continue
            used[name] = (self._any(landings[name], f"{row.name} {net} uses {name}"), level)
        if trunk is None:
            model.Add(sum(on for on, _level in used.values()) == assume)
        else:
            for name, (on, level) in used.items():
                middle = snap((level[0] + level[1]) / 2)
                for x, at in trunk.items():
                    option = Option(row.name, net, None, metal=[(via_box(x, level), level)],
                                    vias=[(x, middle, True)], trunk=[(x, middle)], track=name,
                                    kind="trunk via", group="trunk via")
                    shapes = self._layers(option)
                    if not all(self._fits(row, net, layer, box) for layer, box, _b in shapes):
                        model.AddBoolOr([on.Not(), at.Not()])
                        continue
                    via = self._both(on, at, f"{row.name} {net} via {name} {x:.3f}")
                    option.literal = via
                    self._register(row, net, via, shapes, option)
                    self.options.append(option)
                    self.cost.append((VIA_COST, via))
                    points[name].append((x, via))

        # SEGMENTS
        for name, (on, level) in used.items():
            self._hull(row, net, name, level, points[name])

    def _any(self, literals, label):
        """A literal true exactly when one of the literals is."""
        found = self.model.NewBoolVar(label)
        for literal in literals:
            self.model.AddImplication(literal, found)
        self.model.AddBoolOr(list(literals) + [found.Not()])
        return found

    def _both(self, one, other, label):
        """A literal true exactly when both are."""
        found = self.model.NewBoolVar(label)
        self.model.AddImplication(found, one)
        self.model.AddImplication(found, other)
        self.model.AddBoolOr([one.Not(), other.Not(), found])
        return found

    def _hull(self, row, net, name, level, points):
        """Track wire from the leftmost to the rightmost point in use."""
        model = self.model
        xs = sorted({x for x, _literal in points})
        at = {x: [literal for px, literal in points if px == x] for x in xs}
        before, after = [], []
        for x in xs:
            before.append(self._any(at[x] + before[-1:],
                                    f"{row.name} {net} {name} left of {x:.3f}"))
        for x in reversed(xs):
            after.insert(0, self._any(at[x] + after[:1],
                                      f"{row.name} {net} {name} right of {x:.3f}"))
        for index in range(len(xs) - 1):
            box = wire(xs[index], xs[index + 1], level)
            left, right = before[index], after[index + 1]
            if not self._fits(row, net, "Metal1", box):
                model.AddBoolOr([left.Not(), right.Not()])
                continue
            segment = self._both(left, right, f"{row.name} {net} {name} {xs[index]:.3f}")
            self._register(row, net, segment, [("Metal1", box, level)], group="segment")
            self.segments.append((row.name, net, level, segment, box))
            self.cost.append((box[2] - box[0], segment))

    # SPACING

    def _spacing(self, row):
        model = self.model
        shapes = self.shapes[row.name]
        owned = {}
        for layer in ("Metal1", "GatPoly", "Via1", "Metal2", "trunks", "access"):
            items = []
            for kind, owner, literal, box, _band, _group in shapes:
                if kind == layer:
                    items.append((owner, literal, slot(layer, box)))
            for clique in cliques(items):
                by_owner = {}
                for index in clique:
                    owner, literal, _box = items[index]
                    by_owner.setdefault(owner, {})[literal.Index()] = literal
                present = []
                for owner in sorted(by_owner):
                    literals = [by_owner[owner][key] for key in sorted(by_owner[owner])]
                    if len(literals) == 1:
                        present.append(literals[0])
                        continue
                    key = (layer, owner, tuple(lit.Index() for lit in literals))
                    if key not in owned:
                        indicator = model.NewBoolVar(f"{row.name} {layer} {owner} {len(owned)}")
                        for literal in literals:
                            model.AddImplication(literal, indicator)
                        owned[key] = indicator
                    present.append(owned[key])
                model.AddAtMostOne(present)

        # NOTCHES
        for layer in ("Metal1", "GatPoly", "Via1", "Metal2"):
            by_net = {}
            for kind, owner, literal, box, band, group in shapes:
                if kind == layer:
                    by_net.setdefault(owner, []).append((literal, box, band, group))
            for net in sorted(by_net):
                items = sorted(by_net[net], key=lambda item: (item[1][0], item[1][1]))
                reach = 2 * max((_space(layer, item[1]) for item in items), default=0.0)
                pairs = set()
                for i, (literal, box, band, group) in enumerate(items):
                    for other, other_box, other_band, other_group in items[i + 1:]:
                        if other_box[0] > box[2] + reach + 1e-9:
                            break
                        # one choice of a terminal excludes the others already
                        if other.Index() == literal.Index() or (
                                group == other_group and group not in ("trunk via", "segment")):
                            continue
                        key = tuple(sorted((literal.Index(), other.Index())))
                        if key in pairs:
                            continue
                        if notched(layer, box, band, other_box, other_band):
                            pairs.add(key)
                            model.AddBoolOr([literal.Not(), other.Not()])

    # SOLVE

    def _objective(self, model, ties=True):
        """Metal1 length, vias and stubs, then a tie-break by rank within each choice, so
        that wirings of equal cost are ordered by position."""
        weights = {}
        for weight, literal in self.cost:
            key = literal.Index()
            weights[key] = weights.get(key, 0) + round(weight * SCALE)
        ranks, spread = {}, {}
        for group, rank, literal in self.tie:
            key = literal.Index()
            ranks[key] = ranks.get(key, 0) + rank
            spread[group] = max(spread.get(group, 0), rank)
        scale = sum(spread.values()) + 1 if ties else 1
        terms = {key: weight * scale for key, weight in weights.items()}
        for key, rank in ranks.items() if ties else ():
            terms[key] = terms.get(key, 0) + rank
        return sum(weight * model.GetBoolVarFromProtoIndex(key)
                   for key, weight in sorted(terms.items()) if weight)

    def _solver(self, limit):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = limit
        # the LP relaxation and presolve cost more than they save on these models: the
        # DICE what-if solves in 0.89 deterministic units without them, 2.14 with them
        solver.parameters.linearization_level = 0
        solver.parameters.cp_model_presolve = False
        return solver

    def solve(self, limit=LIMIT, forced=()):
        """The optimum wiring, drawn into the rows; RoutingError naming a small set of nets
        that cannot all be wired; UndecidedError when the limit ends the solve first."""
        model = self.model.clone()
        for net in self.nets:
            model.Add(model.GetBoolVarFromProtoIndex(self.assume[net].Index()) == 1)
        for literal in forced:
            model.Add(model.GetBoolVarFromProtoIndex(literal.Index()) == 1)
        model.Minimize(self._objective(model))
        solver = self._solver(limit)
        status = solver.Solve(model)
        if status == cp_model.INFEASIBLE:
            nets = self.core(limit, forced)
            if not nets:
                raise R.RoutingError(f"{self.name}: the forced pieces of wiring cannot stand "
                                     f"together")
            if len(nets) == 1:
                raise R.RoutingError(f"{self.name}: net {nets[0]} cannot be wired in "
                                     f"{self._where(nets)}")
            raise R.RoutingError(f"{self.name}: nets {', '.join(nets)} cannot all be wired in "
                                 f"{self._where(nets)}")
        if status != cp_model.OPTIMAL:
            raise R.UndecidedError(
                f"{self.name}: the wiring model is {solver.StatusName(status).lower()} after "
                f"{solver.deterministic_time:.2f} of its {limit} deterministic limit")
        proto = self.model.Proto()
        self.chosen = {literal.Index(): solver.BooleanValue(literal) for literal in self._drawn()}
        self.optimum = round(solver.ObjectiveValue())
        self.primary = sum(round(weight * SCALE) for weight, literal in self.cost
                           if solver.BooleanValue(literal))
        cost = sum(weight for weight, literal in self.cost if solver.BooleanValue(literal))
        answer = Answer({}, round(cost, 3), len(proto.variables), len(proto.constraints),
                        solver.deterministic_time, solver.wall_time)
        self._draw(solver, answer)
        return answer

    def _drawn(self):
        """The literals that decide the drawing: trunk positions and every option."""
        return [literal for xs in self.trunk.values() for literal in xs.values()] + [
            option.literal for option in self.options]

    def rivals(self, ties=True, limit=LIMIT) -> bool:
        """Whether another drawing reaches the cost of the one solved, with or without the
        tie-break."""
        model = self.model.clone()
        for net in self.nets:
            model.Add(model.GetBoolVarFromProtoIndex(self.assume[net].Index()) == 1)
        model.Add(self._objective(model, ties) <= (self.optimum if ties else self.primary))
        model.AddBoolOr([model.GetBoolVarFromProtoIndex(key).Not() if value else
                         model.GetBoolVarFromProtoIndex(key) for key, value in self.chosen.items()])
        status = self._solver(limit).Solve(model)
        if status not in (cp_model.INFEASIBLE, cp_model.FEASIBLE, cp_model.OPTIMAL):
            raise R.UndecidedError(f"{self.name}: the search for a rival wiring is undecided")
        return status != cp_model.INFEASIBLE

    def _where(self, nets):
        rows = [row.name for row in self.rows if set(nets) & row.routed]
        return " and ".join(f"the {name} row" for name in rows) or "the cell"

    def core(self, limit=LIMIT, forced=()):
        """Nets of an infeasible core, from solves without the cost, one assumption per net,
        each net then dropped in turn while the rest stay infeasible."""
        def infeasible(nets):
            model = self.model.clone()
            for literal in forced:
                model.Add(model.GetBoolVarFromProtoIndex(literal.Index()) == 1)
            model.AddAssumptions([model.GetBoolVarFromProtoIndex(self.assume[net].Index())
                                  for net in nets])
            solver = self._solver(limit)
            status = solver.Solve(model)
            if status not in (cp_model.INFEASIBLE, cp_model.FEASIBLE, cp_model.OPTIMAL):
                raise R.UndecidedError(f"{self.name}: the infeasible core is undecided at the "
                                       f"{limit} deterministic limit")
            if status != cp_model.INFEASIBLE:
                return None
            index = {self.assume[net].Index(): net for net in nets}
            return sorted(index[i] for i in solver.SufficientAssumptionsForInfeasibility()
                          if i in index)

        found = infeasible(self.nets)
        if found is None:
            raise R.UndecidedError(f"{self.name}: the wiring model is infeasible with its cost "
                                   f"and feasible without it")
        for net in list(found):
            smaller = [other for other in found if other != net]
            if smaller and infeasible(smaller) is not None:
                found = smaller
        return found

    # DRAW

    def _draw(self, solver, answer):
        rows = {row.name: row for row in self.rows}
        for net, xs in self.trunk.items():
            for x, literal in xs.items():
                if solver.BooleanValue(literal):
                    answer.trunk_x[net] = x
        for option in self.options:
            if not solver.BooleanValue(option.literal):
                continue
            row = rows[option.row]
            for box, _band in option.metal:
                row.metal.append((option.net, "Metal1", box, False))
            for box, _band in option.pins:
                row.metal.append((option.net, "Metal1", box, True))
            for x, y, flat in option.vias:
                row.vias.append((option.net, x, y))
                if flat:
                    row.flat.add((x, y))
            for x, y1, y2 in option.stubs:
                row.stubs.append((option.net, x, y1, y2))
                answer.stubs += 1
            if option.pad is not None:
                column, state = option.pad
                column.pad = state
        wires = {}
        for row_name, net, level, literal, box in self.segments:
            if solver.BooleanValue(literal):
                key = (row_name, net, level)
                old = wires.get(key, box)
                wires[key] = (min(old[0], box[0]), box[1], max(old[2], box[2]), box[3])
        for (row_name, net, _level), box in sorted(wires.items()):
            rows[row_name].metal.append((net, "Metal1", box, False))
        for row in self.rows:
            row.vias = list(dict.fromkeys(row.vias))


def route(name, rows, trunks, fixed_x, width, limit=LIMIT):
    """Trunk positions, tracks, pads, stubs and pins of every routed net, drawn into the
    rows; the model's size and work come back with the trunk positions."""
    router = Router(name, rows, trunks, fixed_x, width)
    answer = router.solve(limit)
    answer.trunk_x = {net: x for net, x in answer.trunk_x.items() if net not in fixed_x}
    return answer
