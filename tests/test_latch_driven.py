import functools
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from swante import charz, liberty_reader, spice
from swante.charz.domino import wave

pytestmark = pytest.mark.characterised

NAME = "swante_dice_dlhq_1"
DRIVER = "sg13g2_buf_1"
SOURCE_RAMP_NS = 0.1  # rail to rail, into each driver
LOAD_PF = charz.LOADS_PF[0]
START_NS = 0.2
WINDOW_NS = 1.5
EXTENSIONS = 2
STEPS = 12
STEP_NS = 0.002  # largest time step
FINE_STEP_NS = 0.001
SETTLED = 0.02
CORNERS = spice.corners()


def tolerance_ns(value):
    return max(0.002, 0.05 * abs(value))


def netlists():
    kit = spice.kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    extracted = Path("build/extracted") / f"{NAME}.spice"
    assert kit.is_file(), f"no kit cell netlist at {kit}"
    assert extracted.is_file(), "no extracted netlist: run make lib first"
    return [kit, extracted]


# LIBERTY

@functools.cache
def library(corner):
    return liberty_reader.read(Path("build/lib") / f"swante_{corner.name}.lib")


def setup_ns(corner, sense, data_slew, gate_slew):
    """setup_falling of D at the pins' slews, interpolated as STA does."""
    lib = library(corner)
    data = liberty_reader.pin(liberty_reader.cell(lib, NAME), "D")
    arcs = [g for g in data.find("timing") if g.attributes.get("timing_type") == "setup_falling"]
    assert len(arcs) == 1, f"D: {len(arcs)} setup arcs"
    return liberty_reader.interpolate(*liberty_reader.table(arcs[0], f"{sense}_constraint", lib),
                                      data_slew, gate_slew)


def arc_ns(corner, related, table, slew):
    """cell_rise, fall_transition or another table of the arc to Q, at 1 fF."""
    lib = library(corner)
    arcs = [g for g in liberty_reader.pin(liberty_reader.cell(lib, NAME), "Q").find("timing")
            if g.attributes.get("related_pin") == related]
    assert len(arcs) == 1, f"Q: {len(arcs)} arcs from {related}"
    return liberty_reader.interpolate(*liberty_reader.table(arcs[0], table, lib), slew, LOAD_PF)


# BENCH

@dataclass(frozen=True)
class Bench:
    """D and GATE from sg13g2_buf_1 fed by sources din and gin with a 0.1 ns edge, or the
    sources on the pins with straight ramps. Every time below is a pin's, measured in the run."""
    driven: bool = True
    ramp: float = SOURCE_RAMP_NS

    def circuit(self):
        common = [f"xdut q d gate vdd vss {NAME}", "vvdd vdd 0 {vdd}", "vvss vss 0 0",
                  f"cl q 0 {LOAD_PF * 1e-12:.6e}"]
        if not self.driven:
            return common + ["vdin d 0 pwl(0 0 1 0)", "vgin gate 0 pwl(0 0 1 0)"]
        return common + [f"xdrive_d d din vdd vss {DRIVER}",
                         f"xdrive_gate gate gin vdd vss {DRIVER}",
                         "vdin din 0 pwl(0 0 1 0)", "vgin gin 0 pwl(0 0 1 0)"]


DRIVEN = Bench()


def source(bench, level, edges, vdd):
    """PWL of a source from its first level and (start ns, new level) edges."""
    return wave(level * vdd, [(start, new * vdd, bench.ramp) for start, new in edges])


def crossing(key, net, fraction, sense, vdd, after=0.0):
    return (f"meas tran {key} when v({net})={fraction * vdd:.6g} {sense}=1 "
            f"td={after * 1e-9:.6e}")


def edge_lines(key, net, sense, vdd, after=0.0):
    """50 % time and 20-80 % slew of the first edge of net after `after` ns."""
    low, high = (0.2, 0.8) if sense == "rise" else (0.8, 0.2)
    return [crossing(f"{key}_{net}50", net, 0.5, sense, vdd, after),
            crossing(f"{key}_{net}a", net, low, sense, vdd, after),
            crossing(f"{key}_{net}b", net, high, sense, vdd, after),
            f"let {key}_{net}slew = {key}_{net}b - {key}_{net}a"]


def echoes(keys):
    return [f'echo "{spice.RESULT} {key} $&{key}"' for key in keys]


