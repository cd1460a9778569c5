import collections
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from swante import cells

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "pdn_cases.tcl"
LEF_DIR = ROOT / "lef"
BLOCK_LOG = ROOT / "build" / "block" / "block.log"
ROW_CELLS = tuple(name for name, cell in cells.cells().items() if cell.get("row", True))
ORIENTS = ("R0", "MX", "MY", "R180")
PHASES = ("0.04", "0.28")
CASE_NAMES = ("gaps", "sweep", "x2", "order", "order_swapped", "only_via", "only_via_clean",
              "missing_lef", "garbled_lef", "unknown_master", "unplaced", "no_lefs",
              "shared_patch", "hook")

# pad of the platform's 2.2 um TopMetal1 stripe on Metal2, in nm: 1.84 um along the rail and
# 0.29 um across it, so Metal2's spacing is 0.21 um (under 0.39 um wide, under 1 um of run)
PAD_HALF = 920
SPACING = 210
SITE = 480


def run_case(name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, CASE=name, RUN_DIR=str(folder), SWANTE_LEF_DIR=str(LEF_DIR),
               SWANTE_CELLS=" ".join(ROW_CELLS))
    run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(CASES)],
                         cwd=folder, env=env, capture_output=True, text=True)
    lines = [line[len("case: "):] for line in run.stdout.splitlines() if line.startswith("case: ")]
    return run.returncode, lines, run.stdout + run.stderr


def run_cases(base, names):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    workers = max(1, min(len(names), os.cpu_count() or 1))
    with ThreadPoolExecutor(workers) as pool:
        return dict(zip(names, pool.map(lambda name: run_case(name, base / name), names)))


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return run_cases(tmp_path_factory.mktemp("pdn"), CASE_NAMES)


@pytest.fixture(scope="module")
def sweep_only(tmp_path_factory):
    return run_cases(tmp_path_factory.mktemp("pdn"), ("sweep",))


def lines_of(cases, name):
    status, lines, text = cases[name]
    assert status == 0, f"case {name} ended with {status}:\n{text[-3000:]}"
    assert lines, f"case {name} printed no result:\n{text[-3000:]}"
    return lines


def result(cases, name):
    found = [line for line in lines_of(cases, name)
             if line.startswith((name + " ok", name + " error"))]
    assert len(found) == 1, found
    return found[0].split(" ", 2)[1:]


# GAP RULE
def test_gap_rule(cases):
    got = dict(line.rsplit(" ", 1) for line in lines_of(cases, "gaps"))
    assert got == {
        "gap 200": "spacing", "gap_swapped 200": "spacing",
        "gap 210": "clean", "gap_swapped 210": "clean",
        "gap 220": "clean", "gap_swapped 220": "clean",
        "overlap": "short", "touch": "short",
        "above": "spacing", "corner": "clean",
        "wide 220": "spacing", "wide 240": "clean", "wide_short_run 220": "clean",
        "cut": "spacing",
    }


def test_worst_shape_in_either_order(cases):
    worst = [line.split()[1:] for line in lines_of(cases, "x2") if line.startswith("worst ")]
    assert worst == [["spacing_first", "short"], ["short_first", "short"]]


def test_worst_instance_in_either_order(cases):
    for name in ("order", "order_swapped"):
        assert result(cases, name) == ["ok", "1"]
        text = cases[name][2]
        assert "short on Metal2 with narrow (swante_dom_and2_1)" in text


# SWEEP
def sweep_table(cases):
    """(cell, orient, phase, offset) -> kind, with each stripe's phase"""
    table = {}
    phases = []
    for line in lines_of(cases, "sweep"):
        words = line.split()
        if words[0] == "stripe":
            phases.append(words[3])
        elif words[0] == "sweep":
            cell, orient, phase, offset, kind = words[1:6]
            table[cell, orient, phase, int(offset)] = kind
    return table, phases


def counts(table):
    out = collections.Counter()
    for (cell, orient, phase, _), kind in table.items():
        out[cell, orient, phase, kind] += 1
    return out


