import itertools
import json
import math
import re
from pathlib import Path

import pytest

from swante import cells, spice
from swante.charz import CONSTRAINT_SLEWS_NS, LOADS_PF, SLEWS_NS, bisect, latch

NAME = "swante_dice_dlhq_1"
VDD = 1.2
TYPICAL = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def dice():
    return cells.cells()[NAME]


def threshold_check(threshold):
    return lambda value: value >= threshold


# BISECTION

@pytest.mark.parametrize("threshold", [0.1234, 0.5, 0.9])
@pytest.mark.parametrize("bracket", [(0.0, 1.0), (1.0, 0.0)])
def test_least_passing(threshold, bracket):
    passing, failing = bisect.least_passing(*bracket, threshold_check(threshold), 12)
    step = 1.0 / 2 ** 12
    assert failing < threshold <= passing
    assert passing - failing == pytest.approx(step)
    assert passing - threshold < step


@pytest.mark.parametrize("threshold", [1e-9, 1.0])
def test_threshold_just_inside_the_ends(threshold):
    passing, failing = bisect.least_passing(0.0, 1.0, threshold_check(threshold), 12)
    assert failing < threshold <= passing
    assert passing - failing == pytest.approx(1.0 / 2 ** 12)


@pytest.mark.parametrize("threshold, match", [(0.0, "passes at both ends"),
                                              (1.0 + 1e-9, "fails at both ends"),
                                              (-5.0, "passes at both ends"),
                                              (5.0, "fails at both ends")])
def test_no_change_raises(threshold, match):
    with pytest.raises(bisect.NoChange, match=match):
        bisect.least_passing(0.0, 1.0, threshold_check(threshold), 12)


def test_pass_below_fail_raises():
    with pytest.raises(bisect.NoChange, match="passes at its low end"):
        bisect.least_passing(0.0, 1.0, lambda value: value < 0.5, 12)


@pytest.mark.parametrize("bracket", [(0.5, 0.5), (0.0, math.nan), (math.inf, 0.0)])
def test_bracket_without_width(bracket):
    with pytest.raises(ValueError, match="no width"):
        bisect.least_passing(*bracket, threshold_check(0.2), 12)


SEARCHES = [((0.0, 1.0), 0.1), ((1.0, 0.0), 0.7), ((-4.0, 4.0), -3.0)]


@pytest.mark.parametrize("listed", [SEARCHES, SEARCHES[::-1]])
def test_searches_advance_together(listed):
    brackets, thresholds = [b for b, _ in listed], [t for _, t in listed]
    rounds = []

    def check(trials):
        rounds.append(trials)
        return [value >= thresholds[n] for n, value in trials]

    found = bisect.search(brackets, check, 12)
    assert len(rounds) == 1 + 12
    assert sorted(n for n, _ in rounds[0]) == [0, 0, 1, 1, 2, 2]
    assert all(sorted(n for n, _ in trials) == [0, 1, 2] for trials in rounds[1:])
    for (passing, failing), threshold, (low, high) in zip(found, thresholds, brackets):
        assert failing < threshold <= passing
        assert passing - failing == pytest.approx(abs(high - low) / 2 ** 12)


@pytest.mark.parametrize("threshold, widenings", [(-0.5, 1), (2.5, 1), (-13.0, 3), (14.0, 3)])
def test_widening(threshold, widenings):
    passing, failing = bisect.least_passing(0.0, 1.0, threshold_check(threshold), 12, widenings)
    assert failing < threshold <= passing


@pytest.mark.parametrize("threshold, widenings", [(-2.5, 1), (3.5, 1), (-14.5, 3), (15.5, 3)])
def test_widening_runs_out(threshold, widenings):
    # widenings of 2, 4 and 8 reach -2, -6 and -14 below the bracket, or 3, 7 and 15 above it
    with pytest.raises(bisect.NoChange, match="no change"):
        bisect.least_passing(0.0, 1.0, threshold_check(threshold), 12, widenings)


def test_check_gives_too_few_verdicts():
    with pytest.raises(ValueError, match="2 trials"):
        bisect.search([(0.0, 1.0)], lambda trials: [True], 12)


