import argparse
import os
import sys

import klayout.db as kdb


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("def2gds.py: PDK_ROOT is not set")
    kit = os.path.join(root, "ihp-sg13g2")
    lib = os.path.join(kit, "libs.ref", "sg13g2_stdcell")
    return {
        "tech": os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.lyt"),
        "map": os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.map"),
        "tech_lef": os.path.join(lib, "lef", "sg13g2_tech.lef"),
        "sc_lef": os.path.join(lib, "lef", "sg13g2_stdcell.lef"),
        "sc_gds": os.path.join(lib, "gds", "sg13g2_stdcell.gds"),
    }


def design_name(def_path):
    with open(def_path) as f:
        for line in f:
            w = line.split()
            if len(w) >= 2 and w[0] == "DESIGN":
                return w[1]
    raise SystemExit(f"def2gds.py: no DESIGN in {def_path}")


def def_pins(def_path):
    names = []
    inside = False
    with open(def_path) as f:
        for line in f:
            w = line.split()
            if not w:
                continue
            if w[0] == "PINS":
                inside = True
            elif w[0] == "END" and len(w) > 1 and w[1] == "PINS":
                break
            elif inside and w[0] == "-":
                names.append(w[1])
    return names


def merge(def_path, out_path, lefs, gdss):
    kit = kit_paths()
    lefs = [os.path.abspath(p) for p in lefs]
    gdss = [os.path.abspath(p) for p in gdss]
    def_path = os.path.abspath(def_path)
    for p in [def_path, kit["tech"], kit["map"], kit["tech_lef"], kit["sc_lef"], kit["sc_gds"]] + lefs + gdss:
        if not os.path.isfile(p):
            raise SystemExit(f"def2gds.py: missing input {p}")
    top_name = design_name(def_path)

    # READ DEF
    # The kit's LEF/DEF map puts wires on drawing, pins on datatype 2 and pin names on 25.
    tech = kdb.Technology()
    tech.load(kit["tech"])
    opt = tech.load_layout_options
    cfg = opt.lefdef_config
    cfg.map_file = kit["map"]
    cfg.read_lef_with_def = False
    cfg.lef_files = [kit["tech_lef"], kit["sc_lef"]] + lefs
    # nothing on layers the kit does not draw
    cfg.produce_cell_outlines = False
    cfg.produce_placement_blockages = False
    cfg.produce_regions = False
    cfg.produce_obstructions = False
    cfg.produce_blockages = False
    cfg.produce_fills = False
    opt.lefdef_config = cfg

    ly = kdb.Layout()
    ly.read(def_path, opt)
    top = ly.cell(top_name)
    if top is None:
        raise SystemExit(f"def2gds.py: DEF did not give a cell {top_name}")

    # CELL LAYOUTS
    # Empty the LEF views that the DEF reader put in each placed cell (vias stay), then read the
    # real layouts into them.
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index() and not c.name.startswith("VIA_"):
            c.clear()
    for g in [kit["sc_gds"]] + gdss:
        ly.read(g)

    # top cell tree only
    out = kdb.Layout()
    out.dbu = ly.dbu
    out_top = out.create_cell(top_name)
    out_top.copy_tree(ly.cell(top_name))

    # CHECKS
    errors = []
    for c in out.each_cell():
        if c.is_empty():
            errors.append(f"cell {c.name} has no layout")
        if c.cell_index() != out_top.cell_index() and c.parent_cells() == 0:
            errors.append(f"orphan cell {c.name}")

    # top-level pin labels over pin shapes
    labels = {}
    for li in out.layer_indexes():
        info = out.get_info(li)
        if info.datatype != 25:
            continue
        pin_li = out.find_layer(info.layer, 2)
        pin_region = kdb.Region(out_top.shapes(pin_li)) if pin_li is not None else kdb.Region()
        for s in out_top.shapes(li).each(kdb.Shapes.STexts):
            t = s.text
            box = kdb.Box(t.trans.disp, t.trans.disp).enlarged(1, 1)
            if not pin_region.interacting(kdb.Region(box)).is_empty():
                labels.setdefault(t.string, []).append(f"{info.layer}/{info.datatype}")
    for name in def_pins(def_path):
        if name not in labels:
            errors.append(f"top-level pin {name} has no label over its pin shape")
    for e in errors:
        print(f"def2gds.py: ERROR: {e}", file=sys.stderr)
    if errors:
        return 1

    # WRITE
    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    tmp = out_path + ".tmp.gds"
    out.write(tmp)
    os.replace(tmp, out_path)
    used = sorted(c.name for c in out.each_cell() if c.cell_index() != out_top.cell_index()
                  and not c.name.startswith("VIA_"))
    print(f"def2gds.py: wrote {out_path}: top {top_name}, {len(used)} cells, "
          f"{len(labels)} labelled pins")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Stream the routed block to GDS, with KLayout's "
                    "LEF/DEF reader.")
    ap.add_argument("--def", dest="def_path", default="build/block/6_final.def")
    ap.add_argument("--out", default="build/block/6_final.gds")
    ap.add_argument("--lef", action="append", default=[], help="our LEF (site LEF first)")
    ap.add_argument("--gds", action="append", default=[], help="our cell GDS")
    args = ap.parse_args(argv)
    return merge(args.def_path, args.out, args.lef, args.gds)


if __name__ == "__main__":
    sys.exit(main())
