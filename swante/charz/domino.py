import itertools
import re

from .. import spice
from . import (CONSTRAINT_SLEWS_NS, LOADS_PF, SLEW_HIGH, SLEW_LOW, SLEWS_NS, missing_values,
               ramp_ns, worst)

CLOCK = "CLK"
CLOCK_RAMP_NS = ramp_ns(SLEWS_NS[0])
CAPACITANCE_SLEW_NS = SLEWS_NS[1]
SETTLED = 0.02

# falling-input setup on the constraint index, at the least load, where Y rises soonest
CONSTRAINT_LOAD_PF = LOADS_PF[0]
WRONG_Y = 0.1
BISECTION_STEPS = 12
SETUP_LEAD_NS = 0.1
SETUP_SETTLE_NS = 0.5


# CELL FACTS

def data_pins(cell: dict) -> list:
    pins = [p for p, d in cell["pins"].items() if d == "input" and p != CLOCK]
    if CLOCK not in cell["pins"]:
        raise ValueError("a domino cell needs a CLK input")
    return pins


def output_pin(cell: dict) -> str:
    outputs = [p for p, d in cell["pins"].items() if d == "output"]
    if len(outputs) != 1:
        raise ValueError(f"a domino cell has one output, not {outputs}")
    return outputs[0]


def dynamic_node(cell: dict) -> str:
    """The node that a CLK-gated pMOS precharges; an inverter's output of CLK is not one."""
    clocked = {d[key] for d in cell["devices"].values() if d["kind"] == "nmos" and
               d["g"] == CLOCK for key in ("d", "s")}
    nodes = {d["d"] for d in cell["devices"].values()
             if d["kind"] == "pmos" and d["g"] == CLOCK and d["d"] not in clocked}
    if len(nodes) != 1:
        raise ValueError(f"expected one precharged node, found {sorted(nodes)}")
    return nodes.pop()


def evaluate(function: str, levels: dict) -> bool:
    expression = re.sub(r"[A-Za-z_][A-Za-z0-9_]*",
                        lambda m: str(bool(levels[m.group(0)])), function)
    expression = expression.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    return bool(eval(expression, {"__builtins__": {}}))


def side_states(cell: dict, pin: str) -> list:
    """Levels of the other data pins under which pin, rising in evaluation, raises the output."""
    others = [p for p in data_pins(cell) if p != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, bits), **{CLOCK: 1})
        if evaluate(cell["function"], {**levels, pin: 1}) and \
                not evaluate(cell["function"], {**levels, pin: 0}):
            states.append(dict(zip(others, bits)))
    if not states:
        raise ValueError(f"{pin} never raises the output")
    return states


def clock_states(cell: dict) -> list:
    states = []
    for bits in itertools.product((0, 1), repeat=len(data_pins(cell))):
        levels = dict(zip(data_pins(cell), bits))
        if evaluate(cell["function"], {**levels, CLOCK: 1}):
            states.append(levels)
    return states


def state_name(levels: dict) -> str:
    return "".join(f"{p}{v}" for p, v in levels.items()) or "none"


def when(levels: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in levels.items())


# STIMULUS

def window_ns(slew_ns: float, load_pf: float) -> float:
    """Time from an input edge until the output has settled."""
    return 0.5 + 1.5 * ramp_ns(slew_ns) + 60.0 * load_pf


def step_ns(slew_ns: float, load_pf: float) -> float:
    """Largest time step: fine for a fast edge into a small load, coarser as the load grows."""
    return min(0.005, ramp_ns(slew_ns) / 10) + 0.05 * load_pf


def wave(start: float, edges) -> str:
    """PWL vector from a start level and (time ns, level, ramp ns) edges."""
    points, level = [(0.0, start)], start
    for time, new, ramp in edges:
        points += [(time, level), (time + ramp, new)]
        level = new
    return "[ " + " ".join(f"{t * 1e-9:.6e} {v:.6g}" for t, v in points) + " ]"


def circuit(name: str, cell: dict, extra=()) -> list:
    ports = cell["ports"].split()
    lines = [f"xdut {' '.join(p.lower() for p in ports)} {name}",
             "vvdd vdd 0 {vdd}",
             "vvss vss 0 0"]
    lines += [f"v{p.lower()} {p.lower()} 0 pwl(0 0 1 0)"
              for p, d in cell["pins"].items() if d == "input"]
    lines += [f"cl {output_pin(cell).lower()} 0 1f", *extra]
    return lines


