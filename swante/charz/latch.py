import math
from dataclasses import dataclass, field

from .. import spice
from . import CONSTRAINT_SLEWS_NS, LOADS_PF, SLEWS_NS, bisect, missing_values, ramp_ns, worst
from .domino import Control, _at, _energy_pj, circuit, edge_measures, step_ns, wave

CAPACITANCE_SLEW_NS = SLEWS_NS[1]
SETTLED = 0.02
EDGE_NS = 0.3  # first edge of an arc run, after the idle measure

# constraint runs: first edge, window after the later ramp, load on Q
LEAD_NS = 0.03
WINDOW_NS = 1.5
CONSTRAINT_LOAD_PF = LOADS_PF[0]
STEPS = 12
WIDENINGS = 3
EXTENSIONS = 2
RESOLUTION_NS = 0.01
SHORTEST_PULSE_NS = 0.01
KINDS = {"setup": "setup_falling", "hold": "hold_falling"}
SENSES = {"rise": "rise_constraint", "fall": "fall_constraint"}


# CELL FACTS

def pins(cell: dict) -> tuple:
    """(data, enable, output) of a latch."""
    latch = cell.get("latch")
    if not isinstance(latch, dict) or set(latch) != {"data_in", "enable"}:
        raise ValueError("a latch names its data_in and enable pins")
    outputs = [p for p, d in cell["pins"].items() if d == "output"]
    inputs = {p for p, d in cell["pins"].items() if d == "input"}
    if len(outputs) != 1 or inputs != {latch["data_in"], latch["enable"]}:
        raise ValueError(f"a latch has inputs data_in and enable and one output, "
                         f"not {cell['pins']}")
    return latch["data_in"], latch["enable"], outputs[0]


def inversions(cell: dict, net: str) -> int:
    """Inverters between the data pin and net, each an nMOS to VSS and a pMOS to VDD on one
    gate."""
    data = pins(cell)[0]
    count, seen = 0, set()
    while net != data:
        drivers = [d for d in cell["devices"].values() if d["d"] == net]
        gates = {d["g"] for d in drivers}
        rails = sorted((d["kind"], d["s"]) for d in drivers)
        if net in seen or len(gates) != 1 or rails != [("nmos", "VSS"), ("pmos", "VDD")]:
            raise ValueError(f"{net} is neither {data} nor an inverter chain from it")
        seen.add(net)
        net, count = gates.pop(), count + 1
    return count


def storage(cell: dict, stored: int) -> dict:
    """Level of each storage node while the latch holds `stored`: a node that the enable's pass
    device writes from the data pin or an even number of inverters after it holds the data,
    the others its inverse."""
    data, enable, output = pins(cell)
    passes = [d for d in cell["devices"].values() if d["kind"] == "nmos" and d["g"] == enable]
    levels = {d["d"].lower(): stored if inversions(cell, d["s"]) % 2 == 0 else 1 - stored
              for d in passes}
    if len(levels) != 4 or sorted(levels.values()) != [0, 0, 1, 1]:
        raise ValueError(f"expected four storage nodes written in pairs, found {levels}")
    driver = {d["g"].lower() for d in cell["devices"].values() if output in (d["d"], d["s"])}
    if len(driver) != 1 or levels.get(driver.pop()) != 1 - stored:
        raise ValueError("Q must be the inverse of a storage node written from the inverted data")
    return levels


def nodeset(cell: dict, stored: int) -> str:
    return ".nodeset " + " ".join(f"v(xdut.{node})={'{vdd}' if level else 0}"
                                  for node, level in sorted(storage(cell, stored).items()))


# STIMULUS

def window_ns(slew_ns: float, load_pf: float) -> float:
    """Time from an input edge until Q and the storage nodes have settled. The nodes written
    high follow the ring about 1.3 ns after a fast D edge at the slow corner."""
    return 2.0 + 1.5 * ramp_ns(slew_ns) + 60.0 * load_pf


