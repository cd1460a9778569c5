import importlib.util
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FLOW = ROOT / "flow" / "orfs"

SPEC = importlib.util.spec_from_file_location("masters", FLOW / "masters.py")
masters = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(masters)


# MASTERS AFTER THE FLOW
FINAL = (CASES / "orfs_final.v").read_text()
DOM = " swante_dom_and2_1 \\dom_stage[0].cell "
TWIN = " swante_twin_and2_1 \\twin_stage[0].cell "


def final_variant(tmp_path, old, new):
    assert FINAL.count(old) == 1
    path = tmp_path / "final.v"
    path.write_text(FINAL.replace(old, new))
    return path


def dom_left_out():
    start = FINAL.index(DOM)
    return FINAL[start:FINAL.index(";", start) + 2]


def run_masters(final):
    return masters.main([str(CASES / "orfs_synth.v"), str(final)])


def test_masters_kept(capsys):
    assert run_masters(CASES / "orfs_final.v") == 0
    assert "2 swante instances keep their synthesised masters" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, words", [
    (TWIN, TWIN.replace("twin_and2", "dom_and2", 1),
     "twin_stage[0].cell was swante_twin_and2_1 and is swante_dom_and2_1"),
    (DOM, DOM.replace("dom_and2", "int_and2", 1),
     "dom_stage[0].cell was swante_dom_and2_1 and is swante_int_and2_1"),
    (None, "", "dom_stage[0].cell (swante_dom_and2_1) is missing from the final netlist"),
])
def test_masters_changed_fail(tmp_path, capsys, old, new, words):
    assert run_masters(final_variant(tmp_path, old or dom_left_out(), new)) == 1
    assert words in capsys.readouterr().err


@pytest.mark.parametrize("synthesised, final, words", [
    ("orfs_none.v", "orfs_final.v", "cannot read"),
    ("orfs_synth.v", "orfs_none.v", "cannot read"),
    ("orfs_garbled.v", "orfs_final.v", "holds no Verilog module"),
    ("orfs_user_hook.tcl", "orfs_final.v", "holds no Verilog module"),
])
def test_masters_bad_input(capsys, synthesised, final, words):
    assert masters.main([str(CASES / synthesised), str(CASES / final)]) == 1
    assert words in capsys.readouterr().err


def test_masters_instance_added_in_the_flow_passes(tmp_path, capsys):
    # a clone or a buffer the flow added is no change of master
    synthesised = final_variant(tmp_path, dom_left_out(), "")
    assert masters.main([str(synthesised), str(CASES / "orfs_final.v")]) == 0
    assert "1 swante instances keep their synthesised masters (2 in the final" in \
        capsys.readouterr().out


def test_masters_no_swante_instance_fails(tmp_path, capsys):
    netlist = tmp_path / "plain.v"
    netlist.write_text("module top (a, y);\n sg13g2_inv_1 u (.A(a), .Y(y));\nendmodule\n")
    assert masters.main([str(netlist), str(CASES / "orfs_final.v")]) == 1
    assert "holds no swante instance" in capsys.readouterr().err


# HOOKS THROUGH ORFS'S MAKEFILE
def orfs_print(config, tmp_path, *names):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or shutil.which("make") is None:
        pytest.fail("FLOW_HOME is not set or make is missing")
    env = dict(os.environ)
    env.pop("MAKEFLAGS", None)
    env.pop("MAKELEVEL", None)
    run = subprocess.run(["make", "--no-print-directory", "-C", flow_home,
                          f"DESIGN_CONFIG={CASES / config}", f"WORK_HOME={tmp_path}",
                          *[f"print-{name}" for name in names]],
                         env=env, capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


@pytest.mark.orfs
def test_hook_set_before_the_include_is_kept(tmp_path):
    status, text = orfs_print("orfs_hook_before.mk", tmp_path, "PRE_DETAIL_ROUTE_TCL",
                              "SWANTE_USER_PRE_DETAIL_ROUTE_TCL")
    assert status == 0, text
    assert f"PRE_DETAIL_ROUTE_TCL: {FLOW}/PRE_DETAIL_ROUTE.tcl" in text
    assert f"SWANTE_USER_PRE_DETAIL_ROUTE_TCL: {CASES}/orfs_user_hook.tcl" in text


@pytest.mark.orfs
def test_every_hook_has_its_file(tmp_path):
    hooks = ["PRE_FLOORPLAN", "PRE_PDN", "POST_PDN", "PRE_CTS", "POST_CTS", "PRE_DETAIL_ROUTE"]
    status, text = orfs_print("orfs_hook_before.mk", tmp_path, *[f"{hook}_TCL" for hook in hooks])
    assert status == 0, text
    for hook in hooks:
        assert f"{hook}_TCL: {FLOW}/{hook}.tcl" in text
        assert (FLOW / f"{hook}.tcl").is_file()


@pytest.mark.orfs
def test_hook_set_after_the_include_stops_make(tmp_path):
    status, text = orfs_print("orfs_hook_after.mk", tmp_path, "PRE_DETAIL_ROUTE_TCL")
    assert status != 0
    assert "swante.mk: PRE_DETAIL_ROUTE_TCL set after swante.mk was included" in text


@pytest.mark.orfs
def test_relative_home_stops_make(tmp_path):
    status, text = orfs_print("orfs_relative_home.mk", tmp_path, "ADDITIONAL_LEFS")
    assert status != 0
    assert "SWANTE_HOME must be an absolute path" in text


@pytest.mark.orfs
def test_views_through_the_platform_variables(tmp_path):
    status, text = orfs_print("orfs_hook_before.mk", tmp_path, "TYP_LIB_FILES",
                              "SLOW_LIB_FILES", "GDS_FILES", "ADDITIONAL_SITES", "DONT_USE_CELLS")
    assert status == 0, text
    lines = dict(line.split(": ", 1) for line in text.splitlines() if ": " in line)
    assert f"{ROOT}/lib/swante_typ_1p20V_25C.lib" in lines["TYP_LIB_FILES"].split()
    assert f"{ROOT}/lib/swante_slow_1p08V_125C.lib" in lines["SLOW_LIB_FILES"].split()
    assert f"{ROOT}/build/gds/swante_dom_and2_1.gds" in lines["GDS_FILES"].split()
    assert "swante_dh" in lines["ADDITIONAL_SITES"].split()
    assert "swante_*" in lines["DONT_USE_CELLS"].split()


# EVERY ROW CELL IN THE DEMO
def row_cells():
    from swante import cells
    return sorted(name for name, cell in cells.cells().items() if cell.get("row", True))


def test_demo_holds_every_row_cell():
    text = (FLOW / "swante_demo.v").read_text()
    used = set(re.findall(r"^\s*(swante_\w+)\s", text, re.M))
    assert used == set(row_cells())


def test_demo_signoff_lists_every_row_cell():
    config = tomllib.loads((ROOT / "signoff" / "orfs.toml").read_text())
    platform = config["platform"]
    for cell in row_cells():
        assert f"lef/{cell}.lef" in platform["lef"]
        assert f"build/gds/{cell}.gds" in platform["gds"]
        assert f"cells/netlists/{cell}.cdl" in platform["netlist"]
    ours = [path for key in ("lef", "gds", "netlist") for path in platform[key]
            if "swante_" in path and "swante_site" not in path]
    assert len(ours) == 3 * len(row_cells())