class Control:
    """The .control lines of one deck and the keys they print."""

    def __init__(self):
        self.lines, self.keys = [], []

    def drive(self, sources: dict, load_pf: float):
        for pin, vector in sources.items():
            self.lines.append(f"alter @v{pin.lower()}[pwl] = {vector}")
        self.lines.append(f"alter cl = {load_pf * 1e-12:.6e}")

    def run(self, sources: dict, load_pf: float, stop_ns: float, step: float):
        """A transient that runs a little past stop_ns, so that a measure at stop_ns is inside."""
        self.drive(sources, load_pf)
        self.lines.append(f"tran {step * 1e-9:.4e} {(stop_ns + 0.1) * 1e-9:.6e}")

    def measure(self, key: str, statement: str):
        name = f"m{len(self.keys)}"
        self.lines += [f"meas tran {name} {statement}", f'echo "{spice.RESULT} {key} $&{name}"']
        self.keys.append(key)

    def done(self):
        self.lines.append("destroy all")


def _at(t_ns: float) -> str:
    return f"{t_ns * 1e-9:.6e}"


def edge_measures(ctl: Control, key: str, pin: str, out: str, vdd: float, sense: str,
                   start: float, end: float, out_sense: str = None):
    """Delay, slew, charge from VDD, leakage before and the output at both ends of an edge.
    The output moves as the input does unless out_sense says otherwise."""
    half, low, high = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    p, y = f"v({pin.lower()})", f"v({out.lower()})"
    out_sense = out_sense or sense
    ctl.measure(f"{key}_delay",
                f"trig {p} val={half:.6g} td={_at(start)} {sense}=1 "
                f"targ {y} val={half:.6g} td={_at(start)} {out_sense}=1")
    first, last = (low, high) if out_sense == "rise" else (high, low)
    ctl.measure(f"{key}_slew",
                f"trig {y} val={first:.6g} td={_at(start)} {out_sense}=1 "
                f"targ {y} val={last:.6g} td={_at(start)} {out_sense}=1")
    ctl.measure(f"{key}_charge", f"integ i(vvdd) from={_at(start)} to={_at(end)}")
    ctl.measure(f"{key}_idle", f"avg i(vvdd) from={_at(start - 0.2)} to={_at(start - 0.02)}")
    ctl.measure(f"{key}_ystart", f"find {y} at={_at(start)}")
    ctl.measure(f"{key}_yend", f"find {y} at={_at(end)}")


# PARTS

def clock_part(name, cell, corner, netlist) -> spice.Part:
    ctl, out, vdd = Control(), output_pin(cell), corner.vdd
    for levels in clock_states(cell):
        for i, slew in enumerate(SLEWS_NS):
            for j, load in enumerate(LOADS_PF):
                ramp, window = ramp_ns(slew), window_ns(slew, load)
                rise = 0.3
                fall = rise + window
                sources = {CLOCK: wave(0, [(rise, vdd, ramp), (fall, 0, ramp)])}
                sources.update({p: wave(v * vdd, []) for p, v in levels.items()})
                ctl.run(sources, load, fall + window, step_ns(slew, load))
                key = f"{CLOCK}_{state_name(levels)}_{i}_{j}"
                edge_measures(ctl, f"{key}_rise", CLOCK, out, vdd, "rise", rise, fall)
                edge_measures(ctl, f"{key}_fall", CLOCK, out, vdd, "fall", fall, fall + window)
                ctl.done()
    return spice.Part(f"{name}.{CLOCK}", corner, [netlist], circuit(name, cell), ctl.lines, ctl.keys)


def data_part(name, cell, corner, netlist, pin) -> spice.Part:
    ctl, out, vdd = Control(), output_pin(cell), corner.vdd
    for levels in side_states(cell, pin):
        for i, slew in enumerate(SLEWS_NS):
            for j, load in enumerate(LOADS_PF):
                ramp, window = ramp_ns(slew), window_ns(slew, load)
                edge = 0.6
                sources = {CLOCK: wave(0, [(0.1, vdd, CLOCK_RAMP_NS)]),
                           pin: wave(0, [(edge, vdd, ramp)])}
                sources.update({p: wave(v * vdd, []) for p, v in levels.items()})
                ctl.run(sources, load, edge + window, step_ns(slew, load))
                key = f"{pin}_{state_name(levels)}_{i}_{j}_rise"
                edge_measures(ctl, key, pin, out, vdd, "rise", edge, edge + window)
                ctl.done()
    return spice.Part(f"{name}.{pin}", corner, [netlist], circuit(name, cell), ctl.lines, ctl.keys)


