import argparse
import subprocess
import sys
from pathlib import Path

from swante import charz
from swante import liberty as swante_liberty
from swante import liberty_reader as liberty
from swante import spice

ROOT = Path(__file__).resolve().parents[1]
OURS, KIT = "swante_dom_and2_1", "sg13g2_and2_1"
CELLS = ("swante_dom_and2_1", "swante_twin_and2_1", "swante_int_and2_1")
LATCHES, KIT_LATCH = ("swante_dice_dlhq_1",), "sg13g2_dlhq_1"
UNITS = {"time_unit": "1ns", "voltage_unit": "1V"}

# the latch's stated points: the middle of the 7x7 grid for delays, and the second point of the
# constraint index for both D's and GATE's slew
LATCH_SLEW_NS, LATCH_LOAD_PF = 0.3294, 0.0648
LATCH_CONSTRAINT_SLEW_NS = charz.CONSTRAINT_SLEWS_NS[1]

# label, related pin of Q, table
LATCH_DELAYS = (
    ("GATE->Q rise", "GATE", "cell_rise"),
    ("GATE->Q fall", "GATE", "cell_fall"),
    ("D->Q rise", "D", "cell_rise"),
    ("D->Q fall", "D", "cell_fall"),
)
# label, timing_type of D against GATE, table
LATCH_CONSTRAINTS = (
    ("setup, D rising", "setup_falling", "rise_constraint"),
    ("setup, D falling", "setup_falling", "fall_constraint"),
    ("hold, D rising", "hold_falling", "rise_constraint"),
    ("hold, D falling", "hold_falling", "fall_constraint"),
)

# our related pin, the kit's related pin, table
ARCS = (
    ("CLK", "A", "cell_rise"),
    ("A", "A", "cell_rise"),
    ("CLK", "A", "cell_fall"),
    ("CLK", "A", "rise_power"),
)
HEADER = (
    "| slew (ns) | load (pF) | CLK->Y rise (ps) | A->Y rise (ps) | kit A->X rise (ps) | CLK ratio "
    "| A ratio | CLK->Y fall (ps) | kit A->X fall (ps) | ratio | CLK energy (fJ) | kit A energy (fJ) | ratio |"
)


def _table(lib, cell, pin, related, kind):
    arc = liberty.cell(lib, cell)
    arc = liberty.power(arc, pin, related) if kind.endswith("_power") else liberty.timing(arc, pin, related)
    return liberty.table(arc, kind, lib)


def kit_point(lib, cell, pin, related, kind, slew, load) -> float:
    """The table value at a grid point, in the library's units. Raises ValueError off the grid."""
    index_1, index_2, values = _table(lib, cell, pin, related, kind)
    if slew not in index_1 or load not in index_2:
        raise ValueError(f"({slew}, {load}) is not a grid point of {cell} {related}->{pin} {kind}")
    return values[index_1.index(slew)][index_2.index(load)]


def _check_units(lib):
    name = lib.args[0] if lib.args else lib.kind
    for key, unit in UNITS.items():
        if lib.attributes.get(key) != unit:
            raise ValueError(f"{name}: {key} is {lib.attributes.get(key)!r}, not {unit}")
    if [[a.strip().lower() for a in call] for call in lib.complex.get("capacitive_load_unit", [])] != [["1", "pf"]]:
        raise ValueError(f"{name}: capacitive_load_unit is not (1, pf)")


def _ratio(ours, kit):
    if kit == 0:
        raise ValueError("a kit value of zero leaves no ratio")
    return f"{ours / kit:.2f}"


