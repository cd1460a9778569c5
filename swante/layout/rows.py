from dataclasses import dataclass, field

from .. import template as T
from ..cells import RAILS
from ..template import snap
from . import canvas as C


class LayoutError(ValueError):
    pass


class RoutingError(LayoutError):
    """A wiring that the rows cannot take."""


class UndecidedError(LayoutError):
    """A wiring model not solved to a proven optimum within its limit."""


# RULES
# From the kit's PDKMaster technology where it has them, else the kit's rule deck.
GATE_SPACE = C.poly.min_space                               # Gat.b
ACTIV_SPACE = C.activ.min_space                             # Act.b
CONT = C.cont.width                                         # Cnt.a
ACTIV_CONT = 0.07                                           # Cnt.c
CONT_GATE = C.nmos.computed.min_contactgate_space           # Cnt.f
ENDCAP = C.nmos.computed.min_polyactive_extension           # Gat.c
SD_WIDTH = C.nmos.computed.min_sd_width                     # Act.c
POLY_ACTIV = 0.07                                           # Gat.d
PAD = 0.30                                                  # GatPoly around a Cont, 0.07 each side
M1_SPACE = C.metal1.min_space                               # M1.b
M1_END = 0.05                                               # M1.c1
M1_WIDE_SPACE = 0.22                                        # M1.e
M1_WIDE = 0.30                                              # M1.e, lines wider than this
M1_LONG_RUN = 1.0                                           # M1.e parallel run
VIA_LANDING = (0.26, 0.36)                                  # Metal1 under Via1, area 0.09 (M1.d)
TRUNK_HALF = 0.105                                          # Metal2 over Via1
TRUNK_KEEPOUT = 0.415                                       # trunk half, M2.b, half a router wire
TRUNK_SIDE = snap(T.METAL2_SIDE + TRUNK_HALF)               # a trunk's least x from a side
TRACK_PITCH = 0.34                                          # Cont-wide wires and M1.b
VIA_PROUD = 0.025                                           # flat Via1 landing past a Cont-wide wire

# MARGINS
# Each cell keeps half a space from its sides, the kit's cells 0.11 um of Activ. A pin net's
# Metal1 and every Metal2 keep the template's side keep-outs instead.
EDGE_ACTIV = 0.11
EDGE_POLY = 0.09
EDGE_METAL = 0.09

# ROW
# Local y: 0 on the outer VSS rail, T.ROW_H on the VDD rail. The upper row is the mirror image.
N_BOTTOM = 0.59                 # nMOS Activ, as in sg13g2_inv_1
N_BAND = 0.74
P_TOP = 3.195                   # pMOS Activ
P_BAND = 1.12
GUTTER_POLY = (0.26, 0.39)      # between the tap and the nMOS Activ
GUTTER_METAL = (0.44, 0.60)     # M1.e from the rail
BRIDGE = (POLY_ACTIV, POLY_ACTIV + 0.13)    # above the zone's lower edge
PIN_WIDTH = 0.26
PIN_HEIGHT = 0.36               # Metal1 area 0.09
BREAK = "|"                     # in a row's device list: a new diffusion starts here
SPREAD = "~"                    # the same, and the gap takes a share of the spare width


def side_margin(layer, net, pins) -> float:
    """Least distance of a shape from the cell's left and right sides."""
    if layer == "Metal2":
        return T.METAL2_SIDE
    return max(EDGE_METAL, T.PIN_SIDE) if net in pins else EDGE_METAL


def inside(box, width, margin) -> bool:
    return box[0] >= margin - 1e-9 and box[2] <= width - margin + 1e-9


def apart(a, b, space) -> bool:
    x_gap = max(a[0] - b[2], b[0] - a[2])
    y_gap = max(a[1] - b[3], b[1] - a[3])
    return max(x_gap, y_gap) >= space - 1e-9


def touch(a, b) -> bool:
    return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 \
        and b[1] <= a[3] + 1e-9


