import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "cells" / "cells.toml"
CELL_KEYS = ("ports", "pins", "devices", "family", "width_sites")
DEVICE_KEYS = ("kind", "w", "l", "d", "g", "s", "b")


def load(path: Path = TABLE) -> dict:
    """The whole table, top-level keys too. Raises ValueError on a missing key."""
    with open(path, "rb") as f:
        table = tomllib.load(f)
    cells = table.get("cells")
    if not cells:
        raise ValueError(f"{path}: no [cells.*] tables")
    for name, cell in cells.items():
        for key in CELL_KEYS:
            if key not in cell:
                raise ValueError(f"{path}: {name} has no {key}")
        for device, fields in cell["devices"].items():
            for key in DEVICE_KEYS:
                if key not in fields:
                    raise ValueError(f"{path}: {name}.{device} has no {key}")
    return table


def cells(path: Path = TABLE) -> dict:
    return load(path)["cells"]


if __name__ == "__main__":
    print(" ".join(cells()))