def _corner_rows(corner, ours_lib, kit_lib, cell=OURS):
    tables, grid = [], None
    for our_related, kit_related, kind in ARCS:
        ours = _table(ours_lib, cell, "Y", our_related, kind)
        kit = _table(kit_lib, KIT, "X", kit_related, kind)
        for name, table in ((f"{KIT} {kit_related}->X", kit), (f"{cell} {our_related}->Y", ours)):
            grid = grid or table[:2]
            if table[:2] != grid:
                raise ValueError(f"{corner}: {name} {kind} is not on the grid of {KIT} A->X cell_rise")
        tables.append(ours[2])
    if len(grid[0]) != len(grid[1]):
        raise ValueError(f"{corner}: the grid is {len(grid[0])}x{len(grid[1])}, not square")

    rows = []
    for i, (slew, load) in enumerate(zip(*grid)):
        clk_rise, a_rise, clk_fall, clk_energy = (values[i][i] for values in tables)
        kit_rise, kit_fall, kit_energy = (
            kit_point(kit_lib, KIT, "X", "A", kind, slew, load) for kind in ("cell_rise", "cell_fall", "rise_power")
        )
        cells = [
            f"{slew:g}", f"{load:g}",
            f"{clk_rise * 1e3:.1f}", f"{a_rise * 1e3:.1f}", f"{kit_rise * 1e3:.1f}",
            _ratio(clk_rise, kit_rise), _ratio(a_rise, kit_rise),
            f"{clk_fall * 1e3:.1f}", f"{kit_fall * 1e3:.1f}", _ratio(clk_fall, kit_fall),
            f"{clk_energy * 1e3:.2f}", f"{kit_energy * 1e3:.2f}", _ratio(clk_energy, kit_energy),
        ]
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def constraint_point(lib, cell, kind, sense) -> float:
    """D's kind constraint against GATE at the stated point. Raises ValueError off the index."""
    arc = liberty.timing(liberty.cell(lib, cell), "D", "GATE", kind)
    index_1, index_2, values = liberty.table(arc, sense, lib)
    slew = LATCH_CONSTRAINT_SLEW_NS
    if slew not in index_1 or slew not in index_2:
        raise ValueError(f"({slew}, {slew}) is not a point of {cell} D {kind} {sense}")
    return values[index_1.index(slew)][index_2.index(slew)]


def _leakage(lib, cell) -> float:
    name = lib.args[0] if lib.args else lib.kind
    if lib.attributes.get("leakage_power_unit") != "1pW":
        raise ValueError(f"{name}: leakage_power_unit is {lib.attributes.get('leakage_power_unit')!r}, not 1pW")
    text = liberty.cell(lib, cell).attributes.get("cell_leakage_power")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: {cell} cell_leakage_power is {text!r}, not a number") from None


def _latch_rows(latch, ours_lib, kit_lib) -> list:
    pair = ((ours_lib, latch), (kit_lib, KIT_LATCH))
    heading = " | ".join(f"{cell} in {lib.args[0] if lib.args else '?'}" for lib, cell in pair)

    # area, delays and leakage
    figures = [("area (um2)", "g", *(float(liberty.cell(lib, cell).attributes["area"]) for lib, cell in pair))]
    for label, related, kind in LATCH_DELAYS:
        figures.append((f"{label} (ps)", ".1f", *(
            kit_point(lib, cell, "Q", related, kind, LATCH_SLEW_NS, LATCH_LOAD_PF) * 1e3 for lib, cell in pair)))
    figures.append(("leakage, cell_leakage_power (pW)", ".1f", *(_leakage(lib, cell) for lib, cell in pair)))
    lines = [f"| figure | {heading} | ratio |", "|---|---|---|---|"]
    lines += [f"| {label} | {ours:{form}} | {kit:{form}} | {_ratio(ours, kit)} |"
              for label, form, ours, kit in figures]

    # setup and hold
    lines += ["", f"| constraint (ps) | {heading} | difference (ps) |", "|---|---|---|---|"]
    for label, kind, sense in LATCH_CONSTRAINTS:
        ours, kit = (constraint_point(lib, cell, kind, sense) * 1e3 for lib, cell in pair)
        lines.append(f"| {label} | {ours:.1f} | {kit:.1f} | {ours - kit:+.1f} |")
    return lines


def _area(corners, cell) -> float:
    """The cell's area, which must be one in every corner's library."""
    found = {float(liberty.cell(lib, cell).attributes["area"]) for _, lib, _ in corners}
    if len(found) != 1:
        raise ValueError(f"{cell} has a different area in each corner: {sorted(found)}")
    return found.pop()