def arc_step_ns(slew_ns: float, load_pf: float) -> float:
    """Largest time step of an arc run, the domino's: at the slowest input and 1 fF, Q's
    transition at tt lies within 0.3 ps of a run with a 1 ps step."""
    return step_ns(slew_ns, load_pf)


def constraint_step_ns(data_ramp: float, enable_ramp: float) -> float:
    return min(0.05, 0.01 + min(data_ramp, enable_ramp) / 10)


def pulse(start: float, width: float, ramp: float, vdd: float) -> str:
    """PWL of a high pulse, `width` from 50 % to 50 %, with straight ramps of `ramp`. A pulse
    shorter than its ramp turns back before VDD."""
    if width <= -ramp:
        raise ValueError(f"a pulse of {width} ns never rises")
    top = min(ramp, (ramp + width) / 2)
    fall = max(width, (ramp + width) / 2)
    peak = vdd * top / ramp
    points = [(0.0, 0.0), (start, 0.0), (start + top, peak)]
    if fall > top:
        points.append((start + fall, peak))
    points.append((start + width + ramp, 0.0))
    return "[ " + " ".join(f"{t * 1e-9:.6e} {v:.6g}" for t, v in points) + " ]"


@dataclass
class Run:
    """One transient or operating point, with the stored level that its deck's .nodeset holds."""
    stored: int
    cost: float
    lines: list = field(default_factory=list)
    keys: list = field(default_factory=list)


def _finish(ctl: Control, stored: int, cost: float) -> Run:
    ctl.done()
    return Run(stored, cost, ctl.lines, ctl.keys)


# RUNS

def data_run(cell: dict, vdd: float, i: int, j: int) -> Run:
    """D->Q with the latch open: D rises, then falls."""
    data, enable, out = pins(cell)
    ctl, slew, load = Control(), SLEWS_NS[i], LOADS_PF[j]
    ramp, window = ramp_ns(slew), window_ns(slew, load)
    rise, fall = EDGE_NS, EDGE_NS + window
    ctl.run({enable: wave(vdd, []), data: wave(0, [(rise, vdd, ramp), (fall, 0, ramp)])},
            load, fall + window, arc_step_ns(slew, load))
    edge_measures(ctl, f"{data}_{i}_{j}_rise", data, out, vdd, "rise", rise, fall)
    edge_measures(ctl, f"{data}_{i}_{j}_fall", data, out, vdd, "fall", fall, fall + window)
    return _finish(ctl, 0, (fall + window) / arc_step_ns(slew, load))


def enable_run(cell: dict, vdd: float, sense: str, i: int, j: int) -> Run:
    """GATE->Q: the latch holds the other value, D is already at the new one, GATE rises."""
    data, enable, out = pins(cell)
    ctl, slew, load = Control(), SLEWS_NS[i], LOADS_PF[j]
    ramp, window = ramp_ns(slew), window_ns(slew, load)
    new = 1 if sense == "rise" else 0
    ctl.run({enable: wave(0, [(EDGE_NS, vdd, ramp)]), data: wave(new * vdd, [])},
            load, EDGE_NS + window, arc_step_ns(slew, load))
    edge_measures(ctl, f"{enable}_{i}_{j}_{sense}", enable, out, vdd, "rise",
                  EDGE_NS, EDGE_NS + window, out_sense=sense)
    return _finish(ctl, 1 - new, (EDGE_NS + window) / arc_step_ns(slew, load))


def capacitance_states(cell: dict) -> list:
    """(pin, levels of the other input, stored value) of each run. With the latch open the
    stored value follows D, so D has one state there."""
    data, enable, out = pins(cell)
    return [(data, {enable: 0}, 0), (data, {enable: 0}, 1), (data, {enable: 1}, 0),
            *[(enable, {data: level}, stored) for level in (0, 1) for stored in (0, 1)]]