# CELL FACTS

def test_storage(dice):
    assert latch.pins(dice) == ("D", "GATE", "Q")
    assert latch.storage(dice, 1) == {"x1": 1, "x2": 0, "x3": 1, "x4": 0}
    assert latch.storage(dice, 0) == {"x1": 0, "x2": 1, "x3": 0, "x4": 1}
    assert latch.nodeset(dice, 0) == \
        ".nodeset v(xdut.x1)=0 v(xdut.x2)={vdd} v(xdut.x3)=0 v(xdut.x4)={vdd}"


def test_write_sources(dice):
    assert [latch.inversions(dice, net) for net in ("D", "DN", "DB")] == [0, 1, 2]


@pytest.mark.parametrize("source", ["X2", "GATE", "Q"])
def test_write_from_a_node_that_is_no_buffer_fails(dice, source):
    devices = {name: dict(device) for name, device in dice["devices"].items()}
    devices["MW1"]["s"] = source
    with pytest.raises(ValueError, match="inverter chain"):
        latch.storage({**dice, "devices": devices}, 0)


def test_write_of_the_wrong_sense_fails(dice):
    devices = {name: dict(device) for name, device in dice["devices"].items()}
    devices["MW1"]["s"] = "DN"
    with pytest.raises(ValueError, match="in pairs"):
        latch.storage({**dice, "devices": devices}, 0)


def test_output_on_the_wrong_node(dice):
    devices = {name: dict(device) for name, device in dice["devices"].items()}
    devices["MN_Q"]["g"] = devices["MP_Q"]["g"] = "X1"
    with pytest.raises(ValueError, match="inverse"):
        latch.storage({**dice, "devices": devices}, 0)


def test_leakage_states_are_the_kits(dice):
    whens = [latch.when(dice, *state) for state in latch.leakage_states(dice)]
    assert whens == ["!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q",
                     "D&!GATE&!Q", "D&!GATE&Q", "D&GATE&Q"]


# STIMULUS

def points(vector: str) -> list:
    numbers = [float(x) for x in vector.strip("[] ").split()]
    return [(numbers[k] * 1e9, numbers[k + 1]) for k in range(0, len(numbers), 2)]


def crossings(wave: list, level: float) -> list:
    found = []
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("width, ramp, peak", [(0.3, 0.1, 1.2), (0.1, 0.1, 1.2),
                                               (0.05, 0.1, 0.9), (0.0101, 4.18, 0.6014)])
def test_pulse(width, ramp, peak):
    wave = points(latch.pulse(0.03, width, ramp, VDD))
    assert max(v for _, v in wave) == pytest.approx(peak, rel=1e-3)
    rise, fall = crossings(wave, VDD / 2)
    assert fall - rise == pytest.approx(width, abs=1e-5)
    assert rise == pytest.approx(0.03 + ramp / 2, abs=1e-5)
    times = [t for t, _ in wave]
    assert times == sorted(times) and len(set(times)) == len(times)


def test_pulse_that_never_rises():
    latch.pulse(0.03, -0.099, 0.1, VDD)
    with pytest.raises(ValueError, match="never rises"):
        latch.pulse(0.03, -0.1, 0.1, VDD)


def sources(run: latch.Run) -> dict:
    found = {}
    for line in run.lines:
        match = re.match(r"alter @v(\w+)\[pwl\] = (\[.*\])", line)
        if match:
            found[match.group(1)] = points(match.group(2))
    return found


def stop_ns(run: latch.Run) -> float:
    return float(next(line for line in run.lines if line.startswith("tran ")).split()[2]) * 1e9


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("value", [-1.7, 0.35, 2.0])
@pytest.mark.parametrize("index", [(0, 3), (3, 0), (1, 2)])
def test_constraint_timing(dice, kind, value, index):
    run = latch.constraint_run(dice, VDD, "k", kind, "rise", index, value)
    waves = sources(run)
    gate, data = crossings(waves["gate"], VDD / 2), crossings(waves["d"], VDD / 2)
    assert len(gate) == len(data) == 1
    offset = gate[0] - data[0] if kind == "setup" else data[0] - gate[0]
    assert offset == pytest.approx(value, abs=1e-6)

    # GATE = 1 from the start, the first edge at the lead time, the window after the later ramp
    assert waves["gate"][0][1] == VDD and waves["d"][0][1] == 0
    starts = [wave[1][0] for wave in waves.values()]
    ends = [wave[2][0] for wave in waves.values()]
    assert min(starts) == pytest.approx(latch.LEAD_NS, abs=1e-6)
    assert stop_ns(run) == pytest.approx(max(ends) + latch.WINDOW_NS + 0.1, abs=1e-6)
    assert run.stored == 0


