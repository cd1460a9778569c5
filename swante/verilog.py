import argparse
import math
import re
import sys
from pathlib import Path

from swante import cells, charz, liberty_reader

# the stated grid point of the specify delays: input slew (ns) and load (pF)
SPECIFY_SLEW_NS = 0.0966
SPECIFY_LOAD_PF = 0.0234

# the stated point of the latch checks: data and enable slew (ns), the kit's second constraint index
SPECIFY_CONSTRAINT_SLEW_NS = charz.CONSTRAINT_SLEWS_NS[1]

_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[&|!()^])")


def _to_verilog(expr: str, inputs) -> str:
    """Liberty function to Verilog. Raises ValueError on a name that is not an input pin."""
    out, pos = [], 0
    expr = expr.strip()
    if not expr:
        raise ValueError("empty function")
    # an operand must follow the start, "(", "!" or a binary operator
    want_operand, depth = True, 0
    while pos < len(expr):
        match = _TOKEN.match(expr, pos)
        if not match:
            raise ValueError(f"cannot read function {expr!r} at {pos}")
        token = match.group(1)
        is_name = token[0].isalpha() or token[0] == "_"
        if want_operand != (is_name or token in "!("):
            raise ValueError(f"cannot read function {expr!r} at {pos}: {token!r}")
        if is_name:
            if token not in inputs:
                raise ValueError(f"function names {token!r}, which is not an input pin")
            out.append(token)
            want_operand = False
        else:
            depth += {"(": 1, ")": -1}.get(token, 0)
            if depth < 0:
                raise ValueError(f"unbalanced parentheses in {expr!r}")
            out.append({"!": "~"}.get(token, token))
            want_operand = token != ")"
        pos = match.end()
    if want_operand or depth:
        raise ValueError(f"function {expr!r} ends early or has unbalanced parentheses")
    return " ".join(out).replace("~ ", "~").replace("( ", "(").replace(" )", ")")


def _written(value: float, table, what: str) -> float:
    """value, checked to stay inside its table once rounded as the specify block writes it."""
    flat = [v for row in table for v in row]
    if not min(flat) <= float(f"{value:.4f}") <= max(flat):
        raise ValueError(f"{what}: {value:.4f} lies outside its table, {min(flat)} to {max(flat)}")
    return value


def _numbers(calls: list, what: str) -> list:
    if len(calls) != 1:
        raise ValueError(f"{what} given {len(calls)} times")
    try:
        numbers = [float(text) for text in ",".join(calls[0]).split(",")]
    except ValueError:
        numbers = []
    if not numbers or not all(math.isfinite(n) for n in numbers):
        raise ValueError(f"{what}: {calls[0]!r} is not a list of finite numbers")
    return numbers


def _pulse_table(arc, kind: str, library):
    """index_1 and values of a 1-D table (mpw_CONSTRAINT_4x4), which the reader's table() refuses."""
    found = arc.find(kind)
    if len(found) != 1:
        raise ValueError(f"line {arc.line}: {len(found)} {kind} found, expected exactly one")
    table = found[0]
    templates = library.find("lu_table_template", table.args[0]) if table.args else []
    source = table if "index_1" in table.complex else next(
        (t for t in templates if "index_1" in t.complex), None)
    if source is None or any("index_2" in t.complex for t in [table] + templates):
        raise ValueError(f"line {table.line}: {kind} is not a table over index_1 alone")
    index = _numbers(source.complex["index_1"], f"line {table.line}: {kind} index_1")
    values = _numbers(table.complex.get("values", []), f"line {table.line}: {kind} values")
    if len(values) != len(index):
        raise ValueError(f"line {table.line}: {kind} has {len(values)} values for {len(index)} index_1 points")
    return index, values


