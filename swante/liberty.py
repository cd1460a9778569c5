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
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")

# falling data input against CLK
NON_SEQUENTIAL = {"setup_rising": "non_seq_setup_rising", "hold_falling": "non_seq_hold_falling"}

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


def _table(kind: str, template: str, values, pad: str) -> list:
    if len(values) != len(charz.SLEWS_NS) or \
            any(len(row) != len(charz.LOADS_PF) for row in values):
        raise ValueError(f"{kind}: table is not {len(charz.SLEWS_NS)} x {len(charz.LOADS_PF)}")
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{_row(charz.SLEWS_NS)}");',
             f'{pad}  index_2 ("{_row(charz.LOADS_PF)}");',
             f"{pad}  values ( \\"]
    rows = [f'{pad}    "{_row(row)}"' for row in values]
    lines += [r + ", \\" for r in rows[:-1]] + [rows[-1] + " \\", f"{pad}  );", f"{pad}}}"]
    return lines


def _template(group) -> list:
    lines = [f"  {group.kind} ({group.args[0]}) {{"]
    lines += [f"    {k} : {v};" for k, v in group.attributes.items()]
    for name, calls in group.complex.items():
        lines += [f'    {name} ("{", ".join(call)}");' for call in calls]
    return lines + ["  }"]


# HEADER

def header(library: str, corner: spice.Corner, kit) -> list:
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
    for kind, name in (("lu_table_template", DELAY_TEMPLATE), ("power_lut_template", POWER_TEMPLATE)):
        found = kit.find(kind, name)
        if len(found) != 1:
            raise ValueError(f"kit Liberty has no single {kind} {name}")
        index_1, index_2 = (tuple(float(x) for x in found[0].complex[k][0][0].split(","))
                            for k in ("index_1", "index_2"))
        if index_1 != charz.SLEWS_NS or index_2 != charz.LOADS_PF:
            raise ValueError(f"{name}: the kit's grid differs from the characterised grid")
        lines += _template(found[0])
    return lines


# CELL

def cell(result: dict, area: float) -> list:
    for key in ("cell", "output", "function", "arcs", "pins", "leakage_pw", "slews_ns", "loads_pf",
                "constraints"):
        if key not in result:
            raise ValueError(f"measurements have no {key}")
    if tuple(result["slews_ns"]) != charz.SLEWS_NS or tuple(result["loads_pf"]) != charz.LOADS_PF:
        raise ValueError(f"{result['cell']}: measured on another grid")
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
              f'      function : "({function})";',
              f"      min_capacitance : {_number(charz.LOADS_PF[0])};",
              f"      max_capacitance : {_number(charz.LOADS_PF[-1])};"]
    for arc in result["arcs"]:
        lines += ["      timing () {",
                  f'        related_pin : "{arc["related_pin"]}";',
                  f"        timing_sense : {arc['timing_sense']};",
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
        lines += [f"    pin ({pin}) {{",
                  '      direction : "input";',
                  f"      max_transition : {_number(charz.SLEWS_NS[-1])};",
                  f"      capacitance : {_number(max(rise, fall))};",
                  f"      rise_capacitance : {_number(rise)};",
                  f"      fall_capacitance : {_number(fall)};"]
        for kind, value in constraints.get(pin, {}).items():
            if kind not in NON_SEQUENTIAL:
                raise ValueError(f"{pin}: unknown constraint {kind}")
            lines += ["      timing () {",
                      '        related_pin : "CLK";',
                      f"        timing_type : {NON_SEQUENTIAL[kind]};",
                      "        fall_constraint (scalar) {",
                      f'          values ("{_number(value)}");',
                      "        }",
                      "      }"]
        lines.append("    }")
    return lines + ["  }"]


def library(corner: spice.Corner, results: list, areas: dict, kit) -> str:
    name = f"swante_{corner.name}"
    lines = [f"/* Generated by swante/liberty.py from the characterisation in build/charz; "
             f"do not edit by hand. */"]
    lines += header(name, corner, kit)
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
