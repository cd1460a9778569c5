import argparse
import json
import sys
import time
from pathlib import Path

from .. import cells, spice
from . import domino, latch

FAMILIES = {"domino": domino, "dice": latch}


def runs(part: spice.Part) -> int:
    return sum(line.startswith("tran ") or line == "op" for line in part.control)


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
            jobs.append((corner, name, netlist, cell_parts))
            parts += cell_parts

    start = time.monotonic()
    count = args.workers or spice.workers()
    tally = {"sessions": 0, "runs": 0}

    def run(batch):
        tally["sessions"] += len(batch)
        tally["runs"] += sum(runs(p) for p in batch)
        return spice.run_parts(batch, Path(args.runs), count)

    results = run(parts)
    print(f"ran {tally['sessions']} ngspice sessions ({tally['runs']} runs) on {count} workers "
          f"in {time.monotonic() - start:.1f} s")

    # searches round by round, every cell of a family together
    found = {}
    for family, module in FAMILIES.items():
        searching = [(corner, name, table[name], netlist) for corner, name, netlist, _ in jobs
                     if table[name]["family"] == family]
        if searching and hasattr(module, "search"):
            before = dict(tally)
            found.update(module.search(searching, run, count))
            print(f"{family} searches: {tally['sessions'] - before['sessions']} ngspice sessions "
                  f"({tally['runs'] - before['runs']} runs)")
    print(f"ran {tally['sessions']} ngspice sessions ({tally['runs']} runs) on {count} workers "
          f"in {time.monotonic() - start:.1f} s in all")

    for corner, name, _, cell_parts in jobs:
        values = {p.name: results[(corner.name, p.name)] for p in cell_parts}
        values.update({part: found[(key, part)] for key, part in found
                       if key == corner.name and part.startswith(f"{name}.")})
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
