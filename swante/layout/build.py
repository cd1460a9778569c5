import argparse
import sys
from pathlib import Path

from pdkmaster.design import library as lbry

from .. import cells, fallback, lef
from . import canvas as C
from . import dice, domino
from . import placer as P

FAMILIES = {"domino": domino.GENERATORS, "dice": dice.GENERATORS}
REFUSED = 3  # exit status for a description that the placer cannot draw


def build(names, out_dir: Path, log: Path, table_path: Path = cells.TABLE, plans=None):
    """GDS of the named cells; each cell's wired plan goes into `plans` when given."""
    table = cells.cells(table_path)
    unknown = [n for n in names if n not in table]
    if unknown:
        raise SystemExit(f"not in {table_path}: {', '.join(unknown)}")
    lib = lbry.Library(name="swante", tech=C.tech)
    for name in names:
        # a cell whose table entry holds its plan is drawn straight from it
        if "plan" in table[name]:
            _cell, planned = P.draw(lib, name, table[name], P.Plan.from_table(table[name]["plan"]))
        else:
            family = table[name]["family"]
            try:
                generator = FAMILIES[family][name]
            except KeyError:
                raise SystemExit(f"{name}: no generator for family {family!r}")
            _cell, planned = generator(lib, name, table)
        if plans is not None:
            plans[name] = planned
    _layout, written = C.write_gds(lib, out_dir)
    log.parent.mkdir(parents=True, exist_ok=True)
    fallback.write_log(log, names)
    return written


def main(argv=None):
    ap = argparse.ArgumentParser(description="Build the SWANTE cells")
    ap.add_argument("--out", default="build/gds")
    ap.add_argument("--lef", default="build/lef")
    ap.add_argument("--log", default="build/reports/fallbacks.md")
    ap.add_argument("--table", type=Path, default=cells.TABLE,
                    help="cell table (default cells/cells.toml)")
    ap.add_argument("cells", nargs="*")
    args = ap.parse_args(argv)
    try:
        table = cells.cells(args.table)
    except ValueError as error:
        raise SystemExit(f"build: {error}")
    names = args.cells or list(table)
    plans = {}
    try:
        written = build(names, Path(args.out), Path(args.log), args.table, plans)
    except P.LayoutError as error:
        print(f"build: refused: {error}", file=sys.stderr)
        return REFUSED
    for path in written:
        print(f"wrote {path}")
    for name, planned in plans.items():
        free = P.free_pin_tracks(planned)
        print(f"{name}: wiring model {planned.model}; trunks {', '.join(planned.trunk_x)}; "
              f"{planned.model.stubs} stubs; free pin tracks {free['lower']} lower, "
              f"{free['upper']} upper")

    lef_dir = Path(args.lef)
    lef_dir.mkdir(parents=True, exist_ok=True)
    print(f"wrote {lef.write_site(lef_dir / 'swante_site.lef')}")
    for name in names:
        pins = {pin: direction.upper() for pin, direction in table[name]["pins"].items()}
        gds = Path(args.out) / f"{name}.gds"
        print(f"wrote {lef.write_lef(gds, name, lef_dir / f'{name}.lef', pins)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
