"""The cell table, cells/cells.toml (architecture, section 4): the one reader that the
generators, the Verilog writer, the block netlist and the tests share. A table that lacks a
required key raises, never gives a partial cell."""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "cells" / "cells.toml"
CELL_KEYS = ("ports", "pins", "devices", "family", "width_sites")
DEVICE_KEYS = ("kind", "w", "l", "d", "g", "s", "b")


def load(path: Path = TABLE) -> dict:
    """The whole table (top-level keys too); raises on a missing file, bad TOML or a missing key."""
    with open(path, "rb") as f:
        table = tomllib.load(f)
    cells = table.get("cells")
    if not cells:
        raise ValueError(f"{path}: no [cells.*] tables")
    for name, c in cells.items():
        for key in CELL_KEYS:
            if key not in c:
                raise ValueError(f"{path}: {name} has no {key}")
        for dev, d in c["devices"].items():
            for key in DEVICE_KEYS:
                if key not in d:
                    raise ValueError(f"{path}: {name}.{dev} has no {key}")
    return table


def cells(path: Path = TABLE) -> dict:
    """name -> the cell's table, in file order."""
    return load(path)["cells"]
