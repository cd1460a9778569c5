import os
import re
import tomllib
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

from swante import template as T
from swante.layout.common import template_shapes
from swante.lef import LefError, read_macros, side_distances

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_fill_1")
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_FILES = {
    "gds": f"{STDCELL}/gds/sg13g2_stdcell.gds",
    "lef": f"{STDCELL}/lef/sg13g2_stdcell.lef",
    "tech": f"{STDCELL}/lef/sg13g2_tech.lef",
    "lyp": "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp",
}
STEP = 0.005  # step past each limit


def nm(v: float) -> int:
    return int(round(v * 1000))


def kit_path(key: str) -> Path:
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: the kit is read from $PDK_ROOT"
    return Path(pdk) / KIT_FILES[key]


# KIT READERS


class KitReadError(Exception):
    pass


def _text(path) -> str:
    p = Path(path)
    if not p.is_file():
        raise KitReadError(f"kit file not found: {path}")
    try:
        return p.read_text()
    except UnicodeDecodeError as e:
        raise KitReadError(f"{path} is not text: {e}") from e


@dataclass
class KitCell:
    name: str
    width: float
    height: float
    boxes: dict = field(default_factory=dict)  # layer name -> [(x1, y1, x2, y2)] um, box shapes
    labels: list = field(default_factory=list)  # (text, x, y) um on Metal1 text
    points: list = field(default_factory=list)  # every vertex of every shape, um


def read_kit_cells(path, names=KIT_CELLS) -> dict:
    if not Path(path).is_file():
        raise KitReadError(f"kit GDS not found: {path}")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise KitReadError(f"cannot read {path}: {e}") from e
    dbu = ly.dbu
    cells = {}
    for name in names:
        if not ly.has_cell(name):
            raise KitReadError(f"cell {name} not in {path}")
        cell = ly.cell(name)
        kc = KitCell(name, 0.0, 0.0)
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            lname = next((k for k, v in T.LAYERS.items() if v == (info.layer, info.datatype)), None)
            for s in cell.shapes(li).each():
                if s.is_text():
                    kc.points.append((s.text.x * dbu, s.text.y * dbu))
                    if lname == "Metal1.text":
                        kc.labels.append((s.text.string, s.text.x * dbu, s.text.y * dbu))
                    continue
                poly = s.polygon
                if poly is None:
                    continue
                kc.points += [(p.x * dbu, p.y * dbu) for p in poly.each_point_hull()]
                if lname and poly.is_box():
                    b = poly.bbox()
                    kc.boxes.setdefault(lname, []).append(
                        (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)
                    )
        bnd = kc.boxes.get("prBoundary", [])
        if len(bnd) != 1:
            raise KitReadError(f"{name}: expected one prBoundary box, found {len(bnd)}")
        x1, y1, x2, y2 = bnd[0]
        if (nm(x1), nm(y1)) != (0, 0):
            raise KitReadError(f"{name}: prBoundary does not start at the origin")
        kc.width, kc.height = x2, y2
        cells[name] = kc
    return cells


def read_kit_site(path, site=T.KIT_SITE) -> dict:
    text = _text(path)
    m = re.search(rf"^\s*SITE\s+{site}\s*$(.*?)^\s*END\s+{site}\s*$", text, re.S | re.M)
    if not m:
        raise KitReadError(f"no SITE {site} in {path}")
    body = m.group(1)
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body)
    cls = re.search(r"CLASS\s+(\w+)\s*;", body)
    sym = re.search(r"SYMMETRY\s+([\w ]+?)\s*;", body)
    if not (size and cls and sym):
        raise KitReadError(f"SITE {site} in {path} lacks SIZE, CLASS or SYMMETRY")
    return {
        "width": float(size.group(1)),
        "height": float(size.group(2)),
        "class": cls.group(1),
        "symmetry": sym.group(1).split(),
    }


