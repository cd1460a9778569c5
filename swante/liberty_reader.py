import math
import re
from dataclasses import dataclass, field
from pathlib import Path

_SPACE = re.compile(r"(?:\s|\\[ \t]*\r?\n)+")
_STRING = re.compile(r'"((?:[^"\\\n]|\\[ \t]*\r?\n|\\.)*)"')
_WORD = re.compile(r'(?:[^\s{}():;,"\\/]|/(?!\*))+')
_CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


@dataclass
class Group:
    kind: str
    args: list[str] = field(default_factory=list)
    attributes: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)
    line: int = 0

    def find(self, kind: str, name: str | None = None) -> list:
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]


def _tokens(text: str):
    """(kind, value, line) with kind "word", "string" or the punctuation itself."""
    pos, line = 0, 1
    while pos < len(text):
        space = _SPACE.match(text, pos)
        if space:
            line += space.group().count("\n")
            pos = space.end()
            continue
        if text.startswith("/*", pos):
            end = text.find("*/", pos + 2)
            if end < 0:
                raise ValueError(f"line {line}: comment never ends")
            line += text.count("\n", pos, end)
            pos = end + 2
            continue
        char = text[pos]
        if char == '"':
            match = _STRING.match(text, pos)
            if not match:
                raise ValueError(f"line {line}: string never ends")
            yield "string", _CONTINUATION.sub("", match.group(1)), line
            line += match.group().count("\n")
            pos = match.end()
        elif char in "{}():;,":
            yield char, char, line
            pos += 1
        else:
            match = _WORD.match(text, pos)
            if not match:
                raise ValueError(f"line {line}: cannot read {text[pos:pos + 20]!r}")
            yield "word", match.group(), line
            pos = match.end()


class _Parser:
    def __init__(self, text: str):
        self.tokens = list(_tokens(text))
        self.pos = 0

    def peek(self):
        if self.pos < len(self.tokens):
            return self.tokens[self.pos]
        last = self.tokens[-1][2] if self.tokens else 1
        return "end", "", last

    def take(self, *kinds):
        token = self.peek()
        if token[0] not in kinds:
            what = "end of text" if token[0] == "end" else repr(token[1])
            raise ValueError(f"line {token[2]}: expected {' or '.join(kinds)}, found {what}")
        self.pos += 1
        return token

    def arguments(self) -> list:
        self.take("(")
        args = []
        while self.peek()[0] != ")":
            args.append(self.take("word", "string")[1])
            if self.peek()[0] != ")":
                self.take(",")
        self.take(")")
        return args

    def statement(self, parent: Group):
        _, name, line = self.take("word")
        if self.peek()[0] == ":":
            self.take(":")
            value = self.take("word", "string")[1]
            self.take(";")
            if name in parent.attributes:
                raise ValueError(f"line {line}: {name} given twice in {parent.kind}")
            parent.attributes[name] = value
            return
        args = self.arguments()
        if self.peek()[0] == "{":
            parent.groups.append(self.group(name, args, line))
        else:
            self.take(";")
            parent.complex.setdefault(name, []).append(args)

    def group(self, kind: str, args: list, line: int) -> Group:
        group = Group(kind, args, line=line)
        self.take("{")
        while self.peek()[0] != "}":
            if self.peek()[0] == "end":
                raise ValueError(f"line {line}: {kind} ({', '.join(args)}) is never closed")
            self.statement(group)
        self.take("}")
        if self.peek()[0] == ";":
            self.take(";")
        return group


def parse(text: str) -> Group:
    """Raises ValueError, with the line, on text it cannot read."""
    parser = _Parser(text)
    _, kind, line = parser.take("word")
    top = parser.group(kind, parser.arguments(), line)
    if parser.peek()[0] != "end":
        raise ValueError(f"line {parser.peek()[2]}: text after the end of {kind}")
    return top


def read(path) -> Group:
    try:
        return parse(Path(path).read_text())
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def _one(groups: list, what: str):
    if len(groups) != 1:
        raise ValueError(f"{what}: {len(groups)} found, expected exactly one")
    return groups[0]


def cell(library: Group, name: str) -> Group:
    return _one(library.find("cell", name), f"cell {name}")


def pin(cell: Group, name: str) -> Group:
    return _one(cell.find("pin", name), f"pin {name} of {cell.args[0] if cell.args else '?'}")


def _arcs(cell: Group, pin: str, kind: str, related_pin: str, timing_type=None) -> Group:
    name = cell.args[0] if cell.args else "?"
    found = [
        g for g in _one(cell.find("pin", pin), f"pin {pin} of {name}").find(kind)
        if g.attributes.get("related_pin") == related_pin
        and (timing_type is None or g.attributes.get("timing_type") == timing_type)
    ]
    return _one(found, f"{kind} {related_pin}->{pin} of {name}")


def timing(cell: Group, pin: str, related_pin: str, timing_type=None) -> Group:
    return _arcs(cell, pin, "timing", related_pin, timing_type)


def power(cell: Group, pin: str, related_pin: str) -> Group:
    return _arcs(cell, pin, "internal_power", related_pin)


def _numbers(calls: list, what: str) -> list:
    if len(calls) != 1:
        raise ValueError(f"{what} given {len(calls)} times")
    numbers = []
    for text in ",".join(calls[0]).split(","):
        try:
            number = float(text)
        except ValueError:
            raise ValueError(f"{what}: {text.strip()!r} is not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{what}: {text.strip()!r} is not a finite number")
        numbers.append(number)
    return numbers


def table(group: Group, kind: str, library: Group | None = None):
    """Indices the table lacks come from the library's template. Raises ValueError on a bad table."""
    found = _one(group.find(kind), f"line {group.line}: {kind} in {group.kind}")
    where = f"line {found.line}: {kind}"
    templates = []
    if library is not None and found.args:
        templates = [g for g in library.groups if g.kind in ("lu_table_template", "power_lut_template")
                     and g.args[:1] == found.args[:1]]
    indices = []
    for name in ("index_1", "index_2"):
        source = found if name in found.complex else next((t for t in templates if name in t.complex), None)
        if source is None:
            raise ValueError(f"{where} has no {name} of its own or from a template")
        indices.append(_numbers(source.complex[name], f"{where} {name}"))
    if "values" not in found.complex or len(found.complex["values"]) != 1:
        raise ValueError(f"{where} needs exactly one values")
    rows = [_numbers([[row]], f"{where} values row {i + 1}") for i, row in enumerate(found.complex["values"][0])]
    if len(rows) != len(indices[0]):
        raise ValueError(f"{where} has {len(rows)} rows for {len(indices[0])} index_1 points")
    for i, row in enumerate(rows):
        if len(row) != len(indices[1]):
            raise ValueError(f"{where} row {i + 1} has {len(row)} values for {len(indices[1])} index_2 points")
    return indices[0], indices[1], rows


def interpolate(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear value of a table at (x, y), as STA reads it between the points. A point off
    the index is refused, not extrapolated."""
    def place(index, value, name):
        if len(index) < 2 or not index[0] <= value <= index[-1]:
            raise ValueError(f"{value:g} lies outside {name} {list(index)}")
        k = max(n for n in range(len(index) - 1) if index[n] <= value)
        return k, (value - index[k]) / (index[k + 1] - index[k])

    (row, down), (column, across) = place(index_1, x, "index_1"), place(index_2, y, "index_2")
    return (values[row][column] * (1 - down) * (1 - across)
            + values[row + 1][column] * down * (1 - across)
            + values[row][column + 1] * (1 - down) * across
            + values[row + 1][column + 1] * down * across)