def clear(a, b, space=M1_SPACE) -> bool:
    """Two (x1, y1, x2, y2) boxes far enough apart, with M1.e where either is a wide line
    and they run side by side for long."""
    x_gap = max(a[0] - b[2], b[0] - a[2])
    y_gap = max(a[1] - b[3], b[1] - a[3])
    run = min(a[3], b[3]) - max(a[1], b[1]) if x_gap > y_gap else min(a[2], b[2]) - max(a[0], b[0])
    wide = max(min(box[2] - box[0], box[3] - box[1]) for box in (a, b)) > M1_WIDE + 1e-9
    if run > M1_LONG_RUN and wide:
        space = max(space, M1_WIDE_SPACE)
    return max(x_gap, y_gap) >= space - 1e-9


def pin_access(x, y1, y2, metal2) -> bool:
    """A pin strip at x over (y1, y2) keeps TRUNK_KEEPOUT in x from every Metal2
    (x, y1, y2) that runs beside it, so that a router wire can still drop a Via1 on it."""
    return all(abs(x - mx) >= TRUNK_KEEPOUT - 1e-9 or my2 <= y1 + 1e-9 or my1 >= y2 - 1e-9
               for mx, my1, my2 in metal2)


# DESCRIPTION

@dataclass(frozen=True)
class Row:
    nmos: tuple = ()            # left to right, joined wherever the source/drain nets allow
    pmos: tuple = ()
    shared: tuple = ()          # (nMOS, pMOS) on one gate column
    stacked: tuple = ()         # nets with their first nMOS and pMOS contacts on one column
    outer: tuple = ()           # gate nets padded in the free nMOS band, through the gutter
    pins: tuple = ()


@dataclass(frozen=True)
class Plan:
    lower: Row
    upper: Row
    trunks: tuple = ()          # nets on Metal2 between the rows
    land: bool = False          # the first trunk lands even where gates of its net are padded

    @classmethod
    def from_table(cls, table: dict):
        """A plan written in a cell table, lists for tuples."""
        def row(fields):
            unknown = set(fields) - {"nmos", "pmos", "shared", "stacked", "outer", "pins"}
            if unknown:
                raise LayoutError(f"unknown row keys {', '.join(sorted(unknown))}")
            return Row(**{key: tuple(tuple(v) if isinstance(v, list) else v for v in value)
                          for key, value in fields.items()})
        for key in ("lower", "upper"):
            if key not in table:
                raise LayoutError(f"the plan has no {key} row")
        unknown = set(table) - {"lower", "upper", "trunks", "land"}
        if unknown:
            raise LayoutError(f"unknown plan keys {', '.join(sorted(unknown))}")
        return cls(row(table["lower"]), row(table["upper"]), tuple(table.get("trunks", ())),
                   bool(table.get("land", False)))


# ELEMENTS

@dataclass
class Diffusion:
    net: str
    side: str
    w: float
    contacted: bool = True
    x: float = 0.0
    strip: tuple = None         # Metal1 (y1, y2), local


@dataclass
class Gate:
    device: str
    instance: str
    net: str
    side: str
    w: float
    l: float
    left: str = ""
    right: str = ""
    x: float = 0.0


@dataclass
class Column:
    x: float
    l: float
    nmos: Gate = None
    pmos: Gate = None
    group: int = -1
    pad: tuple = None           # (level, offset) of a gate pad in the zone
    bridges: list = field(default_factory=list)     # (side, column) joined by a poly bridge
    outer: tuple = None         # (x, y) of a pad in the free nMOS band


