import itertools
import re

import pytest

from swante import cells, charz, spice
from swante.charz import CONSTRAINT_SLEWS_NS, LOADS_PF, SLEWS_NS, domino

VDD = 1.2
OR_CELL = {"pins": {"A": "input", "B": "input", "CLK": "input", "Y": "output"},
           "function": "CLK & (A | B)"}


@pytest.fixture(scope="module")
def and2():
    return cells.cells()["swante_dom_and2_1"]


# RAMP AND WORST

def test_ramp():
    assert charz.ramp_ns(0.6) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("values, pick, expected", [
    ({"a": 1, "b": 2}, max, ("b", 2)),
    ({"a": 2, "b": 1}, max, ("a", 2)),
    ({"a": 1, "b": 2}, min, ("a", 1)),
    ({"a": 2, "b": 1}, min, ("b", 1)),
    ({"a": 3, "b": 3}, max, ("a", 3)),
    ({"a": 3, "b": 3}, min, ("a", 3)),
])
def test_worst(values, pick, expected):
    assert charz.worst(values, pick) == expected


def test_worst_empty():
    with pytest.raises(ValueError):
        charz.worst({})


# CELL FACTS

def test_domino_facts(and2):
    assert domino.data_pins(and2) == ["A", "B"]
    assert domino.output_pin(and2) == "Y"
    assert domino.dynamic_node(and2) == "X"
    assert domino.side_states(and2, "A") == [{"B": 1}]
    assert domino.clock_states(and2) == [{"A": 1, "B": 1}]


def test_side_states_or():
    assert domino.side_states(OR_CELL, "A") == [{"B": 0}]


def test_two_precharged_nodes(and2):
    devices = dict(and2["devices"])
    devices["MP_PRE2"] = dict(devices["MP_PRE"], d="Z")
    with pytest.raises(ValueError, match="one precharged node"):
        domino.dynamic_node({**and2, "devices": devices})


def test_no_clock():
    cell = {"pins": {"A": "input", "B": "input", "Y": "output"}, "function": "A & B"}
    with pytest.raises(ValueError, match="CLK"):
        domino.data_pins(cell)


# ARC TABLES

def fill(values, prefix, levels, sense, delay, slew, charge):
    ystart, yend = (0.0, VDD) if sense == "rise" else (VDD, 0.0)
    for i, j in itertools.product(range(len(SLEWS_NS)), range(len(LOADS_PF))):
        key = f"{prefix}_{domino.state_name(levels)}_{i}_{j}_{sense}"
        values.update({f"{key}_delay": delay, f"{key}_slew": slew, f"{key}_charge": charge,
                       f"{key}_idle": 0.0, f"{key}_ystart": ystart, f"{key}_yend": yend})
    return values


def two_states(sense, slow_first):
    states = [{"A": 0, "B": 1}, {"A": 1, "B": 0}]
    slow, fast = (states[0], states[1]) if slow_first else (states[1], states[0])
    values = fill({}, "CLK", slow, sense, 3e-10, 2e-10, -10e-15)
    fill(values, "CLK", fast, sense, 1e-10, 5e-11, -20e-15)
    return values, states


@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("slow_first", [True, False])
def test_arc_tables_worst(sense, slow_first):
    values, states = two_states(sense, slow_first)
    tables = domino.arc_tables(values, "CLK", states, VDD, sense)
    for i, j in itertools.product(range(len(SLEWS_NS)), range(len(LOADS_PF))):
        load = LOADS_PF[j] * VDD * VDD if sense == "rise" else 0.0
        assert tables[f"cell_{sense}"][i][j] == pytest.approx(0.3)
        assert tables[f"{sense}_transition"][i][j] == pytest.approx(0.2)
        assert tables[f"{sense}_power"][i][j] == pytest.approx(VDD * 20e-15 * 1e12 - load)


def test_arc_tables_missing_delay():
    values, states = two_states("rise", True)
    del values["CLK_A1B0_3_4_rise_delay"]
    with pytest.raises(KeyError):
        domino.arc_tables(values, "CLK", states, VDD, "rise")


@pytest.mark.parametrize("sense, fraction, settled", [
    ("rise", 0.979, False), ("rise", 0.981, True),
    ("fall", 0.021, False), ("fall", 0.019, True),
])
def test_settling(sense, fraction, settled):
    levels = {"A": 1, "B": 1}
    values = fill({}, "CLK", levels, sense, 1e-10, 5e-11, -10e-15)
    values["CLK_A1B1_6_6_" + sense + "_yend"] = fraction * VDD
    if settled:
        domino.arc_tables(values, "CLK", [levels], VDD, sense)
    else:
        with pytest.raises(spice.SimulationError, match="when the window closes"):
            domino.arc_tables(values, "CLK", [levels], VDD, sense)


