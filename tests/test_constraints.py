from pathlib import Path

import pytest

from swante import cells, charz, liberty_reader, spice

pytestmark = pytest.mark.characterised

DOMINO = [name for name, cell in cells.cells().items() if cell["family"] == "domino"]
FASTEST = charz.CONSTRAINT_SLEWS_NS[0]
LIGHT_PF, HEAVY_PF = charz.LOADS_PF[0], charz.LOADS_PF[-1]
SLEW_NS, LOAD_PF = 0.3294, 0.0648


def netlist(cell):
    path = Path("build/extracted") / f"{cell}.spice"
    assert path.is_file(), "no extracted netlist: run make lib first"
    return path


def setup_table(corner, cell, pin):
    library = liberty_reader.read(Path("build/lib") / f"swante_{corner.name}.lib")
    arcs = [g for g in liberty_reader.pin(liberty_reader.cell(library, cell), pin).find("timing")
            if g.attributes.get("timing_type") == "non_seq_setup_rising"]
    assert len(arcs) == 1, f"{pin}: {len(arcs)} setup arcs"
    data_slews, clock_slews, values = liberty_reader.table(arcs[0], "fall_constraint", library)
    assert tuple(data_slews) == tuple(clock_slews) == charz.CONSTRAINT_SLEWS_NS
    return values


def setup_ns(corner, cell, pin, row, column):
    """The Liberty's falling-input setup of pin at data slew index row and CLK slew index column."""
    return setup_table(corner, cell, pin)[row][column]


def interpolated_ns(values, data_slew, clock_slew):
    slews = charz.CONSTRAINT_SLEWS_NS
    return liberty_reader.interpolate(slews, slews, values, data_slew, clock_slew)


def tolerance_ns(setup):
    return max(0.002, 0.05 * abs(setup))


# A deck written apart from the characteriser. The other input is high, CLK rises once, and
# the pin falls `offset` ns before CLK's 50 % point (after it when negative). Each trial
# returns the peak of Y; above 10 % VDD is a wrong Y.
def peaks(tmp_path, corner, cell, pin, data_slew, clock_slew, trials):
    vdd = corner.vdd
    data_ramp, clock_ramp = charz.ramp_ns(data_slew), charz.ramp_ns(clock_slew)
    clock_start = 0.2 + data_ramp + max(0.0, *(offset for _, offset, _ in trials))
    clock_half = clock_start + clock_ramp / 2
    other = "B" if pin == "A" else "A"
    circuit = [f"xdut y a b clk vdd vss {cell}", f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
               f"v{other.lower()} {other.lower()} 0 {vdd}",
               f"vclk clk 0 pwl(0 0 {clock_start:.6f}n 0 {clock_start + clock_ramp:.6f}n {vdd})",
               f"v{pin.lower()} {pin.lower()} 0 pwl(0 {vdd} 1 {vdd})",
               "cl y 0 1f"]
    control, expected = [], []
    for label, offset, load in trials:
        fall = clock_half - offset - data_ramp / 2
        stop = max(clock_start + clock_ramp, fall + data_ramp) + 2.0
        step = min(0.001, data_ramp / 20, clock_ramp / 20)
        control += [f"alter @v{pin.lower()}[pwl] = [ 0 {vdd} {fall:.6f}e-9 {vdd} "
                    f"{fall + data_ramp:.6f}e-9 0 ]",
                    f"alter cl = {load * 1e-12:.6e}",
                    f"tran {step:.6f}n {stop:.6f}n",
                    f"meas tran peak max v(y) from={clock_start:.6f}n to={stop:.6f}n",
                    f'echo "R {label} $&peak"', "destroy all"]
        expected.append(label)
    part = spice.Part(f"setup_{cell}_{pin}", corner, [netlist(cell)], circuit, control, expected)
    return spice.run(part, tmp_path / "run", spice.kit())


# At the fastest slews of the constraint index and the least load, a fall one tolerance
# before the Liberty's setup leaves Y low and one tolerance after gives a wrong Y. The same
# early fall also leaves Y low at the largest load.
@pytest.mark.parametrize("corner", spice.corners(), ids=lambda c: c.name)
@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("cell", DOMINO)
def test_setup_at_fastest_slews(tmp_path, corner, cell, pin):
    setup = setup_ns(corner, cell, pin, 0, 0)
    tolerance = tolerance_ns(setup)
    found = peaks(tmp_path, corner, cell, pin, FASTEST, FASTEST,
                  [("early", setup + tolerance, LIGHT_PF), ("late", setup - tolerance, LIGHT_PF),
                   ("heavy", setup + tolerance, HEAVY_PF)])
    wrong = 0.1 * corner.vdd
    assert found["early"] < wrong, f"{pin} falls inside the Liberty's setup and Y is wrong: {found}"
    assert found["late"] > wrong, f"{pin} falls past the Liberty's setup and Y stays right: {found}"
    assert found["heavy"] < wrong, f"at {HEAVY_PF} pF, {pin} inside the setup gives a wrong Y: {found}"