@dataclass
class RowPlan:
    name: str
    row: Row
    upper: bool
    sides: dict = field(default_factory=dict)   # side -> [Diffusion | Gate]
    columns: list = field(default_factory=list)
    zone: tuple = (0.0, 0.0)
    levels: dict = field(default_factory=dict)
    metal: list = field(default_factory=list)   # (net, layer, box, pin), local
    vias: list = field(default_factory=list)    # (net, x, y), local
    gutter: dict = field(default_factory=dict)  # net -> "down" | "up"
    routed: set = field(default_factory=set)    # nets on zone tracks
    flat: set = field(default_factory=set)      # (x, y) of vias on zone tracks
    stubs: list = field(default_factory=list)   # (net, x, y1, y2) of Metal2 inside the row, local
    outer_poly: list = field(default_factory=list)  # (net, box) of the outer pads

    def y(self, local: float) -> float:
        return snap(T.SITE_H - local) if self.upper else snap(local)

    def box(self, box):
        x1, y1, x2, y2 = box
        if self.upper:
            y1, y2 = T.SITE_H - y2, T.SITE_H - y1
        return tuple(snap(v) for v in (x1, y1, x2, y2))

    def n_activ(self, w: float):
        """nMOS Activ (y1, y2): on the band's bottom, or on its top when a strap runs below."""
        if "down" in self.gutter.values():
            return snap(N_BOTTOM + N_BAND - w), snap(N_BOTTOM + N_BAND)
        return N_BOTTOM, snap(N_BOTTOM + w)

    def elements(self):
        for side in ("nmos", "pmos"):
            yield from self.sides.get(side, [])

    def diffusions(self, net=None, side=None):
        return [e for e in self.elements() if isinstance(e, Diffusion) and e.contacted
                and (net is None or e.net == net) and (side is None or e.side == side)]


# GATE POLY

def bridge_box(plan: RowPlan, column: Column, side: str, following: Column):
    low, high = plan.zone
    y1, y2 = (low + BRIDGE[0], low + BRIDGE[1]) if side == "nmos" else \
        (high - BRIDGE[1], high - BRIDGE[0])
    return (snap(column.x - column.l / 2), snap(y1), snap(following.x + following.l / 2), snap(y2))


def bridged(plan: RowPlan, column: Column, side: str) -> bool:
    return any(s == side for s, _c in column.bridges) or any(
        s == side and c is column for other in plan.columns for s, c in other.bridges)


def column_net(column):
    return (column.nmos or column.pmos).net


def pad_cont(plan: RowPlan, column: Column):
    """x and the (y1, y2) span of a zone pad's Cont, local."""
    level, offset = column.pad
    return snap(column.x + offset), plan.levels[level]


def pad_poly(plan, level):
    y1, y2 = plan.levels[level]
    margin = (PAD - CONT) / 2
    return snap(y1 - margin), snap(y2 + margin)


def poly_boxes(plan: RowPlan, column: Column, state):
    """Gate poly outside the devices' Activ, relative to the column's x."""
    low, high = plan.zone
    n_edge = plan.n_activ(column.nmos.w)[1] if column.nmos else None
    p_edge = snap(P_TOP - column.pmos.w) if column.pmos else None
    half = column.l / 2
    boxes = []
    if state is not None:
        pad_low, pad_high = pad_poly(plan, state[0])
    if column.nmos and column.pmos:
        stem = (n_edge, p_edge)
    elif column.nmos:
        if state:
            top = pad_high
        elif bridged(plan, column, "nmos"):
            top = low + BRIDGE[1]
        else:
            top = n_edge + ENDCAP
        stem = (n_edge, top)
    elif state:
        stem = (pad_low, p_edge)
    elif bridged(plan, column, "pmos"):
        stem = (high - BRIDGE[1], p_edge)
    else:
        stem = (p_edge - ENDCAP, p_edge)
    boxes.append((-half, snap(stem[0]), half, snap(stem[1])))
    if state is not None:
        offset = state[1]
        # a pad beyond the gate's own width hangs on a poly arm at its level
        boxes.append((min(offset - PAD / 2, -half), pad_low, max(offset + PAD / 2, half),
                      pad_high))
    return boxes


def pad_offsets(column: Column, arms: bool = False):
    """Pad offsets on the gate, nearest first, then, with arms, over the contact on either
    side."""
    reach = max(0.0, (PAD - column.l) / 2)
    offsets = sorted({0.0, snap(-reach), snap(reach)}, key=abs)
    if arms:
        arm = snap(CONT / 2 + CONT_GATE + column.l / 2)
        offsets += [-arm, arm]
    return offsets
