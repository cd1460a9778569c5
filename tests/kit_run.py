import os
from pathlib import Path

from swante import kit_checks
from swante.layout import build


def built(name: str, table: Path, out: Path) -> Path:
    build.build([name], out / "gds", out / "fallbacks.md", table)
    return out / "gds" / f"{name}.gds"


def drc(gds: Path, name: str, out: Path) -> dict:
    return kit_checks.run_kit_drc(gds, name, out, Path(os.environ["PDK_ROOT"]),
                                  os.environ.get("PYTHON_EXE", "python3"))


def lvs(gds: Path, name: str, cdl: Path, out: Path) -> bool:
    return kit_checks.run_kit_lvs(gds, name, cdl, out, Path(os.environ["PDK_ROOT"]))