def read_kit_tech(path) -> dict:
    text = _text(path)
    grid = re.search(r"^\s*MANUFACTURINGGRID\s+([\d.]+)\s*;", text, re.M)
    m1 = re.search(r"^LAYER\s+Metal1\s*$(.*?)^END\s+Metal1\s*$", text, re.S | re.M)
    if not (grid and m1):
        raise KitReadError(f"no MANUFACTURINGGRID or LAYER Metal1 in {path}")
    table = re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH\s+([\d.\s]+?)\s+(WIDTH.*?);", m1.group(1), re.S)
    if not table:
        raise KitReadError(f"no Metal1 SPACINGTABLE in {path}")
    rows = []
    for row in re.findall(r"WIDTH\s+([\d.\s]+)", table.group(2)):
        vals = [float(v) for v in row.split()]
        rows.append((vals[0], vals[1:]))
    return {"grid": float(grid.group(1)), "m1_spacing": rows}


def read_kit_via1(path) -> dict:
    """Metal2's least spacing, the Via1 cut of the kit's vias and Via1's larger Metal2
    enclosure, in um."""
    text = _text(path)
    metal2 = re.search(r"^LAYER\s+Metal2\s*$(.*?)^END\s+Metal2\s*$", text, re.S | re.M)
    via1 = re.search(r"^LAYER\s+Via1\s*$(.*?)^END\s+Via1\s*$", text, re.S | re.M)
    if not (metal2 and via1):
        raise KitReadError(f"no LAYER Metal2 or LAYER Via1 in {path}")
    table = re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH\s+[\d.\s]+?\s+(WIDTH.*?);",
                      metal2.group(1), re.S)
    above = re.search(r"ENCLOSURE\s+ABOVE\s+([\d.]+)\s+([\d.]+)\s*;", via1.group(1))
    if not (table and above):
        raise KitReadError(f"no Metal2 SPACINGTABLE or Via1 ENCLOSURE ABOVE in {path}")
    spacings = [float(v) for row in re.findall(r"WIDTH\s+([\d.\s]+)", table.group(1))
                for v in row.split()[1:]]
    number = r"\s+(-?[\d.]+)"
    cuts = {(nm(float(x2) - float(x1)), nm(float(y2) - float(y1))) for x1, y1, x2, y2 in
            re.findall(r"LAYER\s+Via1\s*;\s*RECT" + 4 * number + r"\s*;", text)}
    if len(cuts) != 1 or len({size for cut in cuts for size in cut}) != 1:
        raise KitReadError(f"the Via1 cuts of the vias in {path} are not one square: {cuts}")
    return {"space": min(spacings), "cut": cuts.pop()[0] / 1000,
            "above": max(float(above.group(1)), float(above.group(2)))}


def read_kit_pin_side(path) -> tuple:
    """(distance in um, macro, shape) of the signal pin Metal1 nearest a kit cell's left or
    right side."""
    try:
        macros = read_macros(path)
    except LefError as e:
        raise KitReadError(str(e)) from e
    found = [(distance, name, where) for name, macro in macros.items()
             for (kind, _side), (distance, where) in side_distances(macro).items()
             if kind == "pin Metal1"]
    if not found:
        raise KitReadError(f"no signal pin Metal1 in {path}")
    return min(found)


def read_kit_layers(path) -> dict:
    text = _text(path)
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise KitReadError(f"{path} is not XML: {e}") from e
    layers = {}
    for p in root.iter("properties"):
        name, source = p.findtext("name"), p.findtext("source")
        m = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source or "")
        if name and m:
            layers[name.strip()] = (int(m.group(1)), int(m.group(2)))
    if not layers:
        raise KitReadError(f"no layers in {path}")
    return layers


def m1_spacing(rows, width: float) -> float:
    """Widest Metal1 spacing of the last table row at or below `width` (um)."""
    fits = [s for w, s in rows if w <= width]
    return max(fits[-1])


# KIT ROW SHAPES


def kit_rails(kc: KitCell):
    """Full-width Metal1.pin boxes as (net, y1, y2), each named by the one label on it."""
    rails = []
    for x1, y1, x2, y2 in kc.boxes.get("Metal1.pin", []):
        if nm(x1) == 0 and nm(x2) == nm(kc.width):
            nets = {t for t, x, y in kc.labels if x1 <= x <= x2 and y1 <= y <= y2}
            assert len(nets) == 1, f"{kc.name}: rail {y1}..{y2} has labels {nets}"
            rails.append((nets.pop(), y1, y2))
    return sorted(rails, key=lambda r: r[1])


