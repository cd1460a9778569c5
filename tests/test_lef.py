import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from swante import cells, template as T
from swante.layout.common import template_shapes
from swante.lef import (LefError, macro_text, read_macros, side_distances, side_problems,
                        site_text, write_lef)

ROOT = Path(__file__).resolve().parents[1]
DBU = 0.001


def nm(v: float) -> int:
    return int(round(v / DBU))


def draw(path, name="swante_t_1", width=0.96, boundary=True, extra=(), polygons=(), labels=None):
    """Template shapes plus `extra` boxes, `polygons` and Metal1 `labels`, all in um."""
    ly = db.Layout()
    ly.dbu = DBU
    cell = ly.create_cell(name)
    for layer, boxes in template_shapes(width).items():
        if layer == "prBoundary" and not boundary:
            continue
        li = ly.layer(*T.LAYERS[layer])
        for x1, y1, x2, y2 in boxes:
            cell.shapes(li).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    for layer, x1, y1, x2, y2 in extra:
        cell.shapes(ly.layer(*T.LAYERS[layer])).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    for layer, pts in polygons:
        poly = db.Polygon([db.Point(nm(x), nm(y)) for x, y in pts])
        cell.shapes(ly.layer(*T.LAYERS[layer])).insert(poly)
    if labels is None:
        labels = [("VSS", width / 2, 0.0), ("VDD", width / 2, T.ROW_H), ("VSS", width / 2, T.SITE_H)]
    lt = ly.layer(*T.LAYERS["Metal1.text"])
    for text, x, y in labels:
        cell.shapes(lt).insert(db.Text(text, nm(x), nm(y)))
    ly.write(str(path))
    return path


def parse_lef(text):
    """{'PIN name': {'DIRECTION': ..., 'USE': ..., 'PORTS': n, 'Metal1': [boxes]}, 'OBS': {...}}"""
    out, block, layer = {}, None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            block = out.setdefault(f"PIN {words[1]}", {"PORTS": 0})
        elif words[0] == "OBS":
            block = out.setdefault("OBS", {})
        elif words[0] == "PORT":
            block["PORTS"] += 1
        elif words[0] in ("DIRECTION", "USE", "SHAPE") and block is not None:
            block[words[0]] = words[1]
        elif words[0] == "LAYER" and block is not None:
            layer = words[1]
        elif words[0] == "RECT":
            block.setdefault(layer, []).append(tuple(float(v) for v in words[1:5]))
        elif words[0] == "END" and (len(words) == 2 or block is out.get("OBS")):
            block = None
    return out


def region(boxes):
    r = db.Region()
    for x1, y1, x2, y2 in boxes:
        r.insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    r.merge()
    return r


def gds_region(path, cell, layer):
    ly = db.Layout()
    ly.read(str(path))
    li = ly.find_layer(*T.LAYERS[layer])
    if li is None:
        return db.Region()
    r = db.Region(ly.cell(cell).begin_shapes_rec(li))
    r.merge()
    return r


# TEST CELL
A_STRIP = ("Metal1", T.pin_x(0) - 0.08, T.PIN_Y[0][0], T.pin_x(0) + 0.08, T.PIN_Y[0][1])
Y_STRIP = ("Metal1", T.pin_x(1) - 0.08, T.PIN_Y[1][0], T.pin_x(1) + 0.08, T.PIN_Y[1][1])
STRAP = ("Metal1", T.pin_x(1) - 0.13, 0.0, T.pin_x(1) + 0.13, 1.21)  # from VSS
WIRE = ("Metal1", 0.10, 4.50, 0.40, 4.80)  # internal
VIA = ("Via1", 0.155, 4.555, 0.345, 4.745)
M2 = ("Metal2", 0.10, 4.50, 0.40, 5.00)  # stub
GOOD = dict(
    extra=[A_STRIP, Y_STRIP, STRAP, WIRE, VIA, M2],
    labels=[
        ("VSS", 0.48, 0.0),
        ("VDD", 0.48, T.ROW_H),
        ("VSS", 0.48, T.SITE_H),
        ("A", T.pin_x(0), 2.0),
        ("Y", T.pin_x(1), 5.0),
    ],
)
PINS = "A:INPUT,Y:OUTPUT"