def test_pulse_run_starts_from_the_old_value(dice):
    run = latch.constraint_run(dice, VDD, "k", "mpw", "fall", (2,), 0.8)
    waves = sources(run)
    assert run.stored == 1
    assert waves["d"] == [(0.0, 0.0)]
    rise, fall = crossings(waves["gate"], VDD / 2)
    assert fall - rise == pytest.approx(0.8, abs=1e-5)


# VERDICTS

def trial(start=0.0, end=VDD, extreme=VDD, back=0.0, key="k"):
    return {f"{key}_ystart": start, f"{key}_yend": end, f"{key}_extreme": extreme,
            f"{key}_back": back}


@pytest.mark.parametrize("kind, sense, values, expected", [
    ("setup", "rise", trial(), True),
    ("setup", "rise", trial(back=1.0), False),
    ("setup", "rise", trial(end=0.0, extreme=0.7), False),
    ("setup", "fall", trial(start=VDD, end=0.0, extreme=0.0), True),
    ("mpw", "rise", trial(end=0.0, extreme=0.3), False),
    ("hold", "rise", trial(end=0.0, extreme=0.59), True),
    ("hold", "rise", trial(end=0.0, extreme=0.61), False),
    ("hold", "fall", trial(start=VDD, end=VDD, extreme=0.61), True),
    ("hold", "fall", trial(start=VDD, end=VDD, extreme=0.59), False),
    # settled just inside 2 % of a rail, and just outside
    ("setup", "rise", trial(end=0.981 * VDD), True),
    ("setup", "rise", trial(end=0.979 * VDD), None),
    ("hold", "rise", trial(end=0.019 * VDD, extreme=0.3), True),
    ("hold", "rise", trial(end=0.021 * VDD, extreme=0.3), None),
])
def test_verdict(kind, sense, values, expected):
    assert latch.verdict(values, "k", kind, sense, VDD) is expected


@pytest.mark.parametrize("start, fails", [(0.019 * VDD, False), (0.021 * VDD, True)])
def test_verdict_start(start, fails):
    values = trial(start=start)
    if fails:
        with pytest.raises(spice.SimulationError, match="starts at"):
            latch.verdict(values, "k", "setup", "rise", VDD)
    else:
        assert latch.verdict(values, "k", "setup", "rise", VDD)


def fake_runner(ends, calls):
    """Answers each trial with the next Q end level from ends, and notes each run's stop."""
    def run(parts):
        calls.append([stop for p in parts for stop in
                      [float(line.split()[2]) for line in p.control if line.startswith("tran ")]])
        results = {}
        for part in parts:
            values = {}
            for key in part.expected:
                if key.endswith("_yend"):
                    values.update(trial(end=ends.pop(0), key=key[:-len("_yend")]))
            results[(part.corner.name, part.name)] = values
        return results
    return run


def test_undecided_trial_gets_a_longer_window(dice):
    search = latch.Search(TYPICAL, NAME, "setup", "rise", (0, 0))
    calls = []
    runner = fake_runner([VDD, 0.5 * VDD, 0.9 * VDD, 0.0], calls)
    verdicts = latch.decide([(search, 0.4), (search, 0.4)], {(TYPICAL.name, NAME): (dice, "n")},
                            runner, 2)
    assert verdicts == [True, False]
    assert [len(stops) for stops in calls] == [2, 1, 1]
    window = [stops[0] * 1e9 - 0.1 for stops in calls]
    assert window[1] - window[0] == pytest.approx(3 * latch.WINDOW_NS, abs=1e-6)
    assert window[2] - window[1] == pytest.approx(12 * latch.WINDOW_NS, abs=1e-6)


