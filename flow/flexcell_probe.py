import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROW_HEIGHT = 3.78  # kit CoreSite
SITE_WIDTH = 0.48
CONFIG = Path("signoff/flexcell.toml")
REPORT = Path("build/signoff/flexcell/report.json")


# BUILD

def moved_canvas(stock):
    from c4m.flexcell import factory as flexfactory
    from c4m.pdk import ihpsg13g2 as kit

    # Height 5.31 -> 3.78 and grid 0.80 -> 0.48. The well edge moves from 2.66 to 1.89, half
    # the height as in the stock canvas, because at 2.66 no pMOS fits under the VDD rail.
    return flexfactory.StdCellCanvas(
        tech=kit.tech,
        nmos=stock.nmos, nmos_min_w=stock._nmos_min_w,
        pmos=stock.pmos, pmos_min_w=stock._pmos_min_w,
        cell_height=ROW_HEIGHT, cell_horplacement_grid=SITE_WIDTH,
        m1_vssrail_width=stock._m1_vssrail_width, m1_vddrail_width=stock._m1_vddrail_width,
        well_edge_height=ROW_HEIGHT / 2,
    )


def build_inverter(canvas, label, out_dir: Path) -> Path:
    from pdkmaster.design import library as lbry
    from pdkmaster.io.klayout import export2db
    from c4m.flexcell import factory as flexfactory
    from c4m.pdk import ihpsg13g2 as kit

    # Both factories call the cell inv_x1, and one sign-off configuration holds both.
    lib = lbry.RoutingGaugeLibrary(name=f"FlexcellProbe_{label}", tech=kit.tech,
                                   routinggauge=canvas.routinggauge)
    factory = flexfactory.StdCellFactory(lib=lib, cktfab=kit.cktfab, layoutfab=kit.layoutfab,
                                         canvas=canvas, name_prefix="flexcell_",
                                         name_suffix=f"_{label}")
    cell = factory.inv(drive=1)

    layout = export2db(lib, gds_layers=kit.gds_layers, textgds_layers=kit.textgds_layers,
                       add_pin_label=True, merge=True)
    gds = out_dir / f"{cell.name}.gds"
    layout.write(str(gds))
    return gds


def build(out_dir: Path) -> int:
    from c4m.pdk.ihpsg13g2 import stdcell

    # The stock canvas goes through the same deck, so that a rule of the moved canvas can be
    # told from one that the stock inverter fires as well.
    canvases = {"stock": stdcell.stdcellcanvas,
                "moved": moved_canvas(stdcell.stdcellcanvas)}
    out_dir.mkdir(parents=True, exist_ok=True)
    for label, canvas in canvases.items():
        gds = build_inverter(canvas, label, out_dir)
        print(f"{label} canvas: {gds}")
    return 0


# REPORT

# Sign-off's drc gives a clean cell one item named CELL, and a cell that fires one item CELL/RULE
# for each rule. A cell it could not check has an item CELL with status error.
MARKERS = re.compile(r"\w+: (\d+) of '")


def config_cells(path: Path) -> list:
    try:
        with open(path, "rb") as file:
            library = tomllib.load(file).get("library")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not cells:
        raise ValueError(f"{path}: no library cells")
    return cells


def drc_items(path: Path) -> list:
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: not JSON ({error})") from None

    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise ValueError(f"{path}: no checks")
    if not isinstance(checks.get("drc"), dict):
        raise ValueError(f"{path}: no drc check")
    items = checks["drc"].get("items")
    if not isinstance(items, list) or not items:
        raise ValueError(f"{path}: the drc check has no items")
    for index, item in enumerate(items, start=1):
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str)
                                                 for key in ("name", "status", "text")):
            raise ValueError(f"{path}: drc item {index} has no name, status and text")
    return items


def fired_rules(path: Path, cells) -> dict:
    """Markers of each rule on each cell. Raises ValueError for anything but a pass or a rule."""
    passed, broken, fired, errors = set(), set(), {cell: {} for cell in cells}, []
    for item in drc_items(path):
        cell, _, rule = item["name"].partition("/")
        if item["status"] == "error":
            broken.add(cell)
            errors.append(f"{item['name']}: could not be checked ({item['text']})")
        elif cell not in fired:
            errors.append(f"{item['name']}: not a cell of the probe")
        elif item["status"] == "pass" and not rule:
            passed.add(cell)
        elif item["status"] == "fail" and rule and (markers := MARKERS.match(item["text"])):
            fired[cell][rule] = int(markers.group(1))
        else:
            errors.append(f"{item['name']}: unread {item['status']} item ({item['text']})")

    for cell in cells:
        if cell in passed and fired[cell]:
            errors.append(f"{cell}: passes and fires {', '.join(sorted(fired[cell]))}")
        elif cell not in passed | broken and not fired[cell]:
            errors.append(f"{cell}: neither passed nor fired a rule")
    if errors:
        raise ValueError(f"{path}: " + "; ".join(errors))
    return fired


def read_report(path: Path, config: Path) -> int:
    try:
        fired = fired_rules(path, config_cells(config))
    except ValueError as error:
        print(f"flexcell_probe: {error}", file=sys.stderr)
        return 1

    for cell, rules in fired.items():
        for rule in sorted(rules):
            print(f"{cell}/{rule}: {rules[rule]} markers")
        print(f"{cell}: {len(rules)} rules fire")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Build c4m-flexcell's inverter on its stock canvas and on the kit's "
                    "3.78 um row, or read the rules that sign-off's drc found on them.")
    parser.add_argument("--out", type=Path, default=Path("build/flexcell"),
                        help="GDS folder (default build/flexcell)")
    parser.add_argument("--report", type=Path, nargs="?", const=REPORT,
                        help=f"read sign-off's drc report instead of building (default {REPORT})")
    parser.add_argument("--config", type=Path, default=CONFIG,
                        help=f"sign-off configuration that lists the cells (default {CONFIG})")
    args = parser.parse_args(argv)

    if args.report:
        return read_report(args.report, args.config)
    return build(args.out)


if __name__ == "__main__":
    sys.exit(main())
