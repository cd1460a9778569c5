import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("block_netlist", ROOT / "flow" / "block_netlist.py")
bn = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bn)

TABLE = """
[cells.dom]
family = "domino"
pins = { A = "input", CLK = "input", Y = "output" }
[cells.lat]
family = "dice"
pins = { D = "input", GATE = "input", Q = "output" }
[cells.fill]
row = false
pins = {}
"""


def test_every_row_cell_with_kit_drivers_and_loads(tmp_path):
    p = tmp_path / "cells.toml"
    p.write_text(TABLE)
    cells = bn.read_cells(p)
    assert [c[0] for c in cells] == ["dom", "lat"]
    v = bn.netlist(cells, "t")
    assert "dom dut_dom (.A(dom_A), .CLK(dom_CLK), .Y(dom_Y));" in v
    assert "sg13g2_buf_1 clkbuf_dom_CLK (.A(CLK), .X(dom_CLK));" in v

    # domino flops on the falling edge, latch flops on CLK
    assert "launch_dom_A (.CLK(CLK_N)" in v and "capture_dom_Y (.CLK(CLK_N)" in v
    assert "launch_lat_D (.CLK(CLK)" in v and "launch_lat_GATE (.CLK(CLK)" in v
    assert v.count("sg13g2_inv_1 clkinv") == 1


@pytest.mark.parametrize("text", ["[cells]\n", "[cells.x]\nfamily = 'domino'\n",
                                  "[cells.x]\npins = { A = 'bidir' }\n", "[cells.x\n"])
def test_garbled_table_fails(tmp_path, text):
    p = tmp_path / "cells.toml"
    p.write_text(text)
    with pytest.raises((SystemExit, ValueError)):
        bn.read_cells(p)