def test_undecided_trial_fails(dice):
    search = latch.Search(TYPICAL, NAME, "hold", "rise", (0, 0))
    runner = fake_runner([0.5 * VDD] * (latch.EXTENSIONS + 1), [])
    with pytest.raises(spice.SimulationError, match="unsettled"):
        latch.decide([(search, 0.4)], {(TYPICAL.name, NAME): (dice, "n")}, runner, 2)


# SEARCH ROWS

def test_rows_are_seeded(dice, monkeypatch):
    """Synthetic thresholds that grow along D's slew: every search ends within its step, and a
    row's brackets centre on the row before."""
    def threshold(search):
        base = {"setup": 0.3, "hold": -0.3, "mpw": 0.2}[search.kind]
        return base + 0.7 * latch.ramp_ns(CONSTRAINT_SLEWS_NS[search.index[0]]) + \
            0.1 * sum(search.index[1:])

    brackets = []
    original = latch.bracket

    def noted(search, done):
        found = original(search, done)
        brackets.append((search, found))
        return found

    monkeypatch.setattr(latch, "bracket", noted)
    monkeypatch.setattr(latch, "decide", lambda trials, cells, runner, share:
                        [value >= threshold(s) for s, value in trials])
    found = latch.search([(TYPICAL, NAME, dice, "n")], None, 8)
    found = found[(TYPICAL.name, f"{NAME}.constraints")]
    assert len(found) == 2 * (2 * 2 * 16 + 2 * 4)
    for search, (low, high) in brackets:
        passing = found[f"{search.key}_passing"]
        failing = found[f"{search.key}_failing"]
        assert failing < threshold(search) <= passing
        assert passing - failing <= latch.RESOLUTION_NS
        if search.index[0]:
            before = latch.Search(TYPICAL, NAME, search.kind, search.sense,
                                  (search.index[0] - 1, *search.index[1:])).key
            assert (low + high) / 2 == pytest.approx(found[f"{before}_passing"]) or \
                low == latch.SHORTEST_PULSE_NS


# DECKS

def test_parts(dice):
    parts = latch.parts(NAME, dice, TYPICAL, "x.spice", 4)
    keys = [key for part in parts for key in part.expected]
    assert len(keys) == len(set(keys))
    trans = sum(line.startswith("tran ") for part in parts for line in part.control)
    ops = sum(line == "op" for part in parts for line in part.control)
    points = len(SLEWS_NS) * len(LOADS_PF)
    assert (trans, ops) == (3 * points + 7, 6)
    assert 6 <= len(parts) <= 9
    for part in parts:
        assert sum(line.startswith(".nodeset") for line in part.circuit) == 1


# ASSEMBLY

def edge(values, key, sense, delay=2e-10):
    level = VDD if sense == "rise" else 0.0
    values.update({f"{key}_delay": delay, f"{key}_slew": 5e-11, f"{key}_charge": -2e-14,
                   f"{key}_idle": -1e-10, f"{key}_ystart": VDD - level, f"{key}_yend": level})