def capacitance_runs(cell: dict, vdd: float) -> list:
    """Each input rises and falls at the kit's second slew in every state of the other input
    and the stored value."""
    data, enable, out = pins(cell)
    ramp = ramp_ns(CAPACITANCE_SLEW_NS)
    window = window_ns(CAPACITANCE_SLEW_NS, LOADS_PF[0])
    step = arc_step_ns(CAPACITANCE_SLEW_NS, LOADS_PF[0])
    rise, fall = EDGE_NS, EDGE_NS + window
    runs = []
    for pin, levels, stored in capacitance_states(cell):
        ctl = Control()
        sources = {pin: wave(0, [(rise, vdd, ramp), (fall, 0, ramp)])}
        sources.update({other: wave(level * vdd, []) for other, level in levels.items()})
        ctl.run(sources, LOADS_PF[0], fall + window, step)
        key = f"capacitance_{pin}_{state_name(levels, stored, out)}"
        current = f"i(v{pin.lower()})"
        ctl.measure(f"{key}_rise", f"integ {current} from={_at(rise)} to={_at(rise + ramp)}")
        ctl.measure(f"{key}_fall", f"integ {current} from={_at(fall)} to={_at(fall + ramp)}")
        ctl.measure(f"{key}_ystart", f"find v({out.lower()}) at={_at(rise)}")
        runs.append(_finish(ctl, stored, (fall + window) / step))
    return runs


def leakage_states(cell: dict) -> list:
    """(data, enable, stored) of the kit's when-conditions: Q = D while the latch is open."""
    return [(d, g, q) for d in (0, 1) for g in (0, 1) for q in (0, 1) if not g or q == d]


def state_name(levels: dict, stored: int, out: str) -> str:
    return "".join(f"{p}{v}" for p, v in levels.items()) + f"{out}{stored}"


def when(cell: dict, d: int, g: int, q: int) -> str:
    data, enable, out = pins(cell)
    return "&".join(p if v else f"!{p}" for p, v in ((data, d), (enable, g), (out, q)))


def leakage_runs(cell: dict, vdd: float) -> list:
    data, enable, out = pins(cell)
    runs = []
    for d, g, q in leakage_states(cell):
        run = Run(q, 1.0)
        run.lines += [f"alter @v{data.lower()}[pwl] = {wave(d * vdd, [])}",
                      f"alter @v{enable.lower()}[pwl] = {wave(g * vdd, [])}", "op"]
        key = f"leakage_{state_name({data: d, enable: g}, q, out)}"
        vectors = {"vdd": "i(vvdd)", out.lower(): f"v({out.lower()})"}
        high = [p.lower() for p, level in ((data, d), (enable, g)) if level]
        vectors.update({p: f"i(v{p})" for p in high})
        for name, vector in vectors.items():
            run.lines += [f"let value = {vector}", f'echo "{spice.RESULT} {key}_{name} $&value"']
            run.keys.append(f"{key}_{name}")
        run.lines.append("destroy all")
        runs.append(run)
    return runs


