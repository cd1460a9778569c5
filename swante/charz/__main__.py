import argparse
import json
import sys
import time
from pathlib import Path

from .. import cells, spice
from . import domino

FAMILIES = {"domino": domino}


def main(argv=None):
    ap = argparse.ArgumentParser(description="Characterise SWANTE cells with ngspice")
    ap.add_argument("--netlists", default="build/extracted")
    ap.add_argument("--runs", default="build/charz/runs")
    ap.add_argument("--out", default="build/charz")
    ap.add_argument("--workers", type=int, default=0)
    ap.add_argument("cells", nargs="*")
    args = ap.parse_args(argv)
    table = cells.cells()
    names = args.cells or list(table)

    # parts of every corner and cell
    jobs, parts = [], []
    for corner in spice.corners():
        for name in names:
            family = table[name]["family"]
            if family not in FAMILIES:
                raise SystemExit(f"{name}: no characteriser for family {family!r}")
            netlist = Path(args.netlists) / f"{name}.spice"
            if not netlist.is_file():
                raise SystemExit(f"{netlist}: no extracted netlist, run signoff extract first")
            cell_parts = FAMILIES[family].parts(name, table[name], corner, netlist)
            jobs.append((corner, name, cell_parts))
            parts += cell_parts

    start = time.monotonic()
    count = args.workers or spice.workers()
    results = spice.run_parts(parts, Path(args.runs), count)
    print(f"ran {len(parts)} ngspice sessions on {count} workers in "
          f"{time.monotonic() - start:.1f} s")

    for corner, name, cell_parts in jobs:
        values = {p.name: results[(corner.name, p.name)] for p in cell_parts}
        result = FAMILIES[table[name]["family"]].assemble(name, table[name], corner, values)
        out = Path(args.out) / corner.name / f"{name}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(result, indent=1) + "\n")
        print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        sys.exit(f"characterisation failed: {error}")
