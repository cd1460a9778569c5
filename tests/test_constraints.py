from pathlib import Path

import pytest

from swante import liberty_reader, spice

pytestmark = pytest.mark.characterised

CELL = "swante_dom_and2_1"
NETLIST = Path("build/extracted") / f"{CELL}.spice"
SLEW_NS, LOAD_PF = 0.3294, 0.0648
MARGIN_NS = 0.010


def setup_ns(corner, pin):
    library = liberty_reader.read(Path("build/lib") / f"swante_{corner.name}.lib")
    arcs = [g for g in liberty_reader.pin(liberty_reader.cell(library, CELL), pin).find("timing")
            if g.attributes.get("timing_type") == "non_seq_setup_rising"]
    assert len(arcs) == 1, f"{pin}: {len(arcs)} setup arcs"
    return float(arcs[0].find("fall_constraint")[0].complex["values"][0][0])


# A second deck, written apart from the characteriser: CLK rises once at 2 ns, the other input
# is high, and the pin falls at the setup plus or minus 10 ps. Y above 10 % VDD is a wrong Y.
@pytest.mark.parametrize("corner", spice.corners(), ids=lambda c: c.name)
@pytest.mark.parametrize("pin", ["A", "B"])
def test_setup_by_second_simulation(tmp_path, corner, pin):
    assert NETLIST.is_file(), "no extracted netlist: run make lib first"
    setup = setup_ns(corner, pin)
    vdd, full = corner.vdd, SLEW_NS / 0.6
    clock_half = 2.0 + full / 2
    other = "B" if pin == "A" else "A"
    circuit = [f"xdut y a b clk vdd vss {CELL}", f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
               f"v{other.lower()} {other.lower()} 0 {vdd}",
               f"vclk clk 0 pwl(0 0 2n 0 {2 + full:.6f}n {vdd})",
               f"v{pin.lower()} {pin.lower()} 0 pwl(0 {vdd} 1 {vdd})",
               f"cl y 0 {LOAD_PF * 1000:.4f}f"]
    control, expected = [], []
    for label, offset in (("inside", setup - MARGIN_NS), ("outside", setup + MARGIN_NS)):
        fall = clock_half - offset - full / 2
        control += [f"alter @v{pin.lower()}[pwl] = [ 0 {vdd} {fall:.6f}e-9 {vdd} "
                    f"{fall + full:.6f}e-9 0 ]",
                    "tran 2p 6n", "meas tran peak max v(y) from=2n to=6n",
                    f'echo "R {label} $&peak"', "destroy all"]
        expected.append(label)
    part = spice.Part(f"setup_{pin}", corner, [NETLIST], circuit, control, expected)
    peaks = spice.run(part, tmp_path / "run", spice.kit())
    assert peaks["inside"] > 0.1 * vdd, f"{pin} falls 10 ps late and Y stays right: {peaks}"
    assert peaks["outside"] < 0.1 * vdd, f"{pin} falls 10 ps early and Y is wrong: {peaks}"


# Y falls with CLK wherever the input's fall lies, so the hold of 0 is the function's limit and
# no physical one. CLK rises at 0.5 ns and falls from 3 ns, the pin falls from 2 ns before to
# 0.3 ns after CLK's 50 % point.
@pytest.mark.parametrize("corner", spice.corners(), ids=lambda c: c.name)
def test_hold_has_no_physical_limit(tmp_path, corner):
    vdd, full = corner.vdd, SLEW_NS / 0.6
    clock_half = 3.0 + full / 2
    circuit = [f"xdut y a b clk vdd vss {CELL}", f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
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
    falls = spice.run(spice.Part("hold_A", corner, [NETLIST], circuit, control, expected),
                      tmp_path / "run", spice.kit())
    spread_ps = (max(falls.values()) - min(falls.values())) * 1e12
    assert spread_ps < 20, f"Y's fall moves {spread_ps:.1f} ps with A's fall"
    assert min(falls.values()) > clock_half * 1e-9