@pytest.mark.parametrize("sense, load", [("rise", 0.01e-12 * 1.2 * 1.2), ("fall", 0.0)])
def test_energy_by_hand(sense, load):
    values = {"k_charge": -10e-15, "k_idle": -1e-10, "k_ystart": 0.0, "k_yend": 1.2}
    expected = (1.2 * 10e-15 - 1.2 * 1e-10 * 2e-9 - load) * 1e12
    assert domino._energy_pj(values, "k", 1.2, 0.01, 2.0, sense) == pytest.approx(expected, rel=1e-9)


# CAPACITANCE AND LEAKAGE

def charges(low_first):
    values = {}
    for pin, first, second in [("A", "B0CLK0", "B1CLK0"), ("B", "A0CLK0", "A1CLK0"),
                               ("CLK", "A0B0", "A1B1")]:
        rise, fall = ([1e-15, 2e-15], [3e-15, 4e-15]) if low_first else ([2e-15, 1e-15], [4e-15, 3e-15])
        values.update({f"{pin}_{first}_rise": -rise[0] * VDD, f"{pin}_{second}_rise": -rise[1] * VDD,
                       f"{pin}_{first}_fall": fall[0] * VDD, f"{pin}_{second}_fall": fall[1] * VDD})
    return values


@pytest.mark.parametrize("low_first", [True, False])
def test_capacitances(and2, low_first):
    pins = domino.capacitances(charges(low_first), and2, VDD)
    assert set(pins) == {"A", "B", "CLK"}
    for pin in pins.values():
        assert pin["rise_capacitance"] == pytest.approx(0.002)
        assert pin["fall_capacitance"] == pytest.approx(0.004)


def test_capacitance_is_taken_over_the_ramp(and2):
    corner = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
    part = domino.capacitance_part("swante_dom_and2_1", and2, corner, "x.spice")
    ramp = domino.ramp_ns(domino.CAPACITANCE_SLEW_NS)
    window = domino.window_ns(domino.CAPACITANCE_SLEW_NS, domino.LOADS_PF[0])
    spans = [tuple(float(t) for t in re.findall(r"(?:from|to)=(\S+)", line))
             for line in part.control if " integ " in line]
    assert len(spans) == 20
    # the rise from 0.6 ns, the fall one window later, each for its ramp alone
    wanted = [(0.6, 0.6 + ramp), (0.6 + window, 0.6 + window + ramp)]
    assert sorted({span for span in spans}) == [
        (pytest.approx(start * 1e-9, rel=1e-5), pytest.approx(end * 1e-9, rel=1e-5))
        for start, end in wanted]


def test_capacitance_no_fall(and2):
    values = {k: v for k, v in charges(True).items() if not (k.startswith("B_") and "_fall" in k)}
    with pytest.raises(spice.SimulationError, match="B: no charge"):
        domino.capacitances(values, and2, VDD)


def currents():
    values = {}
    for bits in itertools.product((0, 1), repeat=3):
        state = domino.state_name(dict(zip(["A", "B", "CLK"], bits)))
        values.update({f"{state}_vdd": -1e-12, f"{state}_a": -2e-12, f"{state}_b": -4e-12,
                       f"{state}_clk": -8e-12})
    return values


def test_leakages(and2):
    table = domino.leakages(currents(), and2, VDD)
    assert len(table) == 8
    assert table["A&!B&CLK"] == pytest.approx(VDD * (1 + 2 + 8))
    assert table["!A&!B&!CLK"] == pytest.approx(VDD * 1)
    assert table["A&B&CLK"] == pytest.approx(VDD * (1 + 2 + 4 + 8))


def test_leakage_missing(and2):
    values = currents()
    del values["A1B0CLK1_clk"]
    with pytest.raises(KeyError):
        domino.leakages(values, and2, VDD)


# DECKS

def test_parts(and2):
    corner = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
    parts = domino.parts("swante_dom_and2_1", and2, corner, "swante_dom_and2_1.spice")
    counts = {p.name.split(".")[1]: (len(p.expected), sum(l.startswith("tran ") for l in p.control))
              for p in parts}
    points = len(SLEWS_NS) * len(LOADS_PF)
    rows = len(CONSTRAINT_SLEWS_NS)
    setup = (1 + 3 * rows, 1 + rows * (2 + domino.BISECTION_STEPS))
    assert counts == {"CLK": (points * 12, points), "A": (points * 6, points),
                      "B": (points * 6, points), "capacitance": (20, 12), "leakage": (20, 0),
                      **{f"setup_{pin}_{side}1_{column}": setup for pin, side in (("A", "B"), ("B", "A"))
                         for column in range(rows)}}
    leakage = parts[2 + 2]
    assert ".nodeset v(xdut.x)={vdd}" in leakage.circuit
    assert sum(l == "op" for l in leakage.control) == 8