def lef_size_and_metal2(cell):
    text = (LEF_DIR / f"{cell}.lef").read_text()
    width = round(float(re.search(r"SIZE\s+([\d.]+)\s+BY", text).group(1)) * 1000)
    metal2 = re.search(r"LAYER Metal2 ;\s*((?:RECT[^;]*;\s*)+)", text)
    rects = re.findall(r"RECT\s+([\d.]+)\s+[\d.]+\s+([\d.]+)", metal2.group(1))
    return width, [(round(float(a) * 1000), round(float(b) * 1000)) for a, b in rects]


def hand_kind(cell, orient, phase, offset):
    """One trunk against the Metal2 pad, from the LEF's numbers alone"""
    width, trunks = lef_size_and_metal2(cell)
    assert len(trunks) == 1, f"{cell} has {len(trunks)} Metal2 shapes"
    left, right = trunks[0]
    if orient in ("MY", "R180"):
        left, right = width - right, width - left
    centre = round(float(phase) * 1000)
    origin = offset * SITE
    gap = max(centre - PAD_HALF - (origin + right), origin + left - (centre + PAD_HALF))
    if gap <= 0:
        return "short"
    return "spacing" if gap < SPACING else "clean"


def test_sweep_phases(cases):
    _, phases = sweep_table(cases)
    assert phases == list(PHASES)


def test_sweep_covers_every_cell_orientation_and_phase(cases):
    table, _ = sweep_table(cases)
    seen = {(cell, orient, phase) for cell, orient, phase, _ in table}
    assert seen == {(c, o, p) for c in ROW_CELLS for o in ORIENTS for p in PHASES}
    for cell in ROW_CELLS:
        for phase in PHASES:
            assert any(kind == "short" for (c, _, p, _), kind in table.items()
                       if c == cell and p == phase)


def test_sweep_mirror_about_the_rail(cases):
    # The pad is symmetric about the rail and so is the cell's frame, so MX repeats R0 and
    # R180 repeats MY.
    table, _ = sweep_table(cases)
    for (cell, orient, phase, offset), kind in table.items():
        twin = {"R0": "MX", "MX": "R0", "MY": "R180", "R180": "MY"}[orient]
        assert table.get((cell, twin, phase, offset)) == kind


@pytest.mark.parametrize("cell", ["swante_dom_and2_1", "swante_twin_and2_1"])
def test_sweep_against_hand_calculation(cases, cell):
    table, _ = sweep_table(cases)
    for orient in ORIENTS:
        for phase in PHASES:
            for offset in range(-20, 12):
                hand = hand_kind(cell, orient, phase, offset)
                swept = table.get((cell, orient, phase, offset))
                if swept is None:
                    assert hand == "clean", (cell, orient, phase, offset)
                else:
                    assert swept == hand, (cell, orient, phase, offset)


def test_sweep_hand_points():
    # dom R0 with the stripe 0.04 um past its site edge: its trunk spans 0.55 to 0.76 um and
    # the pad -0.88 to 0.96 um, so one site right the gap is 0.48 + 0.55 - 0.96 = 0.07 um,
    # and four sites left it is 1.92 - 0.76 - 0.88 = 0.28 um
    assert lef_size_and_metal2("swante_dom_and2_1") == (2400, [(550, 760)])
    assert hand_kind("swante_dom_and2_1", "R0", "0.04", 1) == "spacing"
    assert hand_kind("swante_dom_and2_1", "R0", "0.04", 0) == "short"
    assert hand_kind("swante_dom_and2_1", "R0", "0.04", -3) == "short"
    assert hand_kind("swante_dom_and2_1", "R0", "0.04", -4) == "clean"
    assert hand_kind("swante_dom_and2_1", "R0", "0.04", 2) == "clean"


def test_sweep_counts_of_int(cases):
    table, _ = sweep_table(cases)
    got = counts(table)
    assert got["swante_int_and2_1", "R0", "0.28", "spacing"] == 1
    assert got["swante_int_and2_1", "R0", "0.04", "spacing"] == 0
    assert got["swante_int_and2_1", "R0", "0.04", "short"] == 9