def test_good_cell(tmp_path):
    gds = draw(tmp_path / "c.gds", **GOOD)
    out = write_lef(gds, "swante_t_1", tmp_path / "lef" / "c.lef", PINS)
    text = out.read_text()
    first = text.splitlines()[0]
    assert first.startswith("#") and "swante/lef.py" in first and "do not edit" in first
    for stmt in ("CLASS CORE ;", "ORIGIN 0 0 ;", "FOREIGN swante_t_1 0 0 ;",
                 "SIZE 0.960 BY 7.560 ;", "SYMMETRY X Y ;", "SITE swante_dh ;"):
        assert f"\n  {stmt}\n" in text, stmt
    lef = parse_lef(text)
    assert lef["PIN A"]["DIRECTION"] == "INPUT" and lef["PIN A"]["USE"] == "SIGNAL"
    assert lef["PIN Y"]["DIRECTION"] == "OUTPUT"
    assert lef["PIN A"]["Metal1"] == [(0.16, 0.6, 0.32, 3.2)]
    for net, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        pin = lef[f"PIN {net}"]
        assert (pin["DIRECTION"], pin["USE"], pin["SHAPE"], pin["PORTS"]) == ("INOUT", use, "ABUTMENT", 1)
    assert lef["PIN VDD"]["Metal1"] == [(0.0, 3.56, 0.96, 4.0)]

    # metal in PIN or OBS, never both
    pins_m1 = region([b for k, v in lef.items() if k.startswith("PIN") for b in v["Metal1"]])
    obs = lef["OBS"]
    for layer in ("Metal1", "Via1", "Metal2"):
        lef_r = region(obs.get(layer, []))
        if layer == "Metal1":
            assert (lef_r & pins_m1).is_empty()
            lef_r = lef_r + pins_m1
        assert (lef_r ^ gds_region(gds, "swante_t_1", layer)).is_empty(), layer
    assert obs["Metal1"] == [(0.1, 4.5, 0.4, 4.8)]


def test_two_rail_vss_is_one_pin(tmp_path):
    gds = draw(tmp_path / "c.gds", **GOOD)
    lef = parse_lef(macro_text(gds, "swante_t_1", PINS))
    vss = lef["PIN VSS"]
    assert vss["PORTS"] == 1
    rails = [b for b in vss["Metal1"] if b[0] == 0.0 and b[2] == 0.96 and round(b[3] - b[1], 3) == T.RAIL_W]
    assert sorted(round((b[1] + b[3]) / 2, 3) for b in rails) == [0.0, T.SITE_H]

    # strap in the same port
    want = region([(0, -0.22, 0.96, 0.22), (0, 7.34, 0.96, 7.78), STRAP[1:]])
    assert (region(vss["Metal1"]) ^ want).is_empty()


def test_top_rail_joins_vss_without_its_own_label(tmp_path):
    labels = [lab for lab in GOOD["labels"] if lab[2] != T.SITE_H]
    gds = draw(tmp_path / "c.gds", extra=GOOD["extra"], labels=labels)
    vss = parse_lef(macro_text(gds, "swante_t_1", PINS))["PIN VSS"]
    assert any(b[1] == 7.34 for b in vss["Metal1"]) and vss["PORTS"] == 1


def test_non_rectangular_pin_is_decomposed(tmp_path):
    x = T.pin_x(0)
    ell = [(x - 0.08, 0.60), (x + 0.40, 0.60), (x + 0.40, 0.80), (x + 0.08, 0.80),
           (x + 0.08, 3.20), (x - 0.08, 3.20)]
    labels = GOOD["labels"][:3] + [("A", x, 2.0)]
    gds = draw(tmp_path / "c.gds", polygons=[("Metal1", ell)], labels=labels)
    rects = parse_lef(macro_text(gds, "swante_t_1", "A:INPUT"))["PIN A"]["Metal1"]
    assert len(rects) >= 2
    want = db.Region(db.Polygon([db.Point(nm(px), nm(py)) for px, py in ell]))
    assert (region(rects) ^ want).is_empty()
    assert sum(nm(b[2] - b[0]) * nm(b[3] - b[1]) for b in rects) == want.area()