# Between the table's points STA interpolates: at slews of 0.3294 ns on both pins, the fall
# one tolerance before the interpolated setup leaves Y low.
@pytest.mark.parametrize("corner", spice.corners(), ids=lambda c: c.name)
@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("cell", DOMINO)
def test_setup_between_points(tmp_path, corner, cell, pin):
    setup = interpolated_ns(setup_table(corner, cell, pin), SLEW_NS, SLEW_NS)
    found = peaks(tmp_path, corner, cell, pin, SLEW_NS, SLEW_NS,
                  [("early", setup + tolerance_ns(setup), LIGHT_PF)])
    assert found["early"] < 0.1 * corner.vdd, f"interpolated setup {setup:.4f} ns: {found}"


# A point inside the table, with unequal data and CLK slews, so that a table written with its
# indices swapped would be off by more than the tolerance.
@pytest.mark.parametrize("corner", spice.corners(), ids=lambda c: c.name)
def test_setup_inside_the_table(tmp_path, corner):
    cell, pin, row, column = "swante_dom_and2_1", "A", 0, 3
    setup = setup_ns(corner, cell, pin, row, column)
    assert abs(setup - setup_ns(corner, cell, pin, column, row)) > 2 * tolerance_ns(setup)
    tolerance = tolerance_ns(setup)
    found = peaks(tmp_path, corner, cell, pin, charz.CONSTRAINT_SLEWS_NS[row],
                  charz.CONSTRAINT_SLEWS_NS[column],
                  [("early", setup + tolerance, LIGHT_PF), ("late", setup - tolerance, LIGHT_PF)])
    assert found["early"] < 0.1 * corner.vdd < found["late"], found


# swante_dom_and2_1 at tt with 18.6 ps edges and 1 fF: A falling 200 ps after CLK's 50 % point
# leaves Y at 1, so the Liberty must ask for an earlier fall than that.
def test_late_fall_at_fast_edges():
    corner = next(c for c in spice.corners() if c.name == "typ_1p20V_25C")
    assert setup_ns(corner, "swante_dom_and2_1", "A", 0, 0) > -0.200


def test_late_fall_at_fast_edges_gives_a_wrong_y(tmp_path):
    corner = next(c for c in spice.corners() if c.name == "typ_1p20V_25C")
    found = peaks(tmp_path, corner, "swante_dom_and2_1", "A", FASTEST, FASTEST,
                  [("late", -0.200, LIGHT_PF)])
    assert found["late"] > 0.9 * corner.vdd, found


# Y falls with CLK wherever the input's fall lies, so the hold of 0 is the function's limit and
# no physical one. CLK rises at 0.5 ns and falls from 3 ns, the pin falls from 2 ns before to
# 0.3 ns after CLK's 50 % point.
@pytest.mark.parametrize("corner", spice.corners(), ids=lambda c: c.name)
def test_hold_has_no_physical_limit(tmp_path, corner):
    cell = "swante_dom_and2_1"
    vdd, full = corner.vdd, SLEW_NS / 0.6
    clock_half = 3.0 + full / 2
    circuit = [f"xdut y a b clk vdd vss {cell}", f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
               f"vb b 0 {vdd}",
               f"vclk clk 0 pwl(0 0 0.5n 0 0.531n {vdd} 3n {vdd} {3 + full:.6f}n 0)",
               f"va a 0 pwl(0 {vdd} 1 {vdd})", f"cl y 0 {LOAD_PF * 1000:.4f}f"]
    control, expected = [], []
    offsets = (-2.0, -0.3, 0.0, 0.3)
    for number, offset in enumerate(offsets):
        fall = clock_half + offset - full / 2
        control += [f"alter @va[pwl] = [ 0 {vdd} {fall:.6f}e-9 {vdd} {fall + full:.6f}e-9 0 ]",
                    "tran 5p 7n", f"meas tran yfall when v(y)={vdd / 2} fall=1",
                    f'echo "R y{number} $&yfall"', "destroy all"]
        expected.append(f"y{number}")
    falls = spice.run(spice.Part("hold_A", corner, [netlist(cell)], circuit, control, expected),
                      tmp_path / "run", spice.kit())
    spread_ps = (max(falls.values()) - min(falls.values())) * 1e12
    assert spread_ps < 20, f"Y's fall moves {spread_ps:.1f} ps with A's fall"
    assert min(falls.values()) > clock_half * 1e-9