def across(kc: KitCell, layer: str):
    return [b for b in kc.boxes.get(layer, []) if nm(b[0]) == 0 and nm(b[2]) == nm(kc.width)]


def centre(y1, y2) -> int:
    return (nm(y1) + nm(y2)) // 2


def mirror(y: float, row_h: float) -> int:
    """Returns nm, mirrored about the row's top edge as the upper MX row is."""
    return 2 * nm(row_h) - nm(y)


# CHECKS


def check_site(site_w, row_h, site_h, kit_site):
    assert kit_site["class"] == "CORE", kit_site
    assert nm(site_w) == nm(kit_site["width"]), f"site width {site_w} != kit {kit_site['width']}"
    assert nm(row_h) == nm(kit_site["height"]), f"row height {row_h} != kit {kit_site['height']}"
    assert nm(site_h) == 2 * nm(row_h), f"site height {site_h} != 2 rows of {row_h}"


def check_rails(rail_w, vss_y, vdd_y, row_h, rails):
    assert {r[0] for r in rails} == {"VDD", "VSS"}, rails
    for net, y1, y2 in rails:
        assert nm(y2) - nm(y1) == nm(rail_w), f"{net} rail width {y2 - y1:.3f} != {rail_w}"
    for net, ours in (("VSS", vss_y), ("VDD", vdd_y)):
        kit = {centre(y1, y2) for n, y1, y2 in rails if n == net}
        want = kit | {2 * nm(row_h) - c for c in kit}
        assert {nm(y) for y in ours} == want, f"{net} rail centres {ours} != {sorted(want)} nm"


def check_taps(tap_h, rail_ys, taps):
    assert len(taps) == len(rail_ys), f"{len(taps)} tap strips for {len(rail_ys)} rails"
    for y1, y2 in taps:
        assert nm(y2) - nm(y1) == nm(tap_h), f"tap height {y2 - y1:.3f} != {tap_h}"
    assert sorted(centre(*t) for t in taps) == sorted(nm(y) for y in rail_ys), "taps off the rails"


def check_conts(cont_w, pitch, x0, rail_ys, conts, width):
    assert nm(width) % nm(pitch) == 0, f"cell width {width} is not whole Cont pitches of {pitch}"
    for y in rail_ys:
        on = sorted({b for b in conts if centre(b[1], b[3]) == nm(y)})
        assert len(on) == round(width / pitch), f"{len(on)} tap Cont on rail {y} in width {width}"
        for x1, y1, x2, y2 in on:
            assert nm(x2) - nm(x1) == nm(cont_w) and nm(y2) - nm(y1) == nm(cont_w), (
                f"tap Cont {x2 - x1:.3f} x {y2 - y1:.3f} != {cont_w} square"
            )
            assert (nm(x1) - nm(x0)) % nm(pitch) == 0, f"tap Cont at x {x1} not {x0} + k * {pitch}"


def check_nwell(nwell_y, ext_x, row_h, nwells, width):
    assert len(nwells) == 1, f"kit row has {len(nwells)} NWell boxes"
    x1, y1, x2, y2 = nwells[0]
    assert nm(nwell_y[0]) == nm(y1), f"NWell lower edge {nwell_y[0]} != kit {y1}"
    assert nm(nwell_y[1]) == mirror(y1, row_h), f"NWell upper edge {nwell_y[1]} != mirror of {y1}"
    assert mirror(y2, row_h) <= nm(y2), "the kit band and its mirror do not meet"
    assert nm(-ext_x) == nm(x1), f"NWell left side {-ext_x} != kit {x1}"
    assert nm(width + ext_x) == nm(x2), f"NWell right side {width + ext_x} != kit {x2}"


