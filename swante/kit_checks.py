import ast
import re
import shutil
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

RUN_DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
MAGICRC = Path("ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
NETGEN_SETUP = Path("ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl")
DRC_TIMEOUT = 900  # seconds
LVS_TIMEOUT = 300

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


# DRC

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


# LVS

EXTRACT = """crashbackups stop
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ puts "no cell {cell}"; quit -noprompt }}
load {cell}
select top cell
expand
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice -o {spice}
puts "extracted {cell}"
quit -noprompt
"""
MATCHED = "Circuits match uniquely."
RESULT = re.compile(r"^Final result: (.*)$", re.M)


def cdl_to_spice(cdl: str) -> str:
    """The kit's MOSFETs are subcircuits in ngspice, so M cards become X cards."""
    lines = []
    for line in cdl.splitlines():
        if line.startswith("*.PININFO"):
            continue
        lines.append("X" + line if line[:1].upper() == "M" else line)
    return "\n".join(lines) + "\n"


def lvs_result(path) -> bool:
    """True for a unique match. Raises FileNotFoundError, or ValueError without a verdict."""
    text = Path(path).read_text(errors="replace")
    verdicts = RESULT.findall(text)
    if len(verdicts) != 1:
        raise ValueError(f"{path}: {len(verdicts)} 'Final result' lines, not one")
    return verdicts[0].strip() == MATCHED


def run_kit_lvs(gds: Path, cell: str, cdl: Path, lvs_dir: Path, pdk_root: Path) -> bool:
    """Magic extraction with the kit's magicrc, then netgen with the kit's setup."""
    magicrc, setup = pdk_root / MAGICRC, pdk_root / NETGEN_SETUP
    for path in (magicrc, setup, cdl, gds):
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path} not found")
    shutil.rmtree(lvs_dir, ignore_errors=True)
    lvs_dir.mkdir(parents=True)
    layout, schematic = lvs_dir / "layout.spice", lvs_dir / "schematic.spice"
    script = lvs_dir / "extract.tcl"
    script.write_text(EXTRACT.format(gds=Path(gds).resolve(), cell=cell, spice=layout.name))
    schematic.write_text(cdl_to_spice(Path(cdl).read_text()))

    with open(lvs_dir / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name],
                       cwd=lvs_dir, stdout=log, stderr=subprocess.STDOUT, timeout=LVS_TIMEOUT)
    if f"extracted {cell}" not in (lvs_dir / "extract.log").read_text(errors="replace") \
            or not layout.is_file():
        raise RuntimeError(f"Magic did not extract {cell}, see {lvs_dir / 'extract.log'}")

    with open(lvs_dir / "netgen.log", "w") as log:
        subprocess.run(["netgen", "-batch", "lvs", f"{layout.name} {cell}",
                        f"{schematic.name} {cell}", str(setup), "comp.out"],
                       cwd=lvs_dir, stdout=log, stderr=subprocess.STDOUT, timeout=LVS_TIMEOUT)
    return lvs_result(lvs_dir / "comp.out")