def session(folder, label, corner, trials, bench=DRIVEN, step=STEP_NS):
    """One ngspice session; trials are (key, D source, GATE source, stop ns, lines, values)."""
    control, expected = [], []
    for key, data, gate, stop, lines, values in trials:
        control += [f"alter @vdin[pwl] = {data}", f"alter @vgin[pwl] = {gate}",
                    f"tran {step * 1e-9:.3e} {(stop + 0.1) * 1e-9:.6e}", *lines,
                    *echoes(values), "destroy all"]
        expected += values
    part = spice.Part(label, corner, netlists(), bench.circuit(), control, expected)
    return spice.run(part, folder / corner.name / label, spice.kit())


def parallel(jobs):
    with ThreadPoolExecutor(max_workers=min(len(jobs), spice.workers())) as pool:
        return [future.result() for future in [pool.submit(*job) for job in jobs]]


# SETUP

def setup_trial(bench, corner, sense, offset, window, key="t"):
    """D changes with GATE = 1, and GATE's source falls `offset` ns after D's source."""
    old, new = (0, 1) if sense == "rise" else (1, 0)
    data_start = START_NS + max(0.0, -offset)
    gate_start = data_start + offset
    stop = max(data_start, gate_start) + bench.ramp + window
    lines = edge_lines(key, "d", sense, corner.vdd) + edge_lines(key, "gate", "fall", corner.vdd)
    lines.append(f"meas tran {key}_qend find v(q) at={stop * 1e-9:.6e}")

    # any 50 % crossing of Q back towards the old value after GATE's 50 % point
    back = "high[0,n-2] - high[1,n-1]" if new else "high[1,n-1] - high[0,n-2]"
    lines += [f"let high = v(q) gt {corner.vdd / 2:.6g}", "let n = length(high)",
              f"let {key}_back = vecmax(({back}) * (time[1,n-1] gt {key}_gate50))"]
    values = [f"{key}_{name}" for name in ("d50", "dslew", "gate50", "gateslew", "qend", "back")]
    return (key, source(bench, old, [(data_start, new)], corner.vdd),
            source(bench, 1, [(gate_start, 0)], corner.vdd), stop, lines, values)


def written(values, sense, vdd, key="t"):
    """True when Q ends at the new value without crossing back after GATE closes, None while
    it has not settled."""
    level = values[f"{key}_qend"] / vdd
    if min(level, 1 - level) > SETTLED:
        return None
    return (level > 0.5) == (sense == "rise") and values[f"{key}_back"] == 0


def pin_timing(values, key="t"):
    """Setup at the pins (D's 50 % before GATE's), D slew and GATE slew, in ns."""
    return ((values[f"{key}_gate50"] - values[f"{key}_d50"]) * 1e9,
            values[f"{key}_dslew"] * 1e9, values[f"{key}_gateslew"] * 1e9)


def setup_run(folder, corner, sense, offset, bench=DRIVEN):
    """Verdict and values of one trial; an unsettled Q is run again with a longer window."""
    window = WINDOW_NS
    for attempt in range(EXTENSIONS + 1):
        label = f"setup_{sense}_{offset:+.6f}_{attempt}"
        values = session(folder, label, corner,
                         [setup_trial(bench, corner, sense, offset, window)], bench)
        verdict = written(values, sense, corner.vdd)
        if verdict is not None:
            return verdict, values
        window *= 4
    raise spice.SimulationError(f"{corner.name}, D {sense}: Q unsettled at a source offset "
                                f"of {offset:.6f} ns")


def least_setup(folder, corner, sense, bench=DRIVEN):
    """Least passing source offset by bisection, and the pins' setup and slews there."""
    failing, passing = -0.3, 1.5
    ends = parallel([(setup_run, folder, corner, sense, failing, bench),
                     (setup_run, folder, corner, sense, passing, bench)])
    assert not ends[0][0] and ends[1][0], f"{corner.name}, D {sense}: no change in the bracket"
    found = ends[1][1]
    for _ in range(STEPS):
        middle = (failing + passing) / 2
        verdict, values = setup_run(folder, corner, sense, middle, bench)
        if verdict:
            passing, found = middle, values
        else:
            failing = middle
    return pin_timing(found)