def synthetic(dice, capacitance_first=1e-15, capacitance_second=3e-15, pulse=(0.3, 0.2)):
    values = {}
    for i, j in itertools.product(range(len(SLEWS_NS)), range(len(LOADS_PF))):
        for pin, sense in itertools.product(("D", "GATE"), ("rise", "fall")):
            edge(values, f"{pin}_{i}_{j}_{sense}", sense)
    for n, (pin, levels, stored) in enumerate(latch.capacitance_states(dice)):
        key = f"capacitance_{pin}_{latch.state_name(levels, stored, 'Q')}"
        charge = capacitance_first if n in (0, 3) else capacitance_second
        if n in (1, 4):
            charge = 2e-15
        values.update({f"{key}_rise": -charge * VDD, f"{key}_fall": charge * VDD,
                       f"{key}_ystart": stored * VDD})
    for d, g, q in latch.leakage_states(dice):
        key = f"leakage_{latch.state_name({'D': d, 'GATE': g}, q, 'Q')}"
        values.update({f"{key}_vdd": -1e-10, f"{key}_q": q * VDD, f"{key}_d": -1e-11,
                       f"{key}_gate": -2e-11})
        if not d:
            del values[f"{key}_d"]
        if not g:
            del values[f"{key}_gate"]
    found = {}
    for kind, sense in itertools.product(latch.KINDS, latch.SENSES):
        for i, j in itertools.product(range(4), range(4)):
            passing = 0.1 * i - 0.01 * j + (0.5 if kind == "setup" else -0.2)
            found.update({f"{kind}_{sense}_{i}_{j}_passing": passing,
                          f"{kind}_{sense}_{i}_{j}_failing": passing - 0.0005})
    for k in range(4):
        for sense, width in zip(latch.SENSES, pulse):
            found.update({f"mpw_{sense}_{k}_passing": width + k,
                          f"mpw_{sense}_{k}_failing": width + k - 0.0005})
    return {f"{NAME}.part0": values, f"{NAME}.constraints": found}


def test_assemble(dice):
    result = latch.assemble(NAME, dice, TYPICAL, synthetic(dice))
    assert result["function"] == "IQ" and result["latch"] == {"data_in": "D", "enable": "GATE"}
    assert [arc["related_pin"] for arc in result["arcs"]] == ["D", "GATE"]
    assert result["arcs"][1]["timing_type"] == "rising_edge"
    assert result["arcs"][1]["cell_fall"][6][6] == pytest.approx(0.2)
    assert result["constraint_slews_ns"] == list(CONSTRAINT_SLEWS_NS)
    setup = result["constraints"]["D"]["setup_falling"]["fall_constraint"]
    assert setup[3][2] == pytest.approx(0.78)
    assert result["constraint_brackets"]["D"]["hold_falling"]["rise_constraint"][1][0] == \
        [pytest.approx(-0.1), pytest.approx(-0.1005)]
    assert result["leakage_pw"]["D&GATE&Q"] == pytest.approx(VDD * 130)
    assert result["leakage_pw"]["!D&!GATE&Q"] == pytest.approx(VDD * 100)
    json.dumps(result)


@pytest.mark.parametrize("first, second", [(1e-15, 3e-15), (3e-15, 1e-15)])
def test_largest_capacitance(dice, first, second):
    pins = latch.assemble(NAME, dice, TYPICAL, synthetic(dice, first, second))["pins"]
    for pin in ("D", "GATE"):
        assert pins[pin]["rise_capacitance"] == pytest.approx(0.003)
        assert pins[pin]["fall_capacitance"] == pytest.approx(0.003)


@pytest.mark.parametrize("pulse", [(0.3, 0.2), (0.2, 0.3)])
def test_widest_pulse(dice, pulse):
    result = latch.assemble(NAME, dice, TYPICAL, synthetic(dice, pulse=pulse))
    assert result["min_pulse_width"]["GATE"]["rise_constraint"] == \
        [pytest.approx(0.3 + k) for k in range(4)]


@pytest.mark.parametrize("part, key", [("part0", "GATE_3_5_fall_slew"),
                                       ("part0", "capacitance_GATE_D1Q0_fall"),
                                       ("part0", "leakage_D1GATE0Q0_d"),
                                       ("constraints", "hold_fall_2_3_failing"),
                                       ("constraints", "mpw_rise_3_passing")])
def test_missing_value_fails(dice, part, key):
    results = synthetic(dice)
    del results[f"{NAME}.{part}"][key]
    with pytest.raises(spice.SimulationError, match="no value"):
        latch.assemble(NAME, dice, TYPICAL, results)


@pytest.mark.parametrize("garbled", ["0.2", None, math.nan, math.inf, True])
def test_garbled_value_fails(dice, garbled):
    results = synthetic(dice)
    results[f"{NAME}.part0"]["D_2_2_rise_delay"] = garbled
    with pytest.raises(spice.SimulationError, match="not a number"):
        latch.assemble(NAME, dice, TYPICAL, results)


