"""Build every SWANTE cell of cells/cells.toml: GDS in build/gds/, LEF in build/lef/ (with the
site's LEF), and the fallback log in build/reports/fallbacks.md. `make update` copies the LEF
and the log to lef/ and reports/, where they are committed.

    python -m swante.layout.build [--out build/gds] [--lef build/lef]
        [--log build/reports/fallbacks.md] [CELL ...]
"""
import argparse
import sys
from pathlib import Path

from pdkmaster.design import library as lbry

from .. import fallback, lef
from . import canvas as C
from . import domino

FAMILIES = {"domino": domino.GENERATORS}


def build(names, out_dir: Path, log: Path):
    table = C.cell_table()
    unknown = [n for n in names if n not in table]
    if unknown:
        raise SystemExit(f"not in cells/cells.toml: {', '.join(unknown)}")
    lib = lbry.Library(name="swante", tech=C.tech)
    for name in names:
        family = table[name]["family"]
        try:
            gen = FAMILIES[family][name]
        except KeyError:
            raise SystemExit(f"{name}: no generator for family {family!r}")
        gen(lib, name)
    _layout, written = C.write_gds(lib, out_dir)
    log.parent.mkdir(parents=True, exist_ok=True)
    fallback.write_log(log, names)
    return written


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default="build/gds")
    ap.add_argument("--lef", default="build/lef")
    ap.add_argument("--log", default="build/reports/fallbacks.md")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    names = a.cells or list(C.cell_table())
    table = C.cell_table()
    for p in build(names, Path(a.out), Path(a.log)):
        print(f"wrote {p}")
    lef_dir = Path(a.lef)
    lef_dir.mkdir(parents=True, exist_ok=True)
    print(f"wrote {lef.write_site(lef_dir / 'swante_site.lef')}")
    for name in names:
        pins = {p: d.upper() for p, d in table[name]["pins"].items()}
        print(f"wrote {lef.write_lef(Path(a.out) / f'{name}.gds', name, lef_dir / f'{name}.lef', pins)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