def test_label_on_no_metal_fails(tmp_path):
    labels = GOOD["labels"] + [("B", 0.24, 6.50)]
    gds = draw(tmp_path / "c.gds", extra=GOOD["extra"], labels=labels)
    with pytest.raises(LefError, match="no Metal1 under it"):
        write_lef(gds, "swante_t_1", tmp_path / "c.lef", PINS + ",B:INPUT")
    assert not (tmp_path / "c.lef").exists()
    cli = subprocess.run(
        [sys.executable, "-m", "swante.lef", "--gds", str(gds), "--cell", "swante_t_1",
         "--out", str(tmp_path / "d.lef"), "--pins", PINS + ",B:INPUT"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert cli.returncode != 0 and "no Metal1 under it" in cli.stderr
    assert list(tmp_path.glob("*.lef")) == [] and list(tmp_path.glob(".*tmp")) == []


def test_missing_prboundary_fails(tmp_path):
    gds = draw(tmp_path / "c.gds", boundary=False, **GOOD)
    with pytest.raises(LefError, match="no prBoundary"):
        write_lef(gds, "swante_t_1", tmp_path / "c.lef", PINS)
    assert not (tmp_path / "c.lef").exists()


def test_missing_gds_or_cell_fails(tmp_path):
    with pytest.raises(LefError, match="not found"):
        write_lef(tmp_path / "none.gds", "swante_t_1", tmp_path / "c.lef", PINS)
    gds = draw(tmp_path / "c.gds", **GOOD)
    with pytest.raises(LefError, match="not in"):
        write_lef(gds, "swante_other_1", tmp_path / "c.lef", PINS)
    assert not (tmp_path / "c.lef").exists()


def test_pin_rule_must_match_the_labels(tmp_path):
    gds = draw(tmp_path / "c.gds", **GOOD)
    with pytest.raises(LefError, match="label Y has no direction"):
        macro_text(gds, "swante_t_1", "A:INPUT")
    with pytest.raises(LefError, match="pin B of the pin rule has no label"):
        macro_text(gds, "swante_t_1", PINS + ",B:INPUT")


def test_site(tmp_path):
    out = tmp_path / "swante_site.lef"
    cli = subprocess.run([sys.executable, "-m", "swante.lef", "--site", "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert cli.returncode == 0, cli.stderr
    text = out.read_text()
    assert text == site_text()
    assert text.splitlines()[0].startswith("# Generated by swante/lef.py")
    body = [line.strip() for line in text.splitlines()]
    i = body.index("SITE swante_dh")
    assert body[i:i + 5] == ["SITE swante_dh", "CLASS CORE ;", "SYMMETRY X Y ;",
                             "SIZE 0.480 BY 7.560 ;", "END swante_dh"]


# SIDE KEEP-OUTS

SIDES = ROOT / "tests" / "cases" / "lef_sides.lef"


def test_shapes_at_the_keep_outs_pass():
    distances = side_distances(read_macros(SIDES)["swante_side_at_limit"])
    assert {key: value for key, (value, _where) in distances.items()} == {
        ("Metal2", "left"): T.METAL2_SIDE, ("Metal2", "right"): T.METAL2_SIDE,
        ("pin Metal1", "left"): T.PIN_SIDE, ("pin Metal1", "right"): T.PIN_SIDE}
    assert side_problems(SIDES, "swante_side_at_limit") == []


@pytest.mark.parametrize("cell, where, side, distance", [
    ("swante_side_metal2_left", "OBS Metal2", "left", 0.245),
    ("swante_side_metal2_right", "PIN Y Metal2", "right", 0.245),
    ("swante_side_pin_left", "PIN A Metal1", "left", 0.100),
    ("swante_side_pin_right", "PIN CLK Metal1", "right", 0.100)])
def test_shapes_past_the_keep_outs_fail(cell, where, side, distance):
    problems = side_problems(SIDES, cell)
    assert len(problems) == 1, problems
    assert problems[0].startswith(f"{cell}: {where} at ")
    assert f"is {distance:.3f} um from the {side} side" in problems[0]


def test_side_check_cannot_run_fails(tmp_path):
    with pytest.raises(LefError, match="not found"):
        side_problems(tmp_path / "none.lef", "swante_side_at_limit")
    with pytest.raises(LefError, match="swante_side_no_size has no SIZE"):
        side_problems(ROOT / "tests" / "cases" / "lef_no_size.lef", "swante_side_no_size")
    with pytest.raises(LefError, match="has no MACRO swante_other_1"):
        side_problems(SIDES, "swante_other_1")
    (tmp_path / "path.lef").write_text(SIDES.read_text().replace(
        "RECT 0.245 1.000 0.455 6.000 ;", "PATH 0.350 1.000 0.350 6.000 ;"))
    with pytest.raises(LefError, match="cannot read PATH"):
        side_problems(tmp_path / "path.lef", "swante_side_metal2_left")
    text = SIDES.read_text()
    (tmp_path / "cut.lef").write_text(text[:text.index("END swante_side_at_limit")])
    with pytest.raises(LefError, match="the file ends"):
        side_problems(tmp_path / "cut.lef", "swante_side_at_limit")


def library_lefs(directory):
    names = list(cells.cells())
    assert names, "the cell table lists no cells"
    return [(name, directory / f"{name}.lef") for name in names]


def check_library_sides(directory):
    problems = []
    for name, path in library_lefs(directory):
        distances = side_distances(read_macros(path)[name])
        assert {("pin Metal1", "left"), ("pin Metal1", "right")} <= set(distances), (
            f"{path}: no signal pin Metal1 measured")
        problems += side_problems(path, name)
    return problems


def test_committed_lefs_keep_the_side_keep_outs():
    assert check_library_sides(ROOT / "lef") == []


@pytest.mark.built
def test_built_lefs_keep_the_side_keep_outs():
    assert check_library_sides(ROOT / "build" / "lef") == []