def check_psd(pmos_y, tap_half, ext_x, row_h, vss_y, psds, width):
    assert len(psds) == 2, f"kit row has {len(psds)} pSD boxes"
    tap = [b for b in psds if centre(b[1], b[3]) == nm(vss_y)]
    pmos = [b for b in psds if b not in tap]
    assert len(tap) == 1 and len(pmos) == 1, psds
    _, t1, _, t2 = tap[0]
    assert nm(t2) - nm(t1) == 2 * nm(tap_half), f"VSS tap pSD half span {tap_half} != kit {t1}..{t2}"
    _, p1, _, p2 = pmos[0]
    want = [(nm(p1), nm(p2)), (mirror(p2, row_h), mirror(p1, row_h))]
    assert [(nm(a), nm(b)) for a, b in pmos_y] == want, f"pMOS pSD {pmos_y} != {want} nm"
    for x1, _, x2, _ in psds:
        assert nm(-ext_x) == nm(x1), f"pSD left side {-ext_x} != kit {x1}"
        assert nm(width + ext_x) == nm(x2), f"pSD right side {width + ext_x} != kit {x2}"


def check_grid(grid, mfg_grid, coords):
    assert nm(grid) == nm(mfg_grid), f"grid {grid} != kit MANUFACTURINGGRID {mfg_grid}"
    off = [c for c in coords if round(c * 1e6) % round(grid * 1e6)]
    assert not off, f"{len(off)} coordinates off the {grid} um grid, e.g. {off[:5]}"


def check_pin_tracks(pin_x0, pin_y, site_w, rail_w, row_h, spacing):
    assert nm(pin_x0) * 2 == nm(site_w), f"pin track x0 {pin_x0} is not the site centre"
    (a, b), (c, d) = pin_y
    assert nm(a) < nm(b), pin_y
    assert nm(a) - nm(rail_w / 2) >= nm(spacing), f"pin span {a} within {spacing} of the VSS rail"
    assert nm(row_h - rail_w / 2) - nm(b) >= nm(spacing), f"pin span {b} within {spacing} of VDD"
    assert (nm(c), nm(d)) == (mirror(b, row_h), mirror(a, row_h)), f"upper span {pin_y[1]} not mirror"


def check_side_keepouts(metal2_side, pin_side, via1, kit_pin_side):
    assert nm(pin_side) == nm(kit_pin_side), (
        f"pin distance {pin_side} != the kit's least {kit_pin_side}")
    reach = via1["cut"] / 2 + via1["above"] - kit_pin_side
    assert nm(metal2_side) == nm(via1["space"] + reach), (
        f"Metal2 keep-out {metal2_side} != M2.b {via1['space']} + a router Via1's reach "
        f"{reach:.3f} past the side")


def check_layers(layers, kit_layers):
    for name, ld in layers.items():
        kit_name = name if "." in name else name + (".boundary" if name == "prBoundary" else ".drawing")
        assert kit_layers.get(kit_name) == ld, f"{name} {ld} != kit {kit_name} {kit_layers.get(kit_name)}"


# TEMPLATE DIFF


def region(boxes) -> db.Region:
    r = db.Region()
    for x1, y1, x2, y2 in boxes:
        r.insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    r.merge()
    return r