def constraint_run(cell: dict, vdd: float, key: str, kind: str, sense: str, index: tuple,
                   value: float, window: float = WINDOW_NS) -> Run:
    """One trial of a setup, hold or pulse-width search, with the times in ns. A setup or hold
    run starts with GATE = 1, so that its operating point is unique; a pulse run starts from
    the stored old value."""
    data, enable, out = pins(cell)
    old, new = (0, 1) if sense == "rise" else (1, 0)
    ctl = Control()
    if kind == "mpw":
        ramp = ramp_ns(CONSTRAINT_SLEWS_NS[index[0]])
        start, stop = LEAD_NS, LEAD_NS + value + ramp + window
        closed = LEAD_NS + ramp / 2 + value
        sources = {enable: pulse(LEAD_NS, value, ramp, vdd), data: wave(new * vdd, [])}
        step = constraint_step_ns(ramp, ramp)
    else:
        data_ramp = ramp_ns(CONSTRAINT_SLEWS_NS[index[0]])
        enable_ramp = ramp_ns(CONSTRAINT_SLEWS_NS[index[1]])
        offset = value if kind == "setup" else -value  # GATE's 50 % point less D's
        data_half = max(LEAD_NS + data_ramp / 2, LEAD_NS + enable_ramp / 2 - offset)
        closed = data_half + offset
        data_start, enable_start = data_half - data_ramp / 2, closed - enable_ramp / 2
        start = LEAD_NS
        stop = max(data_start + data_ramp, enable_start + enable_ramp) + window
        sources = {enable: wave(vdd, [(enable_start, 0, enable_ramp)]),
                   data: wave(old * vdd, [(data_start, new * vdd, data_ramp)])}
        step = constraint_step_ns(data_ramp, enable_ramp)
    ctl.run(sources, CONSTRAINT_LOAD_PF, stop, step)

    # Q at the ends, its extreme and any 50 % crossing back to the old value after GATE closes
    y = f"v({out.lower()})"
    ctl.measure(f"{key}_ystart", f"find {y} at={_at(start)}")
    ctl.measure(f"{key}_yend", f"find {y} at={_at(stop)}")
    ctl.measure(f"{key}_extreme", f"{'max' if new else 'min'} {y} from=0 to={_at(stop)}")
    back = "high[0,n-2] - high[1,n-1]" if new else "high[1,n-1] - high[0,n-2]"
    ctl.lines += [f"let high = {y} gt {vdd / 2:.6g}",
                  "let n = length(high)",
                  f"let back = vecmax(({back}) * (time[1,n-1] gt {_at(closed)}))",
                  f'echo "{spice.RESULT} {key}_back $&back"']
    ctl.keys.append(f"{key}_back")
    return _finish(ctl, old, stop / step)


def verdict(values: dict, key: str, kind: str, sense: str, vdd: float):
    """Pass of one constraint trial, or None while Q has not settled. Setup and pulse pass when
    Q ends at the new value and never crosses back after GATE closes; hold passes when Q never
    crosses towards the new value."""
    old, new = (0, 1) if sense == "rise" else (1, 0)
    start, end = _number(values, f"{key}_ystart") / vdd, _number(values, f"{key}_yend") / vdd
    if abs(start - old) > SETTLED:
        raise spice.SimulationError(f"{key}: Q starts at {start:.3f} VDD, not at {old}")
    if min(end, 1 - end) > SETTLED:
        return None
    if kind == "hold":
        extreme = _number(values, f"{key}_extreme") / vdd
        return extreme < 0.5 if new else extreme > 0.5
    return abs(end - new) <= SETTLED and _number(values, f"{key}_back") == 0


# PARTS

def split(runs: list, count: int) -> list:
    """(stored, runs) groups of similar cost, about count of them, each under one .nodeset."""
    total = sum(run.cost for run in runs)
    groups = []
    for stored in (0, 1):
        mine = sorted((r for r in runs if r.stored == stored), key=lambda r: -r.cost)
        if not mine:
            continue
        bins = [[] for _ in range(max(1, round(count * sum(r.cost for r in mine) / total)))]
        loads = [0.0] * len(bins)
        for run in mine:
            least = loads.index(min(loads))
            bins[least].append(run)
            loads[least] += run.cost
        groups += [(stored, b) for b in bins if b]
    return groups


def make_parts(label: str, name: str, cell: dict, corner, netlist, runs: list, count: int) -> list:
    parts = []
    for n, (stored, group) in enumerate(split(runs, count)):
        lines = [line for run in group for line in run.lines]
        keys = [key for run in group for key in run.keys]
        parts.append(spice.Part(f"{name}.{label}{n}", corner, [netlist],
                                circuit(name, cell, [nodeset(cell, stored)]), lines, keys))
    return parts


