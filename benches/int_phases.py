import os
import subprocess
import sys
from pathlib import Path

# sign-off starts the bench from the project's root as a script, so swante is found from there
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from swante import spice  # noqa: E402

CELL = "swante_int_and2_1"
PRECHARGE_NS = 1.0
EVALUATION_NS = 5.0
EDGE_NS = 0.01
# noise on B in the second evaluation: 0.6 V for 0.5 ns, 100 ps after CLK rises
PULSE_V = 0.6
PULSE_NS = 0.5
PULSE_START_NS = 0.1
# B changes 200 ps into a precharge, as a flip-flop on the falling clock edge sends it
INPUT_DELAY_NS = 0.2
LOAD_FF = 5.0
STEP_PS = 5

FIGURES = ("vg_pre", "vg_held", "vg_true", "vg_peak", "vg_edge_peak")


class BenchError(RuntimeError):
    pass


def times():
    """Phase boundaries in ns: three cycles of precharge then evaluation."""
    period = PRECHARGE_NS + EVALUATION_NS
    starts = [k * period for k in range(3)]
    return {
        "rise": [s + PRECHARGE_NS for s in starts],
        "fall": [s + period for s in starts],
        "period": period,
    }


def pwl(points):
    return "PWL(" + " ".join(f"{t:.4g}n {v}" for t, v in points) + ")"


def stimulus(vdd: float) -> list:
    """Cycle 1 evaluates with A = B = 1 and empties VG; cycle 2 holds A = 1, B = 0 with a noise
    pulse on B; B rises in the third precharge and cycle 3 evaluates again."""
    t = times()
    clock = [(0, 0)]
    for rise, fall in zip(t["rise"], t["fall"]):
        clock += [(rise, 0), (rise + EDGE_NS, vdd), (fall, vdd), (fall + EDGE_NS, 0)]
    fall_b = t["fall"][0] + INPUT_DELAY_NS
    pulse = t["rise"][1] + PULSE_START_NS
    rise_b = t["fall"][1] + INPUT_DELAY_NS
    b = [(0, vdd), (fall_b, vdd), (fall_b + EDGE_NS, 0),
         (pulse, 0), (pulse + EDGE_NS, PULSE_V), (pulse + PULSE_NS, PULSE_V),
         (pulse + PULSE_NS + EDGE_NS, 0), (rise_b, 0), (rise_b + EDGE_NS, vdd)]
    return [f"VDD vdd 0 {vdd}", "VSS vss 0 0", f"VCLK clk 0 {pwl(clock)}", f"VA a 0 {vdd}",
            f"VB b 0 {pwl(b)}"]


def measures() -> list:
    """The peak is taken from the second precharge on, after VG has once been emptied, so that
    the operating point at the start does not count."""
    t = times()
    before = 0.01
    return [
        f"meas tran vg_pre find v(xdut.vg) at={t['rise'][1] - before:.4g}n",
        f"meas tran vg_held find v(xdut.vg) at={t['fall'][1] - before:.4g}n",
        f"meas tran vg_peak max v(xdut.vg) from={t['fall'][0]:.4g}n to={t['fall'][2]:.4g}n",
        f"meas tran vg_edge_peak max v(xdut.vg) from={t['fall'][1]:.4g}n "
        f"to={t['rise'][2]:.4g}n",
        f"meas tran vg_true find v(xdut.vg) at={t['fall'][2] - before:.4g}n",
    ]


def deck(header: str, netlist: str, vdd: float, title: str) -> str:
    end = times()["fall"][2]
    lines = [f"* {title}", f".include {header}", f".include {netlist}", *stimulus(vdd),
             f"XDUT y a b clk vdd vss {CELL}", f"CL y 0 {LOAD_FF}f",
             f".tran {STEP_PS}p {end:.4g}n", ".control", "set num_threads=1", "run",
             *measures()]
    lines += [f'echo "{spice.RESULT} {name} $&{name}"' for name in FIGURES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def without_mnt4(text: str) -> str:
    """The extracted netlist less MNT4, the nMOS whose gate and one terminal are on VG and whose
    other terminal is on X. Exactly one device must match."""
    kept, dropped = [], []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "XxMm" and fields[5] == "sg13_lv_nmos":
            drain, gate, source = (f.lower() for f in fields[1:4])
            if gate == "vg" and {drain, source} == {"vg", "x"}:
                dropped.append(line)
                continue
        kept.append(line)
    if len(dropped) != 1:
        raise BenchError(f"expected one MNT4 (gate and drain on vg, source on x) in the "
                         f"netlist, found {len(dropped)}")
    return "\n".join(kept) + "\n"


def simulate(folder: Path, stem: str, text: str) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{stem}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                         text=True)
    (folder / f"{stem}.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"ngspice failed on {stem}, exit {run.returncode}")
    # a figure that ngspice did not give, or gave twice, is an error
    return spice.parse(run.stdout, FIGURES)


def figures(values: dict, vdd: float) -> dict:
    return {
        "vg_pre": values["vg_pre"],
        "vg_pre_frac": values["vg_pre"] / vdd,
        "vg_held_ratio": values["vg_held"] / values["vg_pre"],
        "vg_true_frac": values["vg_true"] / vdd,
        "vg_peak": values["vg_peak"],
        "vg_peak_headroom": vdd + 0.1 - values["vg_peak"],
        "vg_edge_peak": values["vg_edge_peak"],
    }


def main() -> int:
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        real = simulate(folder, "int_phases", deck(header, str(netlist), vdd,
                                                    f"int_phases {CELL} at {corner}"))
        what_if = folder / "without_mnt4.spice"
        what_if.write_text(without_mnt4(netlist.read_text()))
        bare = simulate(folder, "int_phases_without_mnt4",
                        deck(header, str(what_if), vdd, f"int_phases {CELL} less MNT4 at {corner}"))
    except (BenchError, spice.SimulationError, OSError) as error:
        print(f"int_phases: {error}", file=sys.stderr)
        return 1
    for name, value in figures(real, vdd).items():
        print(f"{name} = {value:.6g}")
    print(f"vg_peak_without_mnt4 = {bare['vg_peak']:.6g}")
    print(f"vg_edge_peak_without_mnt4 = {bare['vg_edge_peak']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