def template_diff(ly: db.Layout, cell: db.Cell, spacing: float) -> list:
    assert abs(ly.dbu - 0.001) < 1e-12, f"database unit {ly.dbu} um, expected 0.001"

    def layer(name):
        li = ly.find_layer(*T.LAYERS[name])
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        r.merge()
        return r

    bnd = layer("prBoundary")
    if bnd.is_empty():
        return [f"{cell.name}: no prBoundary {T.LAYERS['prBoundary']}"]
    if not bnd.is_box():
        return [f"{cell.name}: prBoundary is not one box"]
    box = bnd.bbox()
    if (box.left, box.bottom, box.height()) != (0, 0, nm(T.SITE_H)):
        return [f"{cell.name}: prBoundary {box} is not at the origin and {T.SITE_H} um tall"]
    try:
        want = {k: region(v) for k, v in template_shapes(box.width() / 1000).items()}
    except ValueError as e:
        return [f"{cell.name}: {e}"]

    problems = []

    def compare(name, got, exp, where):
        x = got ^ exp
        if not x.is_empty():
            b = x.bbox()
            at = ", ".join(f"{v / 1000:.3f}" for v in (b.left, b.bottom, b.right, b.top))
            problems.append(
                f"{cell.name}: {name}{where} differs from the template "
                f"over {x.area() / 1e6:.4f} um2 within ({at})"
            )

    # NWell and pSD exactly
    for name in ("NWell", "pSD"):
        compare(name, layer(name), want[name], "")

    # rail bands, 1 um past the cell
    frame = cell.bbox() + box
    frame = db.Box(frame.left - 1000, frame.bottom - 1000, frame.right + 1000, frame.top + 1000)
    half = nm(T.RAIL_W / 2)
    bands = db.Region()
    for _net, y in T.rails():
        bands.insert(db.Box(frame.left, nm(y) - half, frame.right, nm(y) + half))
    bands.merge()
    for name in ("Metal1", "Activ", "Cont"):
        compare(name, layer(name) & bands, want[name], " in the rail bands")

    # Only straps may cross the strip beside each rail. A horizontal Metal1 edge in it also
    # catches a rail drawn wider.
    metal1 = layer("Metal1")
    for _net, y in T.rails():
        below = (nm(y) - half - nm(spacing), nm(y) - half)
        above = (nm(y) + half, nm(y) + half + nm(spacing))
        for lo, hi in (below, above):
            strip = db.Box(frame.left, lo, frame.right, hi)
            edges = [e for e in (metal1 & db.Region(strip)).edges().each()
                     if e.dy() == 0 and lo < e.p1.y < hi]
            if edges:
                problems.append(
                    f"{cell.name}: Metal1 ends within {spacing} um of the rail at y = {y} "
                    f"(e.g. y = {edges[0].p1.y / 1000:.3f}): only straps may cross there"
                )
    return problems


def template_diff_gds(path, spacing: float) -> list:
    """Checks the cell named as the file's stem."""
    ly = db.Layout()
    ly.read(str(path))
    name = Path(path).stem
    assert ly.has_cell(name), f"{path} has no cell {name}"
    return template_diff(ly, ly.cell(name), spacing)


def built_row_cells(root=ROOT) -> list:
    table = Path(root) / "cells" / "cells.toml"
    assert table.is_file(), f"{table} is missing: the row cells are listed there"
    with open(table, "rb") as f:
        cells = tomllib.load(f).get("cells", {})
    names = {name for name, entry in cells.items() if entry.get("row", True) is not False}
    assert names, f"{table} lists no row cell ([cells.NAME] table)"
    built = [p for p in sorted((Path(root) / "build" / "gds").glob("*.gds")) if p.stem in names]
    assert built, "no built row cell in build/gds/: `make cells` must run first"
    return built


# KIT FIXTURES


@pytest.fixture(scope="module")
def kit():
    return read_kit_cells(kit_path("gds"))


@pytest.fixture(scope="module")
def site():
    return read_kit_site(kit_path("lef"))


@pytest.fixture(scope="module")
def tech():
    return read_kit_tech(kit_path("tech"))


@pytest.fixture(scope="module")
def spacing(tech):
    return m1_spacing(tech["m1_spacing"], T.RAIL_W)


def rail_ys(kc):
    return [centre(y1, y2) / 1000 for _, y1, y2 in kit_rails(kc)]


# READERS ON BAD FILES

READERS = [read_kit_cells, read_kit_site, read_kit_tech, read_kit_layers, read_kit_via1,
           read_kit_pin_side]


@pytest.mark.parametrize("reader", READERS, ids=lambda r: r.__name__)
def test_reader_missing_file_fails(reader, tmp_path):
    with pytest.raises(KitReadError, match="not found"):
        reader(tmp_path / "none")


@pytest.mark.parametrize("reader", READERS, ids=lambda r: r.__name__)
def test_reader_garbage_file_fails(reader, tmp_path):
    junk = tmp_path / "junk"
    junk.write_bytes(b"SITE junk\n\x00\x01 not a kit file \xff\n")
    with pytest.raises(KitReadError):
        reader(junk)


def test_reader_gds_without_the_cells_fails(tmp_path):
    ly = db.Layout()
    ly.create_cell("other")
    ly.write(str(tmp_path / "other.gds"))
    with pytest.raises(KitReadError, match="sg13g2_inv_1 not in"):
        read_kit_cells(tmp_path / "other.gds")


# CONSTANTS AGAINST THE KIT