def capacitance_part(name, cell, corner, netlist) -> spice.Part:
    """Charge over swing of each input during its ramp, in each state of the others. A data
    input only rises while CLK = 1, so its fall is taken in precharge. Charge after the ramp is
    left out, because the twin cell's inputs keep drawing current through their twins."""
    ctl, vdd = Control(), corner.vdd
    ramp = ramp_ns(CAPACITANCE_SLEW_NS)
    window = window_ns(CAPACITANCE_SLEW_NS, LOADS_PF[0])
    rise, fall = 0.6, 0.6 + window
    inputs = [p for p, d in cell["pins"].items() if d == "input"]
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            levels = dict(zip(others, bits))
            edges = [(rise, vdd, ramp)]
            if pin == CLOCK or not levels[CLOCK]:
                edges.append((fall, 0, ramp))
            sources = {pin: wave(0, edges)}
            for other, level in levels.items():
                early = [(0.1, vdd, CLOCK_RAMP_NS)] if other == CLOCK and level else []
                sources[other] = wave(0 if early else level * vdd, early)
            ctl.run(sources, LOADS_PF[0], fall + window, step_ns(CAPACITANCE_SLEW_NS, LOADS_PF[0]))
            key = f"{pin}_{state_name(levels)}"
            source = f"i(v{pin.lower()})"
            ctl.measure(f"{key}_rise", f"integ {source} from={_at(rise)} to={_at(rise + ramp)}")
            if len(edges) == 2:
                ctl.measure(f"{key}_fall", f"integ {source} from={_at(fall)} to={_at(fall + ramp)}")
            ctl.done()
    return spice.Part(f"{name}.capacitance", corner, [netlist], circuit(name, cell), ctl.lines,
                      ctl.keys)


def leakage_part(name, cell, corner, netlist) -> spice.Part:
    """Current of VDD and of each high input in every input state, by operating point, with the
    dynamic node set to the level that precharge and evaluation leave on it."""
    ctl, vdd = Control(), corner.vdd
    inputs = [p for p, d in cell["pins"].items() if d == "input"]
    node = dynamic_node(cell).lower()
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, bits))
        ctl.lines += [f"alter @v{pin.lower()}[pwl] = {wave(level * vdd, [])}"
                      for pin, level in levels.items()]
        ctl.lines.append("op")
        for source in ["vdd", *[p.lower() for p, level in levels.items() if level]]:
            key = f"{state_name(levels)}_{source}"
            ctl.lines += [f"let supply = i(v{source})", f'echo "{spice.RESULT} {key} $&supply"']
            ctl.keys.append(key)
        ctl.lines.append("destroy all")
    extra = [f".nodeset v(xdut.{node})={{vdd}}"]
    return spice.Part(f"{name}.leakage", corner, [netlist], circuit(name, cell, extra), ctl.lines,
                      ctl.keys)


# TABLES

def _energy_pj(values: dict, key: str, vdd: float, load_pf: float, window: float, sense: str):
    """Internal energy of one output edge: from VDD, less leakage and, on a rise, the charge
    that the load took from VDD."""
    supply = -vdd * values[f"{key}_charge"]
    idle = -vdd * values[f"{key}_idle"] * window * 1e-9
    load = 0.0
    if sense == "rise":
        load = load_pf * 1e-12 * vdd * (values[f"{key}_yend"] - values[f"{key}_ystart"])
    return (supply - idle - load) * 1e12


def _settled(values: dict, key: str, vdd: float, sense: str):
    end = values[f"{key}_yend"] / vdd
    if (sense == "rise" and end < 1 - SETTLED) or (sense == "fall" and end > SETTLED):
        raise spice.SimulationError(f"{key}: output at {end:.3f} VDD when the window closes")


def arc_tables(values: dict, prefix: str, states: list, vdd: float, sense: str) -> dict:
    """cell_SENSE, SENSE_transition and SENSE_power tables in ns and pJ. At each point the
    delay and slew are the slowest side state's, the energy the highest of any state."""
    delay, slew, energy = [], [], []
    for i, slew_ns in enumerate(SLEWS_NS):
        delay.append([]), slew.append([]), energy.append([])
        for j, load in enumerate(LOADS_PF):
            delays, energies = {}, {}
            for levels in states:
                key = f"{prefix}_{state_name(levels)}_{i}_{j}_{sense}"
                _settled(values, key, vdd, sense)
                delays[key] = values[f"{key}_delay"] * 1e9
                energies[key] = _energy_pj(values, key, vdd, load, window_ns(slew_ns, load), sense)
            slowest, value = worst(delays)
            delay[i].append(value)
            slew[i].append(values[f"{slowest}_slew"] * 1e9)
            energy[i].append(worst(energies)[1])
    return {f"cell_{sense}": delay, f"{sense}_transition": slew, f"{sense}_power": energy}


