import argparse
import ast
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

RUN_DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
ROW_HEIGHT = 3.78  # kit CoreSite
SITE_WIDTH = 0.48
DRC_TIMEOUT = 900  # seconds

# KLayout quotes a category name that holds a dot ('Gat.d'), and joins nested names with dots.
CATEGORY_PART = r"'(?:[^'\\]|\\.)*'|[^.'\s]+"
CATEGORY_PATH = re.compile(rf"(?:{CATEGORY_PART})(?:\.(?:{CATEGORY_PART}))*")
PASSED = "KLayout DRC Check Passed"
VIOLATED = re.compile(r"Violated rules are : (\{.*\})")


# REPORT

def declared_categories(parent, prefix=""):
    for category in parent.findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise ValueError("category without a name")
        yield prefix + name
        nested = category.find("categories")
        if nested is not None:
            yield from declared_categories(nested, prefix + name + ".")


def category_name(text: str) -> str:
    if not CATEGORY_PATH.fullmatch(text):
        raise ValueError(f"unreadable category {text!r}")
    parts = re.findall(CATEGORY_PART, text)
    return ".".join(re.sub(r"\\(.)", r"\1", part[1:-1]) if part.startswith("'") else part
                    for part in parts)


def fired_rules(path) -> dict:
    """Raises FileNotFoundError for a missing report, ValueError for one not read whole."""
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise ValueError(f"{path}: not a KLayout report ({error})") from None
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ValueError(f"{path}: no report-database with categories and items")

    declared = set(declared_categories(categories))
    counts = {}
    for index, item in enumerate(items, start=1):
        text = (item.findtext("category") or "").strip()
        if item.tag != "item" or not text:
            raise ValueError(f"{path}: item {index} has no category")
        name = category_name(text)
        if name not in declared:
            raise ValueError(f"{path}: item {index} names undeclared category {name!r}")
        counts[name] = counts.get(name, 0) + 1
    return counts


# BUILD

def build_inverter(out_dir: Path):
    from pdkmaster.design import library as lbry
    from pdkmaster.io.klayout import export2db
    from c4m.flexcell import factory as flexfactory
    from c4m.pdk import ihpsg13g2 as kit
    from c4m.pdk.ihpsg13g2 import stdcell

    stock = stdcell.stdcellcanvas

    # Height 5.31 -> 3.78 and grid 0.80 -> 0.48. The well edge moves from 2.66 to 1.89, half
    # the height as in the stock canvas, because at 2.66 no pMOS fits under the VDD rail.
    canvas = flexfactory.StdCellCanvas(
        tech=kit.tech,
        nmos=stock.nmos, nmos_min_w=stock._nmos_min_w,
        pmos=stock.pmos, pmos_min_w=stock._pmos_min_w,
        cell_height=ROW_HEIGHT, cell_horplacement_grid=SITE_WIDTH,
        m1_vssrail_width=stock._m1_vssrail_width, m1_vddrail_width=stock._m1_vddrail_width,
        well_edge_height=ROW_HEIGHT / 2,
    )

    lib = lbry.RoutingGaugeLibrary(name="FlexcellProbe", tech=kit.tech,
                                   routinggauge=canvas.routinggauge)
    factory = flexfactory.StdCellFactory(lib=lib, cktfab=kit.cktfab, layoutfab=kit.layoutfab,
                                         canvas=canvas)
    cell = factory.inv(drive=1)

    layout = export2db(lib, gds_layers=kit.gds_layers, textgds_layers=kit.textgds_layers,
                       add_pin_label=True, merge=True)
    gds = out_dir / f"{cell.name}.gds"
    layout.write(str(gds))
    return gds, cell.name


# KIT DRC

def run_kit_drc(gds: Path, cell: str, drc_dir: Path, pdk_root: Path, python: str) -> dict:
    script = pdk_root / RUN_DRC
    if not script.is_file():
        raise FileNotFoundError(f"kit DRC script {script} not found")
    shutil.rmtree(drc_dir, ignore_errors=True)
    drc_dir.mkdir(parents=True)

    # --density_thr also sets the thread count of every deck, not only of the density run.
    command = [python, str(script), f"--path={gds.resolve()}", f"--topcell={cell}",
               f"--run_dir={drc_dir.resolve()}", "--mp=1", "--density_thr=1", "--no_density"]
    log_path = drc_dir / "run_drc.out"
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                timeout=DRC_TIMEOUT)
    log_text = log_path.read_text(errors="replace")

    # run_drc.py exits 1 for violations and for its own failures alike, so the exit code is
    # read together with its verdict line.
    verdict = VIOLATED.search(log_text)
    if result.returncode == 0 and PASSED in log_text:
        expected = set()
    elif result.returncode == 1 and verdict:
        expected = set(ast.literal_eval(verdict.group(1)))
    else:
        raise RuntimeError(f"run_drc.py exited {result.returncode} without a verdict, "
                           f"see {log_path}")

    reports = sorted(drc_dir.glob("*.lyrdb"))
    if len(reports) != 1:
        raise RuntimeError(f"expected one .lyrdb in {drc_dir}, found {len(reports)}")
    rules = fired_rules(reports[0])
    if set(rules) != expected:
        raise RuntimeError(f"{reports[0]} fires {sorted(rules)} but run_drc.py reported "
                           f"{sorted(expected)}")
    return rules


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Build c4m-flexcell's inverter on the kit's 3.78 um row and run the "
                    "kit's KLayout DRC on it.")
    parser.add_argument("--out", type=Path, default=Path("build/flexcell"),
                        help="run folder (default build/flexcell)")
    parser.add_argument("--klayout-python", default=os.environ.get("PYTHON_EXE"),
                        help="Python with klayout.db for run_drc.py (default $PYTHON_EXE)")
    args = parser.parse_args(argv)
    if not args.klayout_python:
        parser.error("no Python with klayout: set PYTHON_EXE or give --klayout-python")
    if not os.environ.get("PDK_ROOT"):
        parser.error("PDK_ROOT is not set")

    args.out.mkdir(parents=True, exist_ok=True)
    gds, cell = build_inverter(args.out)
    try:
        rules = run_kit_drc(gds, cell, args.out / "drc", Path(os.environ["PDK_ROOT"]),
                            args.klayout_python)
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"flexcell_probe: {error}", file=sys.stderr)
        return 1

    for name in sorted(rules):
        print(f"rule {name}: {rules[name]} markers")
    print(f"flexcell inverter: {len(rules)} rules fire")
    return 0


if __name__ == "__main__":
    sys.exit(main())