def test_site(site):
    assert T.KIT_SITE == "CoreSite" and T.SITE == "swante_dh"
    check_site(T.SITE_W, T.ROW_H, T.SITE_H, site)
    for bad in ((T.SITE_W + STEP, T.ROW_H, T.SITE_H), (T.SITE_W, T.ROW_H - STEP, T.SITE_H),
                (T.SITE_W, T.ROW_H, T.SITE_H + STEP)):
        with pytest.raises(AssertionError):
            check_site(*bad, site)


@pytest.mark.parametrize("name", KIT_CELLS)
def test_rails(kit, name):
    rails = kit_rails(kit[name])
    check_rails(T.RAIL_W, T.VSS_RAIL_Y, T.VDD_RAIL_Y, T.ROW_H, rails)
    for bad in (
        (T.RAIL_W - STEP, T.VSS_RAIL_Y, T.VDD_RAIL_Y),
        (T.RAIL_W + STEP, T.VSS_RAIL_Y, T.VDD_RAIL_Y),
        (T.RAIL_W, (0.0, T.SITE_H + STEP), T.VDD_RAIL_Y),
        (T.RAIL_W, T.VSS_RAIL_Y, (T.ROW_H - STEP,)),
        (T.RAIL_W, (0.0,), T.VDD_RAIL_Y),
    ):
        with pytest.raises(AssertionError):
            check_rails(*bad, T.ROW_H, rails)


@pytest.mark.parametrize("name", KIT_CELLS)
def test_taps(kit, name):
    kc = kit[name]
    taps = [(b[1], b[3]) for b in across(kc, "Activ")]
    check_taps(T.TAP_H, rail_ys(kc), taps)
    for bad in (T.TAP_H - STEP, T.TAP_H + STEP):
        with pytest.raises(AssertionError):
            check_taps(bad, rail_ys(kc), taps)


@pytest.mark.parametrize("name", KIT_CELLS)
def test_tap_contacts(kit, name):
    kc = kit[name]
    conts = kc.boxes["Cont"]
    check_conts(T.CONT_W, T.CONT_PITCH, T.CONT_X0, rail_ys(kc), conts, kc.width)
    assert T.tap_cont_x(kc.width) == sorted({b[0] for b in conts if centre(b[1], b[3]) == 0})
    for bad in ((T.CONT_W + STEP, T.CONT_PITCH, T.CONT_X0), (T.CONT_W, T.CONT_PITCH + STEP, T.CONT_X0),
                (T.CONT_W, T.CONT_PITCH, T.CONT_X0 + STEP)):
        with pytest.raises(AssertionError):
            check_conts(*bad, rail_ys(kc), conts, kc.width)


@pytest.mark.parametrize("name", KIT_CELLS)
def test_nwell(kit, name):
    kc = kit[name]
    nwells = kc.boxes["NWell"]
    check_nwell(T.NWELL_Y, T.NWELL_EXT_X, T.ROW_H, nwells, kc.width)
    lo, hi = T.NWELL_Y
    for bad in (((lo + STEP, hi), T.NWELL_EXT_X), ((lo - STEP, hi), T.NWELL_EXT_X),
                ((lo, hi + STEP), T.NWELL_EXT_X), ((lo, hi), T.NWELL_EXT_X - STEP)):
        with pytest.raises(AssertionError):
            check_nwell(*bad, T.ROW_H, nwells, kc.width)


@pytest.mark.parametrize("name", KIT_CELLS)
def test_psd(kit, name):
    kc = kit[name]
    psds = kc.boxes["pSD"]
    check_psd(T.PSD_PMOS_Y, T.PSD_TAP_HALF, T.PSD_EXT_X, T.ROW_H, T.VSS_RAIL_Y[0], psds, kc.width)
    (a, b), (c, d) = T.PSD_PMOS_Y
    for bad in (
        (((a + STEP, b), (c, d)), T.PSD_TAP_HALF, T.PSD_EXT_X),
        (((a, b), (c - STEP, d)), T.PSD_TAP_HALF, T.PSD_EXT_X),
        (T.PSD_PMOS_Y, T.PSD_TAP_HALF - STEP, T.PSD_EXT_X),
        (T.PSD_PMOS_Y, T.PSD_TAP_HALF, T.PSD_EXT_X + STEP),
    ):
        with pytest.raises(AssertionError):
            check_psd(*bad, T.ROW_H, T.VSS_RAIL_Y[0], psds, kc.width)
    assert [(nm(p), nm(q)) for p, q in T.psd_tap_y()] == [
        (nm(y - T.PSD_TAP_HALF), nm(y + T.PSD_TAP_HALF)) for y in T.VSS_RAIL_Y
    ]