def parts(name: str, cell: dict, corner, netlist, count: int = 0) -> list:
    """The arcs, capacitances and leakages, split into about twice the workers' share of a
    corner, because the two stored values take unequal work."""
    vdd = corner.vdd
    grid = [(i, j) for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF))]
    runs = [data_run(cell, vdd, i, j) for i, j in grid]
    runs += [enable_run(cell, vdd, sense, i, j) for sense in ("rise", "fall") for i, j in grid]
    runs += capacitance_runs(cell, vdd) + leakage_runs(cell, vdd)
    share = count or math.ceil(spice.workers() / len(spice.corners()))
    return make_parts("part", name, cell, corner, netlist, runs, 2 * share)


# SEARCHES

@dataclass(frozen=True)
class Search:
    corner: spice.Corner
    name: str
    kind: str  # setup, hold or mpw
    sense: str  # of D, or of Q for a pulse
    index: tuple  # (D slew, GATE slew) or (GATE slew,)

    @property
    def key(self) -> str:
        return "_".join([self.kind, self.sense, *map(str, self.index)])


def wave_searches(corner, name: str, row: int) -> list:
    """The searches of one D slew (one GATE slew for a pulse), seeded from the row before."""
    columns = range(len(CONSTRAINT_SLEWS_NS))
    found = [Search(corner, name, kind, sense, (row, column))
             for kind in KINDS for sense in SENSES for column in columns]
    return found + [Search(corner, name, "mpw", sense, (row,)) for sense in SENSES]


def bracket(search: Search, done: dict) -> tuple:
    """Wide enough to hold any threshold on the first row; later rows start around the
    neighbour's result and move by the change in ramp."""
    row = search.index[0]
    ramps = [ramp_ns(s) for s in CONSTRAINT_SLEWS_NS]
    if row == 0:
        if search.kind == "mpw":
            return SHORTEST_PULSE_NS, ramps[0] + WINDOW_NS
        reach = ramps[0] + ramps[search.index[1]] + 1.0
        return -reach, reach
    seed = done[(search.corner.name, search.name,
                 Search(search.corner, search.name, search.kind, search.sense,
                        (row - 1, *search.index[1:])).key)][0]
    margin = 0.1 + ramps[row] - ramps[row - 1]
    low = seed - margin
    if search.kind == "mpw":
        low = max(low, SHORTEST_PULSE_NS)
    return low, seed + margin


def decide(trials: list, cells: dict, runner, share: int) -> list:
    """Verdict of each (search, value) trial. cells maps (corner, name) to (cell, netlist). A
    trial run next to the threshold can leave the latch undecided for nanoseconds at the slow
    corner, so one whose Q has not settled is run again with a window four times as long, at
    most EXTENSIONS times, and is an error after that."""
    verdicts, pending, window = [None] * len(trials), list(range(len(trials))), WINDOW_NS
    for _ in range(EXTENSIONS + 1):
        runs, where = {}, {}
        for n in pending:
            s, value = trials[n]
            cell, _ = cells[(s.corner.name, s.name)]
            run = constraint_run(cell, s.corner.vdd, f"{s.key}_t{n}", s.kind, s.sense, s.index,
                                 value, window)
            runs.setdefault((s.corner, s.name), []).append(run)
        batch = []
        for (corner, name), mine in runs.items():
            cell, netlist = cells[(corner.name, name)]
            for part in make_parts("search", name, cell, corner, netlist, mine, share):
                batch.append(part)
                where.update({key: (corner.name, part.name) for key in part.expected})
        results = runner(batch)

        for n in pending:
            s, value = trials[n]
            key = f"{s.key}_t{n}"
            verdicts[n] = verdict(results[where[f"{key}_yend"]], key, s.kind, s.sense, s.corner.vdd)
        pending = [n for n in pending if verdicts[n] is None]
        if not pending:
            return verdicts
        window *= 4
    s, value = trials[pending[0]]
    raise spice.SimulationError(f"{s.name} at {s.corner.name}: {s.key} at {value:.6g} ns leaves "
                                f"Q unsettled {window / 4:.6g} ns after the last edge")