def report(corners, commit: str, cells=(OURS,), latches=()) -> str:
    """corners: (corner, our library, the kit's library) groups, in print order."""
    if not commit:
        raise ValueError("no commit to name the run")
    for _, ours_lib, kit_lib in corners:
        _check_units(ours_lib)
        _check_units(kit_lib)
    kit_area = float(liberty.cell(corners[0][2], KIT).attributes["area"])
    areas = {cell: _area(corners, cell) for cell in cells}
    for latch in latches:
        _area(corners, latch)
    kits = f"{KIT} and {KIT_LATCH}" if latches else KIT

    lines = [
        "<!-- Generated by swante/kit_comparison.py; do not edit by hand. -->",
        f"# {', '.join((*cells, *latches))} against the kit's {kits}",
        "",
        f"Made by `make kit-comparison` at commit {commit}.",
        "",
        "We compare our domino AND2 cells with the kit's static AND2 at the same points of the",
        "Liberty grid. Each row is one point on the diagonal of the 7x7 grid, an input slew with",
        "an output load. Delays are in ps and energies in fJ. Every ratio is ours over the kit's.",
        "",
        "Our CLK->Y and A->Y rise delays are set against the kit's A->X rise. Our CLK->Y fall is the",
        "precharge and is set against the kit's A->X fall. The energy is the internal rise_power of",
        "a CLK edge on Y for our cell and of an A edge on X for the kit's.",
        "",
        "| cell | area (um2) | ratio to the kit's |",
        "|---|---|---|",
        f"| {KIT} | {kit_area:g} | 1.00 |",
        *[f"| {cell} | {area:g} | {_ratio(area, kit_area)} |" for cell, area in areas.items()],
    ]
    for cell in cells:
        for corner, ours_lib, kit_lib in corners:
            lines += ["", f"## {cell} at {corner}", "", HEADER, "|" + "---|" * HEADER.count(" |")]
            lines += _corner_rows(corner, ours_lib, kit_lib, cell)
    for latch in latches:
        lines += [
            "",
            f"## {latch} against {KIT_LATCH}",
            "",
            f"We set our DICE latch beside the kit's {KIT_LATCH}, which has the same pins and function.",
            f"Delays are read at one point of the 7x7 grid, an input slew of {LATCH_SLEW_NS} ns with a",
            f"load of {LATCH_LOAD_PF} pF. Setup and hold are taken against the falling edge of GATE, for",
            f"D rising and for D falling, at a D slew and a GATE slew of {LATCH_CONSTRAINT_SLEW_NS} ns",
            "(the second point of the constraint index). A negative hold means that D may change before",
            "GATE falls. Leakage is the mean over the leakage states. Each column names the library, and",
            "so the corner, that its figures come from. The difference is ours less the kit's.",
        ]
        for corner, ours_lib, kit_lib in corners:
            lines += ["", f"### {latch} at {corner}", ""]
            lines += _latch_rows(latch, ours_lib, kit_lib)
    lines += [
        "",
        "## Not covered",
        "",
        "A domino gate needs CLK and precharges on every cycle, so the kit's static AND2 is a",
        "reference point, not a like-for-like rival. The tables leave out the load and energy that",
        "CLK adds to the clock tree, leakage, and the input constraints of the domino cell.",
    ]
    if latches:
        lines += [
            "",
            "For the latch they leave out the transitions, the internal energy, the pin capacitances",
            "and the least GATE pulse width.",
        ]
    return "\n".join(lines) + "\n"


def describe() -> str:
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"kit_comparison: git describe failed: {error}")
    if not result.stdout.strip():
        raise SystemExit("kit_comparison: git describe printed nothing")
    return result.stdout.strip()


def main(argv=None):
    ap = argparse.ArgumentParser(description=f"Compare {OURS} with the kit's {KIT}")
    ap.add_argument("--out", default="reports/kit-comparison.md")
    ap.add_argument("--libs", default="lib", help="folder of our swante_CORNER.lib files")
    args = ap.parse_args(argv)
    try:
        paths = [(c.name, Path(args.libs) / f"swante_{c.name}.lib", swante_liberty.kit_library(c.name))
                 for c in spice.corners()]
    except ValueError as error:
        raise SystemExit(f"kit_comparison: {error}")
    missing = [str(ours) for _, ours, _ in paths if not ours.is_file()]
    if missing:
        raise SystemExit(f"kit_comparison: missing {', '.join(missing)}")
    try:
        text = report([(corner, liberty.read(ours), liberty.read(kit)) for corner, ours, kit in paths],
                      describe(), CELLS, LATCHES)
    except ValueError as error:
        raise SystemExit(f"kit_comparison: {error}")

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