def test_doubled_value_fails(dice):
    results = synthetic(dice)
    results[f"{NAME}.part1"] = {"D_0_0_rise_delay": 1e-10}
    with pytest.raises(spice.SimulationError, match="twice"):
        latch.assemble(NAME, dice, TYPICAL, results)


@pytest.mark.parametrize("gap, holds", [(0.0099, True), (0.0101, False), (0.0, False),
                                        (-0.0005, False)])
def test_bracket_without_change_fails(dice, gap, holds):
    results = synthetic(dice)
    found = results[f"{NAME}.constraints"]
    found["setup_rise_1_1_failing"] = found["setup_rise_1_1_passing"] - gap
    if holds:
        latch.assemble(NAME, dice, TYPICAL, results)
    else:
        with pytest.raises(spice.SimulationError, match="no change"):
            latch.assemble(NAME, dice, TYPICAL, results)


@pytest.mark.parametrize("key, level, fails", [
    ("leakage_D0GATE0Q1_q", 0.981, False), ("leakage_D0GATE0Q1_q", 0.979, True),
    ("leakage_D1GATE0Q0_q", 0.019, False), ("leakage_D1GATE0Q0_q", 0.021, True)])
def test_leakage_holds_the_stored_value(dice, key, level, fails):
    results = synthetic(dice)
    results[f"{NAME}.part0"][key] = level * VDD
    if fails:
        with pytest.raises(spice.SimulationError, match="Q at"):
            latch.assemble(NAME, dice, TYPICAL, results)
    else:
        latch.assemble(NAME, dice, TYPICAL, results)


@pytest.mark.parametrize("key, level, match", [
    ("GATE_4_1_rise_yend", 0.97 * VDD, "window closes"),
    ("D_0_6_fall_ystart", 0.9 * VDD, "edge starts"),
    ("capacitance_GATE_D0Q1_ystart", 0.5 * VDD, "edge starts")])
def test_unsettled_arc_fails(dice, key, level, match):
    results = synthetic(dice)
    results[f"{NAME}.part0"][key] = level
    with pytest.raises(spice.SimulationError, match=match):
        latch.assemble(NAME, dice, TYPICAL, results)


# SECOND SIMULATION

@pytest.mark.characterised
def test_first_wrong_setup_fails(dice, tmp_path):
    """The failing end of the setup search for D rising at the fastest slews, simulated again on
    the extracted cell, gives a wrong Q: the old value kept, or Q back across 50 % after GATE
    closes. The passing end writes cleanly."""
    result = json.loads((ROOT / "build" / "charz" / TYPICAL.name / f"{NAME}.json").read_text())
    passing, failing = result["constraint_brackets"]["D"]["setup_falling"]["rise_constraint"][0][0]
    assert result["constraints"]["D"]["setup_falling"]["rise_constraint"][0][0] == passing
    assert 0 < passing - failing <= latch.RESOLUTION_NS

    corner = next(c for c in spice.corners() if c.name == TYPICAL.name)
    search = latch.Search(corner, NAME, "setup", "rise", (0, 0))
    netlist = ROOT / "build" / "extracted" / f"{NAME}.spice"
    verdicts = latch.decide([(search, failing), (search, passing)],
                            {(corner.name, NAME): (dice, netlist)},
                            lambda parts: spice.run_parts(parts, tmp_path, 2), 2)
    assert verdicts == [False, True]

    # Q itself in each run: wrong at the failing end, the new 1 without a glitch at the passing end
    runs = [latch.constraint_run(dice, corner.vdd, f"again{n}", "setup", "rise", (0, 0), value)
            for n, value in enumerate((failing, passing))]
    parts = latch.make_parts("again", NAME, dice, corner, netlist, runs, 1)
    values = {}
    for found in spice.run_parts(parts, tmp_path / "again", 1).values():
        values.update(found)
    print(f"\nfailing end {failing:.4f} ns: Q ends at {values['again0_yend']:.3f} V, "
          f"crosses back {values['again0_back']:g}")
    assert values["again0_yend"] < 0.1 * corner.vdd or values["again0_back"] == 1
    assert values["again1_yend"] > 0.9 * corner.vdd and values["again1_back"] == 0