def specify_checks(library, name: str, latch: dict) -> dict:
    """(timing_type, table) -> ns at the stated constraint point: setup and hold of the data
    input for each of its edges, and the least high pulse of the enable."""
    group = liberty_reader.cell(library, name)
    data, enable = latch["data_in"], latch["enable"]
    slew = SPECIFY_CONSTRAINT_SLEW_NS
    checks = {}
    for kind in ("setup_falling", "hold_falling"):
        arc = liberty_reader.timing(group, data, enable, kind)
        for sense in ("rise_constraint", "fall_constraint"):
            index_1, index_2, table = liberty_reader.table(arc, sense, library)
            if slew not in index_1 or slew not in index_2:
                raise ValueError(f"{name}: {data} {kind} {sense} has no point ({slew}, {slew})")
            checks[kind, sense] = _written(table[index_1.index(slew)][index_2.index(slew)], table,
                                           f"{name}: {data} {kind} {sense}")
    arc = liberty_reader.timing(group, enable, enable, "min_pulse_width")
    index, values = _pulse_table(arc, "rise_constraint", library)
    if slew not in index:
        raise ValueError(f"{name}: {enable} min_pulse_width has no point {slew}")
    checks["min_pulse_width", "rise_constraint"] = _written(
        values[index.index(slew)], [values], f"{name}: {enable} min_pulse_width")
    return checks


def specify_delays(library, name: str, output: str) -> dict:
    """Related pin -> (rise ns, fall ns or None) read from the library at the stated point."""
    group = liberty_reader.cell(library, name)
    arcs = liberty_reader.pin(group, output).find("timing")
    if not arcs:
        raise ValueError(f"{name}: no timing on {output}")
    delays = {}
    for arc in arcs:
        related = arc.attributes.get("related_pin")
        if not related or related in delays:
            raise ValueError(f"{name}: timing with related_pin {related!r} missing or repeated")
        values = []
        for kind in ("cell_rise", "cell_fall"):
            if not arc.find(kind):
                values.append(None)
                continue
            index_1, index_2, table = liberty_reader.table(arc, kind, library)
            if SPECIFY_SLEW_NS not in index_1 or SPECIFY_LOAD_PF not in index_2:
                raise ValueError(f"{name}: {related}->{output} {kind} has no point "
                                 f"({SPECIFY_SLEW_NS}, {SPECIFY_LOAD_PF})")
            values.append(_written(table[index_1.index(SPECIFY_SLEW_NS)][index_2.index(SPECIFY_LOAD_PF)],
                                   table, f"{name}: {related}->{output} {kind}"))
        if values[0] is None:
            raise ValueError(f"{name}: {related}->{output} has no cell_rise")
        delays[related] = tuple(values)
    return delays


def _specify(delays: dict, output: str) -> list:
    lines = ["  specify",
             f"    // typical corner, input slew {SPECIFY_SLEW_NS} ns, load {SPECIFY_LOAD_PF} pF"]
    for related, (rise, fall) in delays.items():
        if fall is None:
            lines.append(f"    (posedge {related} => ({output} +: {related})) = {rise:.4f};")
        else:
            lines.append(f"    ({related} => {output}) = ({rise:.4f}, {fall:.4f});")
    return lines + ["  endspecify"]


def _latch_specify(delays: dict, checks: dict, latch: dict, output: str) -> list:
    data, enable = latch["data_in"], latch["enable"]
    if set(delays) != {data, enable} or any(fall is None for _, fall in delays.values()):
        raise ValueError(f"latch delays from {sorted(delays)} need a rise and a fall "
                         f"from {data} and {enable}")
    wanted = {(k, s) for k in ("setup_falling", "hold_falling") for s in ("rise_constraint", "fall_constraint")}
    if set(checks) != wanted | {("min_pulse_width", "rise_constraint")}:
        raise ValueError(f"latch checks {sorted(checks)} are not setup, hold and pulse width")
    lines = ["  specify",
             f"    // typical corner, input slew {SPECIFY_SLEW_NS} ns, load {SPECIFY_LOAD_PF} pF",
             f"    ({data} => {output}) = ({delays[data][0]:.4f}, {delays[data][1]:.4f});",
             f"    (posedge {enable} => ({output} +: {data})) = "
             f"({delays[enable][0]:.4f}, {delays[enable][1]:.4f});",
             f"    // {data} and {enable} slew {SPECIFY_CONSTRAINT_SLEW_NS} ns, "
             "the second point of the kit's constraint index"]
    for edge, sense in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        lines.append(f"    $setuphold(negedge {enable}, {edge} {data}, {checks['setup_falling', sense]:.4f}, "
                     f"{checks['hold_falling', sense]:.4f}, notifier);")
    lines.append(f"    $width(posedge {enable}, {checks['min_pulse_width', 'rise_constraint']:.4f}, 0, notifier);")
    return lines + ["  endspecify"]