def capacitances(values: dict, cell: dict, vdd: float) -> dict:
    """Largest charge over swing of each input, in pF, over the states of the others."""
    pins = {}
    inputs = [p for p, d in cell["pins"].items() if d == "input"]
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        rises, falls = {}, {}
        for bits in itertools.product((0, 1), repeat=len(others)):
            key = f"{pin}_{state_name(dict(zip(others, bits)))}"
            if f"{key}_rise" in values:
                rises[key] = -values[f"{key}_rise"] / vdd * 1e12
            if f"{key}_fall" in values:
                falls[key] = values[f"{key}_fall"] / vdd * 1e12
        if not rises or not falls:
            raise spice.SimulationError(f"{pin}: no charge measured on a rise or a fall")
        pins[pin] = {"rise_capacitance": worst(rises)[1], "fall_capacitance": worst(falls)[1]}
    return pins


def leakages(values: dict, cell: dict, vdd: float) -> dict:
    """Leakage power in pW by Liberty when-condition: what VDD and the inputs held at VDD give."""
    inputs = [p for p, d in cell["pins"].items() if d == "input"]
    table = {}
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, bits))
        sources = ["vdd", *[p.lower() for p, level in levels.items() if level]]
        current = sum(values[f"{state_name(levels)}_{source}"] for source in sources)
        table[when(levels)] = -vdd * current * 1e12
    return table


def setup_step_ns(slew_ns: float) -> float:
    """Largest time step of a setup run. Against runs at a quarter of it or less, the
    swante_dom_and2_1 table at tt moved by at most 2.4 ps and 1.1 %."""
    return min(0.05, 0.005 + ramp_ns(slew_ns) / 10)


def setup_part(name, cell, corner, netlist, pin, levels, column) -> spice.Part:
    """Latest fall of a data input before CLK rises, at each data slew of the constraint index
    and CLK slew `column`, by bisection on the time from the input's 50 % point to CLK's. At the
    right end the input is low before CLK starts to rise. At the wrong end it starts to fall
    when Y, with the input held high, crosses 50 %, so Y has already passed 10 % VDD. A trial
    ends 0.5 ns after the later of the input's fall and CLK's start: with the input low, the
    rest of CLK's ramp cannot raise Y."""
    ctl, out, vdd = Control(), output_pin(cell).lower(), corner.vdd
    clock_ramp = ramp_ns(CONSTRAINT_SLEWS_NS[column])
    sides = {p: wave(v * vdd, []) for p, v in levels.items()}
    prefix = f"{pin}_{state_name(levels)}"

    # Y's 50 % point after CLK starts, the input held high
    clock = wave(0, [(SETUP_LEAD_NS, vdd, clock_ramp)])
    longest = SETUP_LEAD_NS + clock_ramp + window_ns(CONSTRAINT_SLEWS_NS[column], CONSTRAINT_LOAD_PF)
    ctl.run({CLOCK: clock, pin: wave(vdd, []), **sides}, CONSTRAINT_LOAD_PF, longest,
            setup_step_ns(CONSTRAINT_SLEWS_NS[column]))
    ctl.measure(f"{prefix}_{column}_clock_delay",
                f"trig v(clk) val={vdd / 2:.6g} rise=1 targ v({out}) val={vdd / 2:.6g} rise=1")
    ctl.lines.append(f"set delay = $&m{len(ctl.keys) - 1}")
    ctl.done()
    ctl.lines.append(f"let after = $delay + {clock_ramp * 0.5e-9:.6e}")

    for row, slew in enumerate(CONSTRAINT_SLEWS_NS):
        key = f"{prefix}_{row}_{column}"
        data_ramp = ramp_ns(slew)
        clock_start = SETUP_LEAD_NS + data_ramp
        clock_half = clock_start + clock_ramp / 2
        clock = wave(0, [(clock_start, vdd, clock_ramp)])
        step = setup_step_ns(min(slew, CONSTRAINT_SLEWS_NS[column]))
        ctl.lines += [f"let right = {(data_ramp + clock_ramp) * 0.5e-9:.6e}",
                      f"let wrong = {(clock_ramp - data_ramp) * 0.5e-9:.6e} - after"]
        for label, offset in (("right", "right"), ("wrong", "wrong"),
                              *[("step", "middle")] * BISECTION_STEPS):
            if label == "step":
                ctl.lines.append("let middle = (right + wrong) / 2")
            ctl.lines += [f"let start = {clock_half * 1e-9:.6e} - {offset} - {data_ramp * 0.5e-9:.6e}",
                          f"let end = start + {data_ramp * 1e-9:.6e}",
                          f"let late = end - {clock_start * 1e-9:.6e}",
                          f"let stop = {(clock_start + SETUP_SETTLE_NS) * 1e-9:.6e} + (late + abs(late)) / 2"]
            falling = f"[ 0 {vdd:.6g} $&start {vdd:.6g} $&end 0 ]"
            ctl.drive({CLOCK: clock, pin: falling, **sides}, CONSTRAINT_LOAD_PF)
            ctl.lines += [f"tran {step * 1e-9:.4e} $&stop",
                          f"meas tran peak max v({out}) from={_at(clock_start)} to=$&stop"]
            if label == "step":
                ctl.lines += [f"if peak > {WRONG_Y * vdd:.6g}",
                              "let wrong = middle",
                              "else",
                              "let right = middle",
                              "end"]
            else:
                ctl.lines.append(f'echo "{spice.RESULT} {key}_{label}_peak $&peak"')
                ctl.keys.append(f"{key}_{label}_peak")
            ctl.done()
        ctl.lines.append(f'echo "{spice.RESULT} {key}_setup $&right"')
        ctl.keys.append(f"{key}_setup")
    return spice.Part(f"{name}.setup_{prefix}_{column}", corner, [netlist], circuit(name, cell),
                      ctl.lines, ctl.keys)


