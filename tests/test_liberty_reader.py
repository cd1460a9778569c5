import os
from pathlib import Path

import pytest

from swante import liberty_reader as liberty

CASES = Path(__file__).parent / "cases"
KIT_TYP = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def test_kit_and2_cell_rise():
    lib = liberty.read(KIT_TYP)
    and2 = liberty.cell(lib, "sg13g2_and2_1")
    index_1, index_2, values = liberty.table(liberty.timing(and2, "X", "A"), "cell_rise")
    assert index_1[0] == 0.0186 and index_2[-1] == 0.3
    assert values[0][3] == 0.250414
    assert lib.complex["capacitive_load_unit"] == [["1", "pf"]]
    assert len(lib.find("wire_load", "0_1k")[0].complex["fanout_length"]) == 3


def test_shape_of_our_lib():
    lib = liberty.read(CASES / "liberty_swante_typ.lib")
    cell = liberty.cell(lib, "swante_dom_and2_1")
    assert cell.attributes["area"] == "21.7728"
    assert [g.args for g in cell.find("pin")] == [["Y"], ["A"], ["B"], ["CLK"]]
    arc = liberty.timing(cell, "Y", "A", "combinational_rise")
    assert arc.attributes["timing_sense"] == "positive_unate"
    assert [g.kind for g in arc.groups] == ["cell_rise", "rise_transition"]

    # B's rise_power has no indices of its own
    energy = liberty.power(cell, "Y", "B")
    index_1, index_2, values = liberty.table(energy, "rise_power", lib)
    assert len(index_1) == len(index_2) == len(values) == 7
    with pytest.raises(ValueError, match="index_1"):
        liberty.table(energy, "rise_power")


def test_syntax():
    lib = liberty.parse('/* c */ library (x) {\n  a : "one \\\n two" ; b : 1.5e-3;\n'
                        '  g (p, "q r") { c ("1, 2") ; c (3); } ; h () { }\n}\n')
    assert lib.args == ["x"] and lib.attributes == {"a": "one  two", "b": "1.5e-3"}
    assert lib.groups[0].args == ["p", "q r"] and lib.groups[0].complex["c"] == [["1, 2"], ["3"]]
    assert lib.groups[1].kind == "h" and lib.groups[1].args == []


@pytest.mark.parametrize("case", ["unbalanced", "cut"])
def test_garbled_file_fails(case):
    with pytest.raises(ValueError, match="line"):
        liberty.read(CASES / f"liberty_{case}.lib")


@pytest.mark.parametrize("text", [
    'library (x) { a : "b; }',
    "library (x) { /* a : b; }",
    "library (x) { a : b; } cell (y) { }",
    "library (x) { a b; }",
    "library (x) { a : b }",
])
def test_garbled_text_fails(text):
    with pytest.raises(ValueError, match="line 1"):
        liberty.parse(text)


@pytest.mark.parametrize("case, message", [("short_row", "row 2 has 2 values"), ("nan", "'nan'")])
def test_bad_table_fails(case, message):
    arc = liberty.timing(liberty.cell(liberty.read(CASES / f"liberty_{case}.lib"), "and2"), "X", "A")
    with pytest.raises(ValueError, match=message):
        liberty.table(arc, "cell_rise")


def test_missing_arcs_fail():
    cell = liberty.cell(liberty.read(CASES / "liberty_swante_typ.lib"), "swante_dom_and2_1")
    for call in (lambda: liberty.timing(cell, "Y", "D"), lambda: liberty.timing(cell, "Y", "A", "combinational"),
                 lambda: liberty.power(cell, "Z", "A"), lambda: liberty.table(cell, "cell_rise")):
        with pytest.raises(ValueError):
            call()


# INTERPOLATION

INDEX_1, INDEX_2 = [0.1, 0.3, 0.7], [1.0, 2.0]
VALUES = [[0.0, 1.0], [2.0, 4.0], [6.0, 12.0]]


@pytest.mark.parametrize("x, y, value", [(0.1, 1.0, 0.0), (0.1, 2.0, 1.0), (0.3, 1.0, 2.0),
                                         (0.2, 1.5, 1.75), (0.7, 2.0, 12.0), (0.5, 1.0, 4.0),
                                         (0.5, 1.25, 5.0)])
def test_interpolate_by_hand(x, y, value):
    assert liberty.interpolate(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(value)


@pytest.mark.parametrize("x, y", [(0.0999, 1.5), (0.7001, 1.5), (0.2, 0.999), (0.2, 2.001)])
def test_interpolate_off_the_index_fails(x, y):
    with pytest.raises(ValueError, match="outside index_"):
        liberty.interpolate(INDEX_1, INDEX_2, VALUES, x, y)