def test_grid(kit, tech):
    coords = [c for kc in kit.values() for pt in kc.points for c in pt]
    check_grid(T.GRID, tech["grid"], coords)
    with pytest.raises(AssertionError):
        check_grid(T.GRID + STEP, tech["grid"], coords)
    with pytest.raises(AssertionError):
        check_grid(T.GRID, tech["grid"], coords + [0.856])
    assert T.on_grid(0.855) and not T.on_grid(0.856) and T.snap(0.8562) == 0.855


def test_template_on_grid(tech):
    values = [T.SITE_W, T.ROW_H, T.SITE_H, T.RAIL_W, T.TAP_H, T.CONT_W, T.CONT_PITCH, T.CONT_X0,
              T.NWELL_EXT_X, T.PSD_TAP_HALF, T.PSD_EXT_X, T.PIN_X0, *T.VSS_RAIL_Y, *T.VDD_RAIL_Y,
              *T.NWELL_Y, *(v for s in T.PSD_PMOS_Y for v in s), *(v for s in T.PIN_Y for v in s)]
    for n in (1, 2, 5):
        values += [v for boxes in template_shapes(n * T.SITE_W).values() for b in boxes for v in b]
        values += [T.pin_x(k) for k in range(n)]
    check_grid(T.GRID, tech["grid"], values)


def test_pin_tracks(spacing):
    check_pin_tracks(T.PIN_X0, T.PIN_Y, T.SITE_W, T.RAIL_W, T.ROW_H, spacing)
    assert T.pin_x(2) == T.PIN_X0 + 2 * T.SITE_W
    edge = T.RAIL_W / 2 + spacing  # the lowest legal start of the lower span
    (a, b), (c, d) = T.PIN_Y
    for bad in (
        (T.PIN_X0 + STEP, T.PIN_Y),
        (T.PIN_X0, ((edge - STEP, b), (c, T.SITE_H - edge + STEP))),
        (T.PIN_X0, ((a, T.ROW_H - edge + STEP), (T.ROW_H + edge - STEP, d))),
        (T.PIN_X0, ((a, b), (c + STEP, d))),
    ):
        with pytest.raises(AssertionError):
            check_pin_tracks(*bad, T.SITE_W, T.RAIL_W, T.ROW_H, spacing)


def test_side_keepouts():
    via1 = read_kit_via1(kit_path("tech"))
    assert (nm(via1["space"]), nm(via1["cut"]), nm(via1["above"])) == (
        nm(T.METAL2_SPACE), nm(T.VIA1_CUT), nm(T.VIA1_METAL2_END)), via1
    distance, macro, where = read_kit_pin_side(kit_path("lef"))
    assert (nm(distance), macro) == (nm(T.PIN_SIDE), "sg13g2_and2_1"), (distance, macro, where)
    check_side_keepouts(T.METAL2_SIDE, T.PIN_SIDE, via1, distance)
    assert nm(T.METAL2_SIDE) == 250
    for bad in ((T.METAL2_SIDE - STEP, T.PIN_SIDE), (T.METAL2_SIDE, T.PIN_SIDE + STEP),
                (T.METAL2_SIDE, T.PIN_SIDE - STEP)):
        with pytest.raises(AssertionError):
            check_side_keepouts(*bad, via1, distance)


def test_layers():
    kit_layers = read_kit_layers(kit_path("lyp"))
    check_layers(T.LAYERS, kit_layers)
    with pytest.raises(AssertionError):
        check_layers({**T.LAYERS, "pSD": (14, 2)}, kit_layers)


def test_template_rails_and_widths():
    assert T.rails() == [("VSS", 0.0), ("VDD", T.ROW_H), ("VSS", T.SITE_H)]
    with pytest.raises(ValueError):
        template_shapes(T.SITE_W * 1.5)
    with pytest.raises(ValueError):
        template_shapes(0.0)


