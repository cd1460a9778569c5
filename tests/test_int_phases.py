import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

from swante import spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("int_phases", ROOT / "benches" / "int_phases.py")
int_phases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(int_phases)

MNT4 = "X3 vg vg x VSS sg13_lv_nmos w=0.3u l=0.13u"
NETLIST = f"""* extracted
.subckt swante_int_and2_1 Y A B CLK VDD VSS
X0 clkb clkb vg VSS sg13_lv_nmos w=0.3u l=0.13u
X1 vg Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X2 B vg vs VSS sg13_lv_nmos w=0.45u l=0.13u
{MNT4}
.ends
"""


# WHAT-IF NETLIST

def test_without_mnt4_drops_only_mnt4():
    text = int_phases.without_mnt4(NETLIST)
    assert MNT4 not in text
    assert text.count("sg13_lv_nmos") == 3


def test_without_mnt4_either_terminal_order():
    text = NETLIST.replace(MNT4, "X3 x vg vg VSS sg13_lv_nmos w=0.3u l=0.13u")
    assert "X3" not in int_phases.without_mnt4(text)


@pytest.mark.parametrize("text", [NETLIST.replace(MNT4, ""),
                                  NETLIST.replace(MNT4, MNT4 + "\n" + MNT4.replace("X3", "X4"))])
def test_without_mnt4_needs_exactly_one(text):
    with pytest.raises(int_phases.BenchError, match="expected one MNT4"):
        int_phases.without_mnt4(text)


# OUTPUT

GOOD = "\n".join(f"RESULT {name} 0.5" for name in int_phases.FIGURES)


def test_parse_reads_every_figure():
    assert int_phases.parse(GOOD) == {name: 0.5 for name in int_phases.FIGURES}


@pytest.mark.parametrize("name", int_phases.FIGURES)
def test_missing_figure_fails(name):
    text = re.sub(rf"^RESULT {name} .*$", f"RESULT {name} ", GOOD, flags=re.M)
    with pytest.raises(int_phases.BenchError, match=f"no value for {name}"):
        int_phases.parse(text)
    with pytest.raises(int_phases.BenchError, match=f"no value for {name}"):
        int_phases.parse(text.replace(f"RESULT {name} ", f"RESULT {name} failed"))


def test_doubled_figure_fails():
    with pytest.raises(int_phases.BenchError, match="no value for vg_pre"):
        int_phases.parse(GOOD + "\nRESULT vg_pre 0.6")


def test_figures_from_values():
    values = {"vg_pre": 0.72, "vg_held": 0.54, "vg_true": 0.012, "vg_peak": 1.25,
              "vg_edge_peak": 1.25}
    found = int_phases.figures(values, 1.2)
    assert found["vg_pre_frac"] == pytest.approx(0.6)
    assert found["vg_held_ratio"] == pytest.approx(0.75)
    assert found["vg_true_frac"] == pytest.approx(0.01)
    assert found["vg_peak_headroom"] == pytest.approx(0.05)


def test_stimulus_phases():
    t = int_phases.times()
    assert t["rise"] == [1.0, 7.0, 13.0]
    assert t["fall"] == [6.0, 12.0, 18.0]
    # the pulse ends 0.5 ns or more before the evaluation does
    end = t["rise"][1] + int_phases.PULSE_START_NS + int_phases.PULSE_NS
    assert end <= t["fall"][1] - 0.5


# CROSS-CHECK
# VG after precharge against VDD less the threshold of MNT2, an nMOS from CLKB (at VDD in
# precharge) whose source is VG. The threshold is taken at MNT2's own body bias, VG, from a
# one-device DC run at 100 nA x W / L and Vds = 50 mV, and the two are iterated twice.

W_UM, L_UM, VDD = 0.30, 0.13, 1.2


def _run(folder: Path, text: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit(spice.kit()))
    (folder / "deck.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def threshold(folder: Path, source: float) -> float:
    models = spice.kit() / "libs.tech" / "ngspice" / "models"
    current = 100e-9 * W_UM / L_UM
    text = f"""* threshold of MNT2 at its body bias
.lib {models / 'cornerMOSlv.lib'} mos_tt
.temp 25
VD d 0 {source + 0.05}
VG g 0 {source}
VS s 0 {source}
XM d g s 0 sg13_lv_nmos w={W_UM}u l={L_UM}u
.control
set num_threads=1
dc vg {source} {source + 1.2} 0.001
let id = -i(vd)
meas dc vg_on find v(g) when id={current}
echo "RESULT vth $&vg_on"
.endc
.end
"""
    found = re.findall(r"^RESULT vth (\S+)$", _run(folder, text), re.M)
    return float(found[0]) - source


@pytest.mark.characterised
def test_vg_after_precharge_against_hand(tmp_path):
    # hand: VG = VDD - Vth(VSB = VG), from VG = 0.6 V, twice
    vg = 0.6
    for step in range(2):
        vg = VDD - threshold(tmp_path / f"vth{step}", vg)

    netlist = tmp_path / "schematic.spice"
    text = (ROOT / "cells" / "netlists" / "swante_int_and2_1.cdl").read_text()
    text = re.sub(r"^M", "XM", text, flags=re.M)
    netlist.write_text(re.sub(r" ng=\d+ m=1", "", text))
    models = spice.kit() / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.sp"
    header.write_text(f".lib {models / 'cornerMOSlv.lib'} mos_tt\n.temp 25\n")
    bench = tmp_path / "bench"
    (bench).mkdir()
    (bench / ".spiceinit").write_text(spice.spiceinit(spice.kit()))
    measured = int_phases.simulate(bench, "int_phases",
                                   int_phases.deck(str(header), str(netlist), VDD, "cross-check"))
    print(f"\nVG after precharge: hand {vg:.3f} V, schematic {measured['vg_pre']:.3f} V")
    assert measured["vg_pre"] == pytest.approx(vg, abs=0.1)

    # MNT4 on the schematic: B's rise in precharge lifts VG less with it than without it
    bare = tmp_path / "without_mnt4.spice"
    bare.write_text(int_phases.without_mnt4(netlist.read_text()))
    without = int_phases.simulate(bench, "without_mnt4",
                                  int_phases.deck(str(header), str(bare), VDD, "less MNT4"))
    print(f"VG peak after B's rise: {measured['vg_edge_peak']:.3f} V, "
          f"{without['vg_edge_peak']:.3f} V without MNT4")
    assert measured["vg_edge_peak"] < VDD + 0.1 < without["vg_edge_peak"]