@pytest.fixture(scope="module")
def setups(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driven")
    cases = [(corner, sense) for corner in CORNERS for sense in ("rise", "fall")]
    found = parallel([(least_setup, folder, corner, sense) for corner, sense in cases])
    return {(corner.name, sense): timing for (corner, sense), timing in zip(cases, found)}


# With sg13g2_buf_1 on D and GATE, the setup that the latch needs at its pins is the Liberty's
# at the pins' slews, within the tolerance on either side.
@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_setup_with_kit_drivers(setups, corner, sense):
    needed, data_slew, gate_slew = setups[(corner.name, sense)]
    liberty = setup_ns(corner, sense, data_slew, gate_slew)
    print(f"\n{corner.name}, D {sense}: setup {needed * 1e3:.1f} ps needed, Liberty "
          f"{liberty * 1e3:.1f} ps at slews of {data_slew * 1e3:.1f} and {gate_slew * 1e3:.1f} ps")
    assert needed <= liberty + tolerance_ns(liberty), "the Liberty's setup is short"
    assert needed >= liberty - tolerance_ns(liberty), "the Liberty's setup is long"


# ss, D falling 262 ps before GATE at the pins: where STA calls this setup met, the latch must
# take the new value.
def test_falling_setup_that_sta_meets(tmp_path):
    corner = next(c for c in CORNERS if c.process == "ss")
    target, offset = 0.262, 0.262
    for _ in range(4):
        verdict, values = setup_run(tmp_path, corner, "fall", offset)
        setup, data_slew, gate_slew = pin_timing(values)
        if abs(setup - target) < 0.0005:
            break
        offset += target - setup
    else:
        pytest.fail(f"the pins' setup stays {setup * 1e3:.1f} ps, not {target * 1e3:.0f} ps")
    liberty = setup_ns(corner, "fall", data_slew, gate_slew)
    print(f"\nss, D falling {setup * 1e3:.1f} ps before GATE: Liberty {liberty * 1e3:.1f} ps, "
          f"Q {'written' if verdict else 'kept'}")
    assert verdict or liberty > setup - tolerance_ns(liberty), \
        f"STA meets the setup by {(setup - liberty) * 1e3:.1f} ps and the latch keeps its value"


# DELAYS

def delay_trial(bench, corner, pin, key):
    """D toggles with GATE = 1; or GATE closes, D changes and GATE opens again, for each Q edge.
    GATE = 1 at the start gives one operating point."""
    vdd, pause = corner.vdd, bench.ramp + 0.5
    first = START_NS + 2 * pause
    second = first + bench.ramp + WINDOW_NS + 2 * pause
    stop = second + bench.ramp + WINDOW_NS
    if pin == "d":
        data = source(bench, 0, [(first, 1), (second, 0)], vdd)
        gate = source(bench, 1, [], vdd)
    else:
        data = source(bench, 0, [(first - pause, 1), (second - pause, 0)], vdd)
        gate = source(bench, 1, [(first - 2 * pause, 0), (first, 1), (second - 2 * pause, 0),
                                 (second, 1)], vdd)
    lines, values = [], []
    for sense, start in (("rise", first), ("fall", second)):
        edge = f"{key}{sense}"
        lines += edge_lines(edge, pin, sense if pin == "d" else "rise", vdd, start)
        lines += edge_lines(edge, "q", sense, vdd, start)
        values += [f"{edge}_{pin}50", f"{edge}_{pin}slew", f"{edge}_q50", f"{edge}_qslew"]
    return key, data, gate, stop, lines, values


@pytest.fixture(scope="module")
def delays(tmp_path_factory):
    folder = tmp_path_factory.mktemp("delays")
    jobs = [(session, folder, "delays", corner,
             [delay_trial(DRIVEN, corner, "d", "d"), delay_trial(DRIVEN, corner, "gate", "gate")])
            for corner in CORNERS]
    return {corner.name: values for corner, values in zip(CORNERS, parallel(jobs))}


# A listed miss (signoff/pending, plan:liberty:swante_dice_dlhq_1): with sg13g2_buf_1 on GATE,
# GATE->Q is more than 5 % longer than the Liberty at these three points.
GATE_SLOW = pytest.mark.xfail(raises=AssertionError, strict=True,
                              reason="GATE->Q from sg13g2_buf_1 over the Liberty by more than "
                                     "5 %; listed in signoff/pending")
MISSES = {("typ_1p20V_25C", "rise"), ("typ_1p20V_25C", "fall"), ("slow_1p08V_125C", "rise")}
DELAY_CASES = [pytest.param(corner, pin, sense, id=f"{corner.name}-{pin}-{sense}",
                            marks=[GATE_SLOW] if pin == "gate" and (corner.name, sense) in MISSES
                            else [])
               for corner in CORNERS for pin in ("d", "gate") for sense in ("rise", "fall")]


# D->Q with the latch open and GATE->Q on a new D, from sg13g2_buf_1, against the Liberty at
# the pin's slew and 1 fF.
@pytest.mark.parametrize("corner, pin, sense", DELAY_CASES)
def test_delay_with_kit_drivers(delays, corner, pin, sense):
    values, key = delays[corner.name], f"{pin}{sense}"
    delay = (values[f"{key}_q50"] - values[f"{key}_{pin}50"]) * 1e9
    slew = values[f"{key}_{pin}slew"] * 1e9
    liberty = arc_ns(corner, pin.upper(), f"cell_{sense}", slew)
    print(f"\n{corner.name}, {pin.upper()}->Q {sense}: {delay * 1e3:.1f} ps, Liberty "
          f"{liberty * 1e3:.1f} ps at a slew of {slew * 1e3:.1f} ps")
    assert abs(delay - liberty) <= tolerance_ns(liberty)


# BENCH AGAINST THE CHARACTERISER

# With straight ramps on the pins at a point of the Liberty's index, the bench's delays and
# setup are the Liberty's.
@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_bench_with_ramps_on_the_pins(tmp_path, corner):
    slew = charz.SLEWS_NS[1]
    bench = Bench(driven=False, ramp=charz.ramp_ns(slew))
    values = session(tmp_path, "ramps", corner, [delay_trial(bench, corner, "d", "d"),
                                                 delay_trial(bench, corner, "gate", "gate")], bench)
    for pin in ("d", "gate"):
        for sense in ("rise", "fall"):
            key = f"{pin}{sense}"
            assert values[f"{key}_{pin}slew"] * 1e9 == pytest.approx(slew, rel=1e-3)
            delay = (values[f"{key}_q50"] - values[f"{key}_{pin}50"]) * 1e9
            liberty = arc_ns(corner, pin.upper(), f"cell_{sense}", slew)
            assert abs(delay - liberty) <= 0.002, f"{pin.upper()}->Q {sense}"

    slew = charz.CONSTRAINT_SLEWS_NS[0]
    bench = Bench(driven=False, ramp=charz.ramp_ns(slew))
    senses = ("rise", "fall")
    found = parallel([(least_setup, tmp_path / sense, corner, sense, bench) for sense in senses])
    for sense, (needed, data_slew, gate_slew) in zip(senses, found):
        assert data_slew == pytest.approx(slew, rel=1e-3)
        assert gate_slew == pytest.approx(slew, rel=1e-3)
        liberty = setup_ns(corner, sense, slew, slew)
        assert abs(needed - liberty) <= 0.002, f"D {sense}: {needed:.4f} against {liberty:.4f} ns"


# TRANSITIONS AT THE SLOWEST INPUT

# At the slowest slew of the index and 1 fF, Q's transition of each arc from a run with a 1 ps
# step is the Liberty's.
@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_transition_at_the_slowest_input(tmp_path, corner):
    slew = charz.SLEWS_NS[-1]
    bench = Bench(driven=False, ramp=charz.ramp_ns(slew))
    values = session(tmp_path, "slowest", corner, [delay_trial(bench, corner, "d", "d"),
                                                   delay_trial(bench, corner, "gate", "gate")],
                     bench, FINE_STEP_NS)
    misses = []
    for pin in ("d", "gate"):
        for sense in ("rise", "fall"):
            found = values[f"{pin}{sense}_qslew"] * 1e9
            liberty = arc_ns(corner, pin.upper(), f"{sense}_transition", slew)
            print(f"\n{corner.name}, {pin.upper()}->Q {sense} transition: {found * 1e3:.1f} ps, "
                  f"Liberty {liberty * 1e3:.1f} ps")
            if abs(found - liberty) > tolerance_ns(liberty):
                misses.append(f"{pin.upper()}->Q {sense}")
    assert not misses, f"transitions off the Liberty: {', '.join(misses)}"
