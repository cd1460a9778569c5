import importlib.util
import os
import re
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
# A stand-in ngspice prints the bench's result lines, one of them broken or doubled.

def fake_ngspice(tmp_path, monkeypatch, lines):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\ncat <<'END'\n" + "\n".join(lines) + "\nEND\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")


GOOD = [f"{spice.RESULT} {name} 0.5" for name in int_phases.FIGURES]


def test_simulate_reads_every_figure(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, GOOD)
    values = int_phases.simulate(tmp_path / "run", "int_phases", "* deck\n")
    assert values == {name: 0.5 for name in int_phases.FIGURES}


@pytest.mark.parametrize("name", int_phases.FIGURES)
@pytest.mark.parametrize("broken", ["", "failed", None])
def test_missing_figure_fails(tmp_path, monkeypatch, name, broken):
    # ngspice echoes nothing or a word for a failed measure; None drops the line
    lines = [line for line in GOOD if broken is not None or f" {name} " not in line]
    if broken is not None:
        lines = [f"{spice.RESULT} {name} {broken}".rstrip() if f" {name} " in line else line
                 for line in lines]
    fake_ngspice(tmp_path, monkeypatch, lines)
    with pytest.raises(spice.SimulationError):
        int_phases.simulate(tmp_path / "run", "int_phases", "* deck\n")


def test_doubled_figure_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, GOOD + [f"{spice.RESULT} vg_pre 0.6"])
    with pytest.raises(spice.SimulationError, match="vg_pre printed twice"):
        int_phases.simulate(tmp_path / "run", "int_phases", "* deck\n")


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
TT = spice.Corner("typ_1p20V_25C", "tt", VDD, 25.0)


def threshold(folder: Path, source: float) -> float:
    current = 100e-9 * W_UM / L_UM
    circuit = [f"VD d 0 {source + 0.05}", f"VG g 0 {source}", f"VS s 0 {source}",
               f"XM d g s 0 sg13_lv_nmos w={W_UM}u l={L_UM}u"]
    control = [f"dc vg {source} {source + 1.2} 0.001", "let id = -i(vd)",
               f"meas dc vg_on find v(g) when id={current}",
               f'echo "{spice.RESULT} vth $&vg_on"']
    part = spice.Part("threshold", TT, [], circuit, control, ["vth"])
    return spice.run(part, folder, spice.kit())["vth"] - source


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