# KIT, DRAWN AND BUILT CELLS AGAINST THE TEMPLATE


def kit_double(name):
    """The kit cell in R0 with an MX copy above it, as one double-height row."""
    ly = db.Layout()
    ly.read(str(kit_path("gds")))
    top = ly.create_cell(f"{name}_dh")
    ci = ly.cell(name).cell_index()
    top.insert(db.CellInstArray(ci, db.Trans(0, 0)))
    top.insert(db.CellInstArray(ci, db.Trans(db.Trans.M0, 0, nm(T.SITE_H))))
    return ly, top


def test_kit_inv_1_doubled_matches_template(spacing):
    ly, top = kit_double("sg13g2_inv_1")
    assert template_diff(ly, top, spacing) == []


def draw_cell(path, width=0.96, change=None):
    """`change` maps (layer, index) of template_shapes to a replacement box."""
    ly = db.Layout()
    ly.dbu = 0.001
    name = Path(path).stem
    cell = ly.create_cell(name)
    shapes = template_shapes(width)

    # strap, pin strip and pMOS Activ
    shapes["Metal1"] = shapes["Metal1"] + [(0.33, 0.0, 0.59, 1.21), (0.64, 0.60, 0.80, 3.20)]
    shapes["Activ"] = shapes["Activ"] + [(0.31, 2.075, 0.81, 3.195)]
    for (layer, i), b in (change or {}).items():
        shapes[layer][i] = b
    for layer, boxes in shapes.items():
        li = ly.layer(*T.LAYERS[layer])
        for x1, y1, x2, y2 in boxes:
            cell.shapes(li).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    ly.write(str(path))
    return path


def test_drawn_cell_matches(tmp_path, spacing):
    assert template_diff_gds(draw_cell(tmp_path / "swante_ok_1.gds"), spacing) == []


W = 0.96
JUST_PAST = {
    "rail_5nm_narrower": ("Metal1", 0, (0.0, -0.22, W, 0.215)),
    "rail_5nm_wider": ("Metal1", 1, (0.0, 3.56, W, 4.005)),
    "rail_5nm_short": ("Metal1", 2, (0.0, 7.34, W - STEP, 7.78)),
    "tap_5nm_taller": ("Activ", 0, (0.0, -0.15, W, 0.155)),
    "cont_5nm_off": ("Cont", 0, (0.165, -0.08, 0.325, 0.08)),
    "nwell_edge_5nm_off": ("NWell", 0, (-0.24, 1.755, W + 0.24, 5.81)),
    "nwell_side_5nm_in": ("NWell", 0, (-0.235, 1.75, W + 0.24, 5.81)),
    "psd_pmos_5nm_off": ("pSD", 0, (-0.07, 1.765, W + 0.07, 3.60)),
    "psd_tap_5nm_off": ("pSD", 2, (-0.07, -0.18, W + 0.07, 0.175)),
    "psd_side_5nm_out": ("pSD", 3, (-0.075, 7.38, W + 0.07, 7.74)),
}


@pytest.mark.parametrize("case", sorted(JUST_PAST))
def test_drawn_cell_just_past_fails(tmp_path, spacing, case):
    layer, i, box = JUST_PAST[case]
    base = template_shapes(W)[layer][i]
    assert box != base and max(abs(nm(p) - nm(q)) for p, q in zip(box, base)) == nm(STEP)
    problems = template_diff_gds(draw_cell(tmp_path / "swante_bad_1.gds", change={(layer, i): box}), spacing)
    assert any(layer in p for p in problems), problems


def test_no_built_cells_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "cells.toml").write_text('[cells.swante_fill_dh_1]\nkind = "fill"\n')
    with pytest.raises(AssertionError, match="make cells"):
        built_row_cells(tmp_path)
    with pytest.raises(AssertionError, match="cells.toml is missing"):
        built_row_cells(tmp_path / "none")


@pytest.mark.built
def test_built_cells_match_template(spacing):
    problems = []
    for gds in built_row_cells():
        problems += template_diff_gds(gds, spacing)
    assert problems == []
