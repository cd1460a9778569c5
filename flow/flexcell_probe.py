import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from swante.kit_checks import run_kit_drc  # noqa: E402

ROW_HEIGHT = 3.78  # kit CoreSite
SITE_WIDTH = 0.48


# BUILD

def probe_canvas(stock):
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


def build_inverter(canvas, out_dir: Path):
    from pdkmaster.design import library as lbry
    from pdkmaster.io.klayout import export2db
    from c4m.flexcell import factory as flexfactory
    from c4m.pdk import ihpsg13g2 as kit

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


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Build c4m-flexcell's inverter on its stock canvas and on the kit's "
                    "3.78 um row, and run the kit's KLayout DRC on each.")
    parser.add_argument("--out", type=Path, default=Path("build/flexcell"),
                        help="run folder (default build/flexcell)")
    parser.add_argument("--klayout-python", default=os.environ.get("PYTHON_EXE"),
                        help="Python with klayout.db for run_drc.py (default $PYTHON_EXE)")
    args = parser.parse_args(argv)
    if not args.klayout_python:
        parser.error("no Python with klayout: set PYTHON_EXE or give --klayout-python")
    if not os.environ.get("PDK_ROOT"):
        parser.error("PDK_ROOT is not set")

    from c4m.pdk.ihpsg13g2 import stdcell

    # The stock canvas goes through the same deck, so that a rule of the moved canvas can be
    # told from one that the stock inverter fires as well.
    canvases = {"stock": stdcell.stdcellcanvas,
                "probe": probe_canvas(stdcell.stdcellcanvas)}
    for label, canvas in canvases.items():
        out_dir = args.out / label
        out_dir.mkdir(parents=True, exist_ok=True)
        gds, cell = build_inverter(canvas, out_dir)
        try:
            rules = run_kit_drc(gds, cell, out_dir / "drc", Path(os.environ["PDK_ROOT"]),
                                args.klayout_python)
        except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
            print(f"flexcell_probe: {label} canvas: {error}", file=sys.stderr)
            return 1

        for name in sorted(rules):
            print(f"{label} canvas, rule {name}: {rules[name]} markers")
        print(f"{label} canvas, flexcell inverter: {len(rules)} rules fire")
    return 0


if __name__ == "__main__":
    sys.exit(main())