def test_assemble_missing_value_fails(and2):
    corner = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
    with pytest.raises(spice.SimulationError, match="no value"):
        domino.assemble("swante_dom_and2_1", and2, corner, {"swante_dom_and2_1.CLK": {}})


# FALLING-INPUT CONSTRAINTS

AND3_OR = {"pins": {"A": "input", "B": "input", "C": "input", "CLK": "input", "Y": "output"},
           "function": "CLK & A & (B | C)"}


NAME = "swante_and3_or"
SIZE = len(CONSTRAINT_SLEWS_NS)


def setups(first, second, right=0.0, wrong=1.2):
    """Setup results of every part: A's side states B0C1 and B1C0 take first and second at row
    1, column 2; elsewhere a point's value tells its row and column apart."""
    results = {}
    for pin in ("A", "B", "C"):
        for levels in domino.side_states(AND3_OR, pin):
            prefix = f"{pin}_{domino.state_name(levels)}"
            for column in range(SIZE):
                values = results.setdefault(f"{NAME}.setup_{prefix}_{column}", {})
                values[f"{prefix}_{column}_clock_delay"] = 4e-10
                for row in range(SIZE):
                    key = f"{prefix}_{row}_{column}"
                    setup = -(0.5 + row / 10 + column / 100) * 1e-9
                    if (row, column) == (1, 2) and prefix == "A_B0C1":
                        setup = first
                    elif (row, column) == (1, 2) and prefix == "A_B1C0":
                        setup = second
                    values.update({f"{key}_setup": setup, f"{key}_right_peak": right,
                                   f"{key}_wrong_peak": wrong})
    return results


@pytest.mark.parametrize("first, second", [(-0.3e-9, -0.2e-9), (-0.2e-9, -0.3e-9)])
def test_setup_is_the_largest(first, second):
    table = domino.constraints(setups(first, second), NAME, AND3_OR, VDD)
    assert table["A"]["setup_rising"][1][2] == pytest.approx(-0.2)
    assert table["A"]["hold_falling"] == 0.0
    assert table["B"]["setup_rising"][1][2] == pytest.approx(-0.62)


def test_setup_rows_are_data_slews():
    table = domino.constraints(setups(-0.3e-9, -0.2e-9), NAME, AND3_OR, VDD)
    assert table["C"]["setup_rising"][3][0] == pytest.approx(-0.8)
    assert table["C"]["setup_rising"][0][3] == pytest.approx(-0.53)
    assert len(table["C"]["setup_rising"]) == SIZE
    assert all(len(row) == SIZE for row in table["C"]["setup_rising"])


def test_setup_part_missing_fails():
    results = setups(-0.3e-9, -0.2e-9)
    del results[f"{NAME}.setup_B_A1C0_3"]
    with pytest.raises(KeyError):
        domino.constraints(results, NAME, AND3_OR, VDD)


# The right end puts the input at 0 V when CLK starts to rise; the wrong end starts its fall
# where Y crosses 50 % with the input high, 0.3 ns after CLK starts in this hand case.
def test_setup_bracket_ends(and2):
    corner = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
    part = domino.setup_part("swante_dom_and2_1", and2, corner, "netlist.spice", "A", {"B": 1}, 1)
    lines = part.control
    first = lines.index("let after = $delay + 4.303000e-10")
    right, wrong = lines[first + 1], lines[first + 2]
    assert right == f"let right = {(0.031 + 0.8606) * 0.5e-9:.6e}"
    assert wrong == f"let wrong = {(0.8606 - 0.031) * 0.5e-9:.6e} - after"
    data_ramp, clock_ramp, after = 0.031, 0.8606, 0.3
    clock_start = domino.SETUP_LEAD_NS + data_ramp
    clock_half = clock_start + clock_ramp / 2
    for offset, fall_start in (((data_ramp + clock_ramp) / 2, clock_start - data_ramp),
                               ((clock_ramp - data_ramp) / 2 - after, clock_start + after)):
        assert clock_half - offset - data_ramp / 2 == pytest.approx(fall_start)


@pytest.mark.parametrize("right, wrong, holds", [
    (0.119, 0.121, True), (0.121, 1.2, False), (0.0, 0.119, False)])
def test_setup_bracket(right, wrong, holds):
    values = setups(-0.3e-9, -0.2e-9, right, wrong)
    if holds:
        domino.constraints(values, NAME, AND3_OR, VDD)
    else:
        with pytest.raises(spice.SimulationError, match="bracket"):
            domino.constraints(values, NAME, AND3_OR, VDD)
