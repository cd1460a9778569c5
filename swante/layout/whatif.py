import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from .. import cells
from .build import REFUSED

PENDING = cells.ROOT / "signoff" / "pending"


def cell_name(table: Path) -> str:
    """The one cell of a what-if table, named after the table's file."""
    with open(table, "rb") as f:
        names = list(tomllib.load(f).get("cells", {}))
    if len(names) != 1:
        raise ValueError(f"{table}: a what-if table holds one cell, found {len(names)}")
    expected = "swante_" + table.stem
    if not table.stem.startswith("whatif_") or names[0] != expected:
        raise ValueError(f"{table}: cell {names[0]}, must be {expected} in a file whatif_*.toml")
    return names[0]


def planned_cells(pending: Path) -> set:
    """Names of the plan:cell rows of a pending list."""
    names = set()
    for line in pending.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("plan:cell:"):
            names.add(words[0].removeprefix("plan:cell:"))
    return names


def clashes(names, library: set, planned: set) -> list:
    """What-if names taken by a library cell or by a cell of the plan."""
    found = []
    for name in names:
        if name in library:
            found.append(f"{name} is a library cell")
        if name in planned:
            found.append(f"{name} is a plan:cell row of the pending list")
    return found


def run_build(table: Path, name: str, out: Path, seed: str) -> subprocess.CompletedProcess:
    """python -m swante.layout.build of one cell under a given hash seed, GDS and LEF in out."""
    env = dict(os.environ, PYTHONHASHSEED=seed)
    return subprocess.run([sys.executable, "-m", "swante.layout.build", "--table", str(table),
                           "--out", str(out), "--lef", str(out),
                           "--log", str(out / f"{name}.fallbacks.md"), name],
                          cwd=cells.ROOT, env=env, capture_output=True, text=True)


def build(table: Path, name: str, out: Path) -> bool:
    """Build one table in a process of its own; False when the placer refuses it."""
    for suffix in (".gds", ".lef", ".refused"):
        (out / f"{name}{suffix}").unlink(missing_ok=True)

    # seed 0, as for the library cells, so that the hash-seed test compares against it
    run = run_build(table, name, out, "0")
    sys.stdout.write(run.stdout)
    if run.returncode == REFUSED:
        refused = out / f"{name}.refused"
        refused.write_text(run.stderr)
        print(f"{name}: refused, {refused}: {run.stderr.strip()}")
        return False
    if run.returncode != 0:
        sys.stderr.write(run.stderr)
        raise SystemExit(f"whatif: the build of {table} exited {run.returncode}")
    return True


def main(argv=None):
    ap = argparse.ArgumentParser(description="Build each what-if table on its own")
    ap.add_argument("--out", type=Path, default=Path("build/whatif"))
    ap.add_argument("--pending", type=Path, default=PENDING)
    ap.add_argument("tables", nargs="+", type=Path)
    args = ap.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        names = [cell_name(table) for table in args.tables]
        taken = clashes(names, set(cells.cells()), planned_cells(args.pending))
    except (OSError, ValueError) as error:
        raise SystemExit(f"whatif: {error}")
    if taken:
        raise SystemExit("whatif: " + "; ".join(taken))

    # a refusal is left for sign-off to fail, so the other tables are still built
    refused = [name for name, table in zip(names, args.tables) if not build(table, name, args.out)]
    print(f"whatif: {len(names) - len(refused)} built, {len(refused)} refused"
          + (f" ({', '.join(refused)})" if refused else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