def search(jobs: list, runner, count: int) -> dict:
    """Setup, hold and pulse width of every (corner, name, cell, netlist) job by bisection, one
    D slew row at a time; each round is one ngspice session per part, and runner(parts)
    returns (corner, part) -> values. Returns (corner, name.constraints) -> bracket ends."""
    cells = {(corner.name, name): (cell, netlist) for corner, name, cell, netlist in jobs}
    share = max(2, count // max(1, len(jobs)))
    done = {}
    for row in range(len(CONSTRAINT_SLEWS_NS)):
        searches = [s for corner, name, _, _ in jobs for s in wave_searches(corner, name, row)]
        brackets = [bracket(s, done) for s in searches]

        def check(trials):
            return decide([(searches[n], value) for n, value in trials], cells, runner, share)

        ends = bisect.search(brackets, check, STEPS, WIDENINGS if row else 0)
        for s, found in zip(searches, ends):
            done[(s.corner.name, s.name, s.key)] = found

    table = {}
    for (corner, name, key), (passing, failing) in done.items():
        values = table.setdefault((corner, f"{name}.constraints"), {})
        values.update({f"{key}_passing": passing, f"{key}_failing": failing})
    return table


# TABLES

def _number(values: dict, key: str) -> float:
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise spice.SimulationError(f"{key} is {value!r}, not a number")
    return float(value)


def _started(values: dict, key: str, vdd: float, level: int):
    start = _number(values, f"{key}_ystart") / vdd
    if abs(start - level) > SETTLED:
        raise spice.SimulationError(f"{key}: output at {start:.3f} VDD when the edge starts")


def _settled(values: dict, key: str, vdd: float, level: int):
    end = _number(values, f"{key}_yend") / vdd
    if abs(end - level) > SETTLED:
        raise spice.SimulationError(f"{key}: output at {end:.3f} VDD when the window closes")


def arc_tables(values: dict, pin: str, vdd: float, sense: str) -> dict:
    """cell_SENSE, SENSE_transition and SENSE_power of one arc, in ns and pJ."""
    level = 1 if sense == "rise" else 0
    delay, slew, energy = [], [], []
    for i, slew_ns in enumerate(SLEWS_NS):
        delay.append([]), slew.append([]), energy.append([])
        for j, load in enumerate(LOADS_PF):
            key = f"{pin}_{i}_{j}_{sense}"
            _started(values, key, vdd, 1 - level)
            _settled(values, key, vdd, level)
            for name in ("charge", "idle"):
                _number(values, f"{key}_{name}")
            delay[i].append(_number(values, f"{key}_delay") * 1e9)
            slew[i].append(_number(values, f"{key}_slew") * 1e9)
            energy[i].append(_energy_pj(values, key, vdd, load, window_ns(slew_ns, load), sense))
    return {f"cell_{sense}": delay, f"{sense}_transition": slew, f"{sense}_power": energy}


def capacitances(values: dict, cell: dict, vdd: float) -> dict:
    """Largest charge over swing in pF of each input over the states of the other input and the
    stored value."""
    data, enable, out = pins(cell)
    found = {}
    for pin, levels, stored in capacitance_states(cell):
        key = f"capacitance_{pin}_{state_name(levels, stored, out)}"
        _started(values, key, vdd, stored)
        rises, falls = found.setdefault(pin, ({}, {}))
        rises[key] = -_number(values, f"{key}_rise") / vdd * 1e12
        falls[key] = _number(values, f"{key}_fall") / vdd * 1e12
    return {pin: {"rise_capacitance": worst(found[pin][0])[1],
                  "fall_capacitance": worst(found[pin][1])[1]} for pin in (data, enable)}


def leakages(values: dict, cell: dict, vdd: float) -> dict:
    """Leakage in pW by the kit's when-condition, from VDD and the inputs held at VDD; the
    operating point must hold the stored value."""
    data, enable, out = pins(cell)
    table = {}
    for d, g, q in leakage_states(cell):
        key = f"leakage_{state_name({data: d, enable: g}, q, out)}"
        level = _number(values, f"{key}_{out.lower()}") / vdd
        if abs(level - q) > SETTLED:
            raise spice.SimulationError(f"{key}: Q at {level:.3f} VDD, not {q}")
        sources = ["vdd"] + [p.lower() for p, v in ((data, d), (enable, g)) if v]
        current = sum(_number(values, f"{key}_{source}") for source in sources)
        table[when(cell, d, g, q)] = -vdd * current * 1e12
    return table


def _bracket(values: dict, key: str) -> list:
    passing, failing = _number(values, f"{key}_passing"), _number(values, f"{key}_failing")
    if not 0 < passing - failing <= RESOLUTION_NS:
        raise spice.SimulationError(f"{key}: bracket [{passing:.6g}, {failing:.6g}] ns holds "
                                    f"no change within {RESOLUTION_NS} ns")
    return [passing, failing]


def constraints(values: dict, cell: dict) -> tuple:
    """Setup and hold of D to GATE's fall in ns, the least passing value of each search, and
    the final brackets as [passing, failing]."""
    data, enable, out = pins(cell)
    size = range(len(CONSTRAINT_SLEWS_NS))
    tables, brackets = {}, {}
    for kind, timing in KINDS.items():
        for sense, table in SENSES.items():
            ends = [[_bracket(values, f"{kind}_{sense}_{i}_{j}") for j in size] for i in size]
            brackets.setdefault(timing, {})[table] = ends
            tables.setdefault(timing, {})[table] = [[end[0] for end in row] for row in ends]
    return {data: tables}, {data: brackets}


def pulse_widths(values: dict, cell: dict) -> dict:
    """Least GATE high pulse that writes either value, in ns, at each GATE slew."""
    data, enable, out = pins(cell)
    widths = [worst({sense: _bracket(values, f"mpw_{sense}_{k}")[0] for sense in SENSES})[1]
              for k in range(len(CONSTRAINT_SLEWS_NS))]
    return {enable: {"rise_constraint": widths}}


@missing_values
def assemble(name: str, cell: dict, corner, results: dict) -> dict:
    """The cell's result from its parts' values; results maps part name to values."""
    vdd = corner.vdd
    data, enable, out = pins(cell)
    values = {}
    for part, found in results.items():
        doubled = sorted(values.keys() & found.keys())
        if doubled:
            raise spice.SimulationError(f"{part}: {doubled[0]} measured twice")
        values.update(found)

    arcs = [{"related_pin": data, "timing_sense": "positive_unate", "timing_type": "combinational",
             **arc_tables(values, data, vdd, "rise"), **arc_tables(values, data, vdd, "fall")},
            {"related_pin": enable, "timing_sense": "non_unate", "timing_type": "rising_edge",
             **arc_tables(values, enable, vdd, "rise"), **arc_tables(values, enable, vdd, "fall")}]
    tables, brackets = constraints(values, cell)
    return {"cell": name, "corner": corner.name, "vdd": vdd, "temp": corner.temp,
            "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF),
            "constraint_slews_ns": list(CONSTRAINT_SLEWS_NS),
            "function": cell["function"], "output": out,
            "latch": {"data_in": data, "enable": enable},
            "arcs": arcs,
            "pins": capacitances(values, cell, vdd),
            "leakage_pw": leakages(values, cell, vdd),
            "constraints": tables,
            "constraint_brackets": brackets,
            "min_pulse_width": pulse_widths(values, cell)}