# STEP
def test_stripe_right_of_int_removes_the_stack(cases):
    lines = lines_of(cases, "x2")
    assert "x2 origin 47.52 kind short Metal2" in lines
    assert result(cases, "x2") == ["ok", "1"]
    assert "x2 vias left 0" in lines


def test_removed_stack_takes_its_patch(cases):
    # the platform's stack carries a Metal5 DRCFILL patch, which left alone is an unconnected
    # VDD shape that OpenROAD's connectivity check rejects
    lines = lines_of(cases, "x2")
    assert "x2 patches before 1" in lines
    assert "x2 patches left 0" in lines
    assert "with 1 patches" in cases["x2"][2]


def test_patch_held_by_a_kept_stack_stays(cases):
    lines = lines_of(cases, "shared_patch")
    assert "shared_patch before 1 2" in lines
    assert result(cases, "shared_patch") == ["ok", "1"]
    vias = next(line.split() for line in lines if line.startswith("shared_patch vias left "))
    assert vias[3] == "0" and int(vias[5]) > 0, vias
    assert "shared_patch left 1 1" in lines


def test_orfs_hook_sources_the_design_hook_first(cases):
    status, message = result(cases, "hook")
    assert (status, message) == ("ok", "")
    text = cases["hook"][2]
    own = text.index("orfs_user_hook: ")
    step = text.index("pdn_clear: 1 swante instances")
    assert own < step
    assert "swante: 1 swante instances lifted dont_touch" in text
    assert "hook dont_touch 0" in lines_of(cases, "hook")


def test_rail_keeps_no_via_fails(cases):
    status, message = result(cases, "only_via")
    assert status == "error"
    assert "1 rails keep no via to the grid" in message


def test_rail_keeps_its_via_when_clean(cases):
    assert result(cases, "only_via_clean") == ["ok", "0"]


@pytest.mark.parametrize("name, words", [
    ("missing_lef", "missing LEF"),
    ("garbled_lef", "is in none of the swante LEFs given"),
    ("unknown_master", "is in none of the swante LEFs given"),
    ("unplaced", "is not placed"),
    ("no_lefs", "set SWANTE_LEFS or ADDITIONAL_LEFS"),
])
def test_step_fails(cases, name, words):
    status, message = result(cases, name)
    assert status == "error"
    assert words in message


# ROUTED BLOCK
@pytest.mark.block
def test_block_removes_what_the_sweep_predicts(sweep_only):
    # Each sweep cell's placement looked up in the clash test's table; the step must remove
    # exactly the stacks of the short and spacing ones.
    assert BLOCK_LOG.is_file(), f"{BLOCK_LOG} is missing: run make block"
    text = BLOCK_LOG.read_text()
    table, _ = sweep_table(sweep_only)
    placed = re.findall(r"^block\.tcl: sweep (\S+) at \(\S+, \S+\) (\S+) under the VDD stripe"
                        r" at \S+, phase (\S+), offset (-?\d+) sites: (\S+)$", text, re.M)
    # one of each kind that the table holds for a cell and orientation, clean always
    kinds = {(cell, orient, kind) for (cell, orient, _phase, _offset), kind in table.items()}
    wanted = sum(1 + sum((cell, orient, kind) in kinds for kind in ("short", "spacing"))
                 for cell in ROW_CELLS for orient in ("R0", "MY"))
    assert len(placed) == wanted, placed
    expected = set()
    for name, orient, phase, offset, kind in placed:
        cell = re.match(r"sweep_(swante_\w+?)_(R0|MY)_", name).group(1)
        looked_up = table.get((cell, orient, phase, int(offset)), "clean")
        assert looked_up == kind, name
        if kind != "clean":
            expected.add(name)
    removed = set(re.findall(r"^pdn_clear: removed VDD stack at .* with (\S+) \(", text, re.M))
    assert removed == expected
    summary = re.search(r"^pdn_clear: \d+ swante instances, \d+ stacks, removed (\d+) ", text, re.M)
    assert summary and int(summary.group(1)) == len(expected)