def setup_parts(name, cell, corner, netlist) -> list:
    return [setup_part(name, cell, corner, netlist, pin, levels, column)
            for pin in data_pins(cell) for levels in side_states(cell, pin)
            for column in range(len(CONSTRAINT_SLEWS_NS))]


def constraints(results: dict, name: str, cell: dict, vdd: float) -> dict:
    """Falling-input constraints in ns. The setup is a table over the data pin's slew (rows) and
    CLK's (columns), the largest over the side states at each point. The hold to CLK's fall is
    0 at the 50 % points: Y falls with CLK whenever the input falls, so the limit is the
    function's (an input that falls while CLK = 1 leaves Y = 1)."""
    table = {}
    size = len(CONSTRAINT_SLEWS_NS)
    for pin in data_pins(cell):
        setup = [[None] * size for _ in range(size)]
        for row in range(size):
            for column in range(size):
                setups = {}
                for levels in side_states(cell, pin):
                    prefix = f"{pin}_{state_name(levels)}"
                    values = results[f"{name}.setup_{prefix}_{column}"]
                    key = f"{prefix}_{row}_{column}"
                    if values[f"{key}_right_peak"] > WRONG_Y * vdd or \
                            values[f"{key}_wrong_peak"] < WRONG_Y * vdd:
                        raise spice.SimulationError(f"{key}: the setup bracket holds no boundary")
                    setups[key] = values[f"{key}_setup"] * 1e9
                setup[row][column] = worst(setups)[1]
        table[pin] = {"setup_rising": setup, "hold_falling": 0.0}
    return table


def parts(name: str, cell: dict, corner, netlist) -> list:
    return [clock_part(name, cell, corner, netlist),
            *[data_part(name, cell, corner, netlist, pin) for pin in data_pins(cell)],
            capacitance_part(name, cell, corner, netlist),
            leakage_part(name, cell, corner, netlist),
            *setup_parts(name, cell, corner, netlist)]


@missing_values
def assemble(name: str, cell: dict, corner, results: dict) -> dict:
    """The cell's tables from its parts' values; results maps part name to values."""
    vdd = corner.vdd
    clock = results[f"{name}.{CLOCK}"]
    arcs = [{"related_pin": CLOCK, "timing_sense": "positive_unate", "timing_type": "combinational",
             **arc_tables(clock, CLOCK, clock_states(cell), vdd, "rise"),
             **arc_tables(clock, CLOCK, clock_states(cell), vdd, "fall")}]
    for pin in data_pins(cell):
        arcs.append({"related_pin": pin, "timing_sense": "positive_unate",
                     "timing_type": "combinational_rise",
                     **arc_tables(results[f"{name}.{pin}"], pin, side_states(cell, pin), vdd, "rise")})
    return {"cell": name, "corner": corner.name, "vdd": vdd, "temp": corner.temp,
            "constraints": constraints(results, name, cell, vdd),
            "constraint_slews_ns": list(CONSTRAINT_SLEWS_NS),
            "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF),
            "function": cell["function"], "output": output_pin(cell), "arcs": arcs,
            "pins": capacitances(results[f"{name}.capacitance"], cell, vdd),
            "leakage_pw": leakages(results[f"{name}.leakage"], cell, vdd)}