def model(name: str, cell: dict, delays: dict, checks: dict | None = None) -> str:
    """checks, from specify_checks, are needed for a latch only."""
    pins = cell["pins"]
    inputs = [p for p, d in pins.items() if d == "input"]
    outputs = [p for p, d in pins.items() if d == "output"]
    if len(outputs) != 1:
        raise ValueError(f"{name}: the writer handles one output, not {outputs}")
    ports = [p for p in cell["ports"].split() if p not in ("VDD", "VSS")]
    if set(ports) != set(pins):
        raise ValueError(f"{name}: ports {ports} and pins {sorted(pins)} differ")
    latch = cell.get("latch")
    if latch is not None:
        if set(latch) != {"data_in", "enable"} or {latch["data_in"], latch["enable"]} != set(inputs):
            raise ValueError(f"{name}: latch {latch} must name the inputs {sorted(inputs)}")
        if cell["function"] != "IQ" or checks is None:
            raise ValueError(f"{name}: a latch needs function IQ and its timing checks")
    else:
        body = _to_verilog(cell["function"], inputs)
    lines = [
        f"// Generated by swante/verilog.py from cells/cells.toml and the typical Liberty; "
        "do not edit by hand.",
        f"// {name}: {cell['about']}",
        "`timescale 1ns/10ps",
        "`celldefine",
        f"module {name} ({', '.join(ports)});",
    ]
    lines += [f"  input {p};" for p in ports if pins[p] == "input"]
    lines += [f"  output {p};" for p in ports if pins[p] == "output"]
    if latch is not None:
        data, enable = latch["data_in"], latch["enable"]
        lines += [
            "  reg notifier;",
            "  reg iq;",
            f"  // transparent while {enable} = 1",
            f"  always @({data} or {enable})",
            f"    if ({enable} === 1'b1) iq = {data};",
            f"    else if ({enable} !== 1'b0 && iq !== {data}) iq = 1'bx;",
            "  // a timing check violation toggles notifier and loses the stored bit",
            "  always @(notifier) iq = 1'bx;",
            f"  assign {outputs[0]} = iq;",
        ]
    elif cell.get("family") == "domino":
        if "CLK" not in inputs or not body.startswith("CLK &"):
            raise ValueError(f"{name}: a domino function must be CLK & (...), not {body!r}")
        lines += [
            "  // Evaluation while CLK = 1. An input that falls while CLK = 1 after the function",
            "  // was true leaves the silicon's Y at 1 until precharge: Y is x until CLK falls.",
            f"  wire eval_f = {body};",
            "  reg misuse;",
            "  initial misuse = 1'b0;",
            "  always @(negedge eval_f) if (CLK === 1'b1) misuse = 1'b1;",
            "  always @(negedge CLK) misuse = 1'b0;",
            f"  assign {outputs[0]} = misuse ? 1'bx : eval_f;",
        ]
    else:
        lines += [f"  assign {outputs[0]} = {body};"]
    if set(delays) != set(inputs):
        raise ValueError(f"{name}: delays from {sorted(delays)}, inputs {sorted(inputs)}")
    if latch is not None:
        lines += _latch_specify(delays, checks, latch, outputs[0])
    else:
        lines += _specify(delays, outputs[0])
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write the SWANTE Verilog cell models")
    ap.add_argument("--out", default="build/verilog")
    ap.add_argument("--lib", default="build/lib/swante_typ_1p20V_25C.lib")
    ap.add_argument("cells", nargs="*")
    args = ap.parse_args(argv)
    table = cells.cells()
    names = args.cells or list(table)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    library = liberty_reader.read(args.lib)
    for name in names:
        output = [p for p, d in table[name]["pins"].items() if d == "output"][0]
        delays = specify_delays(library, name, output)
        latch = table[name].get("latch")
        checks = specify_checks(library, name, latch) if latch else None
        (out / f"{name}.v").write_text(model(name, table[name], delays, checks))
        print(f"wrote {out / (name + '.v')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
