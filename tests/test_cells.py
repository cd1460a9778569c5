import re
import tomllib
from pathlib import Path

import pytest

from swante import cells as swante_cells

ROOT = Path(__file__).resolve().parents[1]
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
_UNIT = {"u": 1.0, "n": 1e-3}


def _um(value: str) -> float:
    m = re.fullmatch(r"([0-9.]+)(u|n)", value)
    if not m:
        raise ValueError(f"cannot read size {value!r}")
    return float(m.group(1)) * _UNIT[m.group(2)]


def read_cdl(path: Path, cell: str) -> dict:
    """Ports and devices of subcircuit `cell`, with W and L in um."""
    text = path.read_text()
    m = re.search(rf"^\.SUBCKT {cell} (.*?)$(.*?)^\.ENDS", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{path}: no .SUBCKT {cell}")
    devices = {}
    for line in m.group(2).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        f = line.split()
        if not f[0].upper().startswith("M") or len(f) < 6 or f[5] not in KINDS:
            raise ValueError(f"{path}: cannot read device line {line!r}")
        params = dict(p.split("=", 1) for p in f[6:])
        devices[f[0]] = dict(kind=KINDS[f[5]], d=f[1], g=f[2], s=f[3], b=f[4],
                             w=_um(params["w"]), l=_um(params["l"]),
                             nf=int(params.get("ng", "1")), m=int(params.get("m", "1")))
    return {"ports": m.group(1).split(), "devices": devices}


def check_cell(table: dict, cdl: dict) -> list:
    problems = []
    if cdl["ports"] != table["ports"].split():
        problems.append(f"ports {cdl['ports']} != {table['ports']}")
    want, got = table["devices"], cdl["devices"]
    for name in sorted(set(want) | set(got)):
        if name not in got:
            problems.append(f"{name}: in the table, not in the CDL")
            continue
        if name not in want:
            problems.append(f"{name}: in the CDL, not in the table")
            continue
        t, c = want[name], got[name]
        for k in ("kind", "d", "g", "s", "b"):
            if str(t[k]).upper() != str(c[k]).upper():
                problems.append(f"{name}: {k} {c[k]} != {t[k]}")
        for k in ("w", "l"):
            if abs(t[k] - c[k]) > 1e-6:
                problems.append(f"{name}: {k} {c[k]} != {t[k]}")
        if t.get("nf", 1) != c["nf"] or c["m"] != 1:
            problems.append(f"{name}: fingers/m {c['nf']}/{c['m']} != {t.get('nf', 1)}/1")
    return problems


CELLS = swante_cells.cells()


@pytest.mark.parametrize("name", sorted(CELLS))
def test_table_and_cdl_agree(name):
    cdl = read_cdl(ROOT / "cells" / "netlists" / f"{name}.cdl", name)
    assert check_cell(CELLS[name], cdl) == []


def test_changed_width_is_found():
    name = "swante_dom_and2_1"
    cdl = read_cdl(ROOT / "cells" / "netlists" / f"{name}.cdl", name)
    cdl["devices"]["MP_KEEP"]["w"] += 0.005
    assert any("MP_KEEP: w" in p for p in check_cell(CELLS[name], cdl))


def test_missing_device_is_found():
    name = "swante_dom_and2_1"
    cdl = read_cdl(ROOT / "cells" / "netlists" / f"{name}.cdl", name)
    del cdl["devices"]["MN_A"]
    assert any("MN_A" in p for p in check_cell(CELLS[name], cdl))


def test_garbled_table_fails(tmp_path):
    p = tmp_path / "cells.toml"
    p.write_text('[cells.x]\nports = "Y A"\npins = {}\nfamily = "domino"\nwidth_sites = 1\n'
                 '[cells.x.devices]\nM1 = { kind = "nmos", w = 0.3 }\n')
    with pytest.raises(ValueError, match="has no"):
        swante_cells.cells(p)
    p.write_text("[cells.x\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        swante_cells.cells(p)


def test_garbled_cdl_fails(tmp_path):
    p = tmp_path / "x.cdl"
    p.write_text(".SUBCKT x Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.74 l=0.13u\n.ENDS\n")
    with pytest.raises(ValueError, match="size"):
        read_cdl(p, "x")
    with pytest.raises(ValueError, match="no .SUBCKT"):
        read_cdl(p, "y")
