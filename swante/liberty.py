import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

from . import charz, liberty_reader, spice

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
PULSE_TEMPLATE = "mpw_CONSTRAINT_4x4"
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

# falling data input against CLK
NON_SEQUENTIAL = {"setup_rising": "non_seq_setup_rising", "hold_falling": "non_seq_hold_falling"}

# latch data input against the closing edge of its enable, in the kit's order
LATCH_CONSTRAINTS = ("hold_falling", "setup_falling")

# kit header attributes that name the kit's wire-load models or its release
_DROPPED = re.compile(r"^(comment|date|revision|default_wire_load.*|default_operating_conditions)$")


def kit_library(corner: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / f"sg13g2_stdcell_{corner}.lib"
    if not path.is_file():
        raise ValueError(f"no kit Liberty for corner {corner}: {path}")
    return path


def cell_area(lef: Path) -> float:
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef.read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{lef}: no SIZE")
    return float(match.group(1)) * float(match.group(2))


# FORMATTING

def _number(value) -> str:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"not a finite number: {value!r}")
    return f"{value:.6g}"


def _row(values) -> str:
    return ", ".join(_number(v) for v in values)


def _table(kind: str, template: str, values, pad: str,
           index_1=charz.SLEWS_NS, index_2=charz.LOADS_PF) -> list:
    """With index_2 None, a 1-D table: one row over index_1."""
    shape = (1, len(index_1)) if index_2 is None else (len(index_1), len(index_2))
    rows = [values] if index_2 is None else values
    if not isinstance(values, list) or len(rows) != shape[0] or \
            any(not isinstance(row, list) or len(row) != shape[1] for row in rows):
        raise ValueError(f"{kind}: table is not {shape[0]} x {shape[1]}")
    lines = [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{_row(index_1)}");']
    if index_2 is not None:
        lines.append(f'{pad}  index_2 ("{_row(index_2)}");')
    lines.append(f"{pad}  values ( \\")
    rows = [f'{pad}    "{_row(row)}"' for row in rows]
    lines += [r + ", \\" for r in rows[:-1]] + [rows[-1] + " \\", f"{pad}  );", f"{pad}}}"]
    return lines


def _template(group) -> list:
    lines = [f"  {group.kind} ({group.args[0]}) {{"]
    lines += [f"    {k} : {v};" for k, v in group.attributes.items()]
    for name, calls in group.complex.items():
        lines += [f'    {name} ("{", ".join(call)}");' for call in calls]
    return lines + ["  }"]


# HEADER

def header(library: str, corner: spice.Corner, kit, constraint_slews=None) -> list:
    """constraint_slews, the latches' constraint index, adds the kit's constraint templates."""
    lines = [f"library ({library}) {{"]
    for key, value in kit.attributes.items():
        if _DROPPED.match(key):
            continue
        if key == "nom_voltage":
            value = _number(corner.vdd)
        elif key == "nom_temperature":
            value = _number(corner.temp)
        if key.endswith("_unit"):
            value = f'"{value}"'
        lines.append(f"  {key} : {value};")
    for name, calls in kit.complex.items():
        lines += [f"  {name} ({', '.join(call)});" for call in calls]
    lines += [f"  default_operating_conditions : {library};",
              f"  operating_conditions ({library}) {{",
              "    process : 1;",
              f"    temperature : {_number(corner.temp)};",
              f"    voltage : {_number(corner.vdd)};",
              "  }"]
    grid = (charz.SLEWS_NS, charz.LOADS_PF)
    templates = [("lu_table_template", DELAY_TEMPLATE, grid), ("power_lut_template", POWER_TEMPLATE, grid)]
    if constraint_slews is not None:
        slews = tuple(constraint_slews)
        templates += [("lu_table_template", CONSTRAINT_TEMPLATE, (slews, slews)),
                      ("lu_table_template", PULSE_TEMPLATE, (slews,))]
    for kind, name, indices in templates:
        found = kit.find(kind, name)
        if len(found) != 1:
            raise ValueError(f"kit Liberty has no single {kind} {name}")
        calls = found[0].complex
        kit_indices = tuple(tuple(float(x) for x in calls[f"index_{i}"][0][0].split(","))
                            for i in (1, 2, 3) if f"index_{i}" in calls)
        if kit_indices != indices:
            raise ValueError(f"{name}: the kit's grid differs from the characterised grid")
        lines += _template(found[0])
    return lines


# CELL

def _check_latch(result: dict):
    name, latch = result["cell"], result["latch"]
    for key in ("constraint_slews_ns", "min_pulse_width"):
        if key not in result:
            raise ValueError(f"{name}: measurements have no {key}")
    if not isinstance(latch, dict) or set(latch) != {"data_in", "enable"}:
        raise ValueError(f"{name}: latch {latch!r} must name data_in and enable")
    data, enable = latch["data_in"], latch["enable"]
    if {data, enable} != set(result["pins"]) or data == enable:
        raise ValueError(f"{name}: latch pins {data}, {enable} are not the inputs {sorted(result['pins'])}")
    if result["function"] != "IQ":
        raise ValueError(f"{name}: a latch output has function IQ, not {result['function']!r}")

    # arcs
    expected = {data: ("combinational", "positive_unate"), enable: ("rising_edge", "non_unate")}
    found = {arc.get("related_pin"): (arc.get("timing_type"), arc.get("timing_sense"))
             for arc in result["arcs"]}
    if len(result["arcs"]) != 2 or found != expected:
        raise ValueError(f"{name}: latch arcs {found}, expected {expected}")
    for arc in result["arcs"]:
        missing = [k for k in TIMING_TABLES + POWER_TABLES if k not in arc]
        if missing:
            raise ValueError(f"{name}: arc from {arc['related_pin']} has no {', '.join(missing)}")

    # constraints
    constraints, pulse = result["constraints"], result["min_pulse_width"]
    if not isinstance(constraints, dict) or set(constraints) != {data} or \
            not isinstance(constraints[data], dict) or set(constraints[data]) != set(LATCH_CONSTRAINTS):
        raise ValueError(f"{name}: constraints must be {', '.join(LATCH_CONSTRAINTS)} of {data}")
    for kind, tables in constraints[data].items():
        if not isinstance(tables, dict) or set(tables) != set(CONSTRAINT_TABLES):
            raise ValueError(f"{name}: {data} {kind} needs exactly {' and '.join(CONSTRAINT_TABLES)}")
    if not isinstance(pulse, dict) or set(pulse) != {enable} or \
            not isinstance(pulse[enable], dict) or set(pulse[enable]) != {"rise_constraint"}:
        raise ValueError(f"{name}: min_pulse_width must be the rise_constraint of {enable}")


def _latch_timing(result: dict, pin: str) -> list:
    latch, slews = result["latch"], result["constraint_slews_ns"]
    lines = []
    if pin == latch["data_in"]:
        for kind in LATCH_CONSTRAINTS:
            lines += ["      timing () {",
                      f'        related_pin : "{latch["enable"]}";',
                      "        sdf_edges : both_edges;",
                      f"        timing_type : {kind};"]
            for sense in CONSTRAINT_TABLES:
                lines += _table(sense, CONSTRAINT_TEMPLATE, result["constraints"][pin][kind][sense],
                                "        ", slews, slews)
            lines.append("      }")
    else:
        lines += ["      timing () {",
                  f'        related_pin : "{pin}";',
                  "        timing_type : min_pulse_width;"]
        lines += _table("rise_constraint", PULSE_TEMPLATE, result["min_pulse_width"][pin]["rise_constraint"],
                        "        ", slews, None)
        lines.append("      }")
    return lines


def _domino_timing(result: dict, pin: str) -> list:
    """A falling input's setup to CLK's rise as a table on the constraint index, its hold to
    CLK's fall as a scalar."""
    found = result["constraints"].get(pin, {})
    unknown = sorted(set(found) - set(NON_SEQUENTIAL))
    if unknown:
        raise ValueError(f"{pin}: unknown constraint {unknown[0]}")
    lines = []
    for kind, value in found.items():
        lines += ["      timing () {",
                  '        related_pin : "CLK";',
                  f"        timing_type : {NON_SEQUENTIAL[kind]};"]
        if kind == "setup_rising":
            slews = result.get("constraint_slews_ns")
            if slews is None:
                raise ValueError(f"{result['cell']}: measurements have no constraint_slews_ns")
            lines += _table("fall_constraint", CONSTRAINT_TEMPLATE, value, "        ", slews, slews)
        else:
            lines += ["        fall_constraint (scalar) {",
                      f'          values ("{_number(value)}");',
                      "        }"]
        lines.append("      }")
    return lines


def cell(result: dict, area: float) -> list:
    for key in ("cell", "output", "function", "arcs", "pins", "leakage_pw", "slews_ns", "loads_pf",
                "constraints"):
        if key not in result:
            raise ValueError(f"measurements have no {key}")
    if tuple(result["slews_ns"]) != charz.SLEWS_NS or tuple(result["loads_pf"]) != charz.LOADS_PF:
        raise ValueError(f"{result['cell']}: measured on another grid")
    latch = result.get("latch")
    if latch is not None:
        _check_latch(result)
    leakage = result["leakage_pw"]
    if not leakage:
        raise ValueError(f"{result['cell']}: no leakage states")
    lines = [f"  cell ({result['cell']}) {{",
             f"    area : {_number(area)};",
             f"    cell_leakage_power : {_number(sum(leakage.values()) / len(leakage))};"]
    for state, value in leakage.items():
        lines += ["    leakage_power () {", f"      value : {_number(value)};",
                  f'      when : "{state}";', "    }"]

    # output
    function = result["function"].replace(" ", "")
    lines += [f"    pin ({result['output']}) {{",
              '      direction : "output";',
              f'      function : "{function}";' if latch else f'      function : "({function})";',
              f"      min_capacitance : {_number(charz.LOADS_PF[0])};",
              f"      max_capacitance : {_number(charz.LOADS_PF[-1])};"]
    for arc in result["arcs"]:
        lines += ["      timing () {", f'        related_pin : "{arc["related_pin"]}";']
        if arc["timing_type"] == "rising_edge":
            lines.append("        sdf_edges : start_edge;")
        lines += [f"        timing_sense : {arc['timing_sense']};",
                  f"        timing_type : {arc['timing_type']};"]
        present = [k for k in TIMING_TABLES if k in arc]
        if not present:
            raise ValueError(f"arc from {arc['related_pin']} has no table")
        for kind in present:
            lines += _table(kind, DELAY_TEMPLATE, arc[kind], "        ")
        lines.append("      }")
    for arc in result["arcs"]:
        present = [k for k in POWER_TABLES if k in arc]
        if not present:
            raise ValueError(f"arc from {arc['related_pin']} has no energy")
        lines += ["      internal_power () {", f'        related_pin : "{arc["related_pin"]}";']
        for kind in present:
            lines += _table(kind, POWER_TEMPLATE, arc[kind], "        ")
        lines.append("      }")
    lines.append("    }")

    # inputs
    constraints = result["constraints"]
    for pin, caps in result["pins"].items():
        rise, fall = caps["rise_capacitance"], caps["fall_capacitance"]
        lines.append(f"    pin ({pin}) {{")
        if latch and pin == latch["enable"]:
            lines.append("      clock : true;")
        lines += ['      direction : "input";',
                  f"      max_transition : {_number(charz.SLEWS_NS[-1])};",
                  f"      capacitance : {_number(max(rise, fall))};",
                  f"      rise_capacitance : {_number(rise)};",
                  f"      fall_capacitance : {_number(fall)};"]
        if latch:
            lines += _latch_timing(result, pin)
        else:
            lines += _domino_timing(result, pin)
        lines.append("    }")
    if latch:
        lines += ["    latch (IQ,IQN) {",
                  f'      data_in : "{latch["data_in"]}";',
                  f'      enable : "{latch["enable"]}";',
                  "    }"]
    return lines + ["  }"]


def _constraint_slews(results: list):
    """The constraint index that every cell with constraint tables was measured on, or None
    without one."""
    slews = None
    for result in results:
        if "latch" not in result and "constraint_slews_ns" not in result:
            continue
        found = result.get("constraint_slews_ns")
        if not isinstance(found, list) or not found:
            raise ValueError(f"{result.get('cell')}: constraint_slews_ns {found!r} is not a list of slews")
        if slews is not None and found != slews:
            raise ValueError(f"{result.get('cell')}: constraint slews {found} differ from {slews}")
        slews = found
    return slews


def library(corner: spice.Corner, results: list, areas: dict, kit) -> str:
    name = f"swante_{corner.name}"
    lines = [f"/* Generated by swante/liberty.py from the characterisation in build/charz; "
             f"do not edit by hand. */"]
    lines += header(name, corner, kit, _constraint_slews(results))
    for result in results:
        if result.get("corner") != corner.name:
            raise ValueError(f"{result.get('cell')}: measured at {result.get('corner')}, "
                             f"not {corner.name}")
        lines += cell(result, areas[result["cell"]])
    return "\n".join(lines + ["}", ""])


def load(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write the SWANTE Liberty files")
    ap.add_argument("--charz", default="build/charz")
    ap.add_argument("--lef", default="build/lef")
    ap.add_argument("--out", default="build/lib")
    ap.add_argument("cells", nargs="+")
    args = ap.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    areas = {name: cell_area(Path(args.lef) / f"{name}.lef") for name in args.cells}
    for corner in spice.corners():
        kit = liberty_reader.read(kit_library(corner.name))
        results = [load(Path(args.charz) / corner.name / f"{name}.json") for name in args.cells]
        path = out / f"swante_{corner.name}.lib"
        path.write_text(library(corner, results, areas, kit))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        sys.exit(f"liberty: {error}")
