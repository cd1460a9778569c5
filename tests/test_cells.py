import json
import os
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


# DEVICE RULES
LEAST = swante_cells.least_sizes()
LIBRARY = (ROOT / "cells" / "cells.toml").read_text()


def edited(tmp_path, device: str, field: str, value: str, *more) -> Path:
    """A copy of the library table with fields of a device set to TOML texts: a field and
    its value, then further pairs."""
    # swante_dom_and2_1 comes first; the edits stay in its entry
    text, rest = LIBRARY.split("[cells.swante_twin_and2_1]")
    changes = (field, value) + more
    for field, value in zip(changes[::2], changes[1::2]):
        line = re.compile(rf"^({device} = {{.*?\b{field} = )([^,}}]+)", re.M)
        text, count = line.subn(lambda m: m.group(1) + value, text)
        assert count == 1, f"{device}.{field} not found once"
        # the stated keeper size follows its device
        if device == "MP_KEEP" and field in ("w", "l"):
            keeper = re.compile(rf"^(keeper = {{.*?\b{field} = )([^,}}]+)", re.M)
            text = keeper.sub(lambda m: m.group(1) + value, text, count=1)
    path = tmp_path / "cells.toml"
    path.write_text(text + "[cells.swante_twin_and2_1]" + rest)
    return path


def refusal(path: Path) -> str:
    with pytest.raises(ValueError) as error:
        swante_cells.cells(path)
    return str(error.value)


def test_least_sizes_match_rule_deck():
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
    rules = json.loads((deck / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert LEAST["nmos"] == {"w": pytest.approx(rules["Act_a"]), "l": pytest.approx(rules["Gat_a1"])}
    assert LEAST["pmos"] == {"w": pytest.approx(rules["Act_a"]), "l": pytest.approx(rules["Gat_a2"])}


@pytest.mark.parametrize("device, field, value, limit", [
    ("MN_A", "nf", "0", "a whole number of at least 1"),
    ("MN_A", "nf", "-1", "a whole number of at least 1"),
    ("MN_A", "nf", "1.5", "a whole number of at least 1"),
    ("MP_KEEP", "w", '"wide"', "a number of at least 0.15 um"),
    ("MP_KEEP", "w", "true", "a number of at least 0.15 um"),
    ("MP_KEEP", "w", "-0.30", "a number of at least 0.15 um"),
    ("MP_KEEP", "w", "0.05", "a number of at least 0.15 um, the kit's least lv pmos width"),
    ("MP_KEEP", "w", "0.145", "a number of at least 0.15 um, the kit's least lv pmos width"),
    ("MN_A", "w", "0.145", "a number of at least 0.15 um, the kit's least lv nmos width"),
    ("MN_A", "w", "0.01", "a number of at least 0.15 um"),
    ("MP_KEEP", "l", "0.02", "a number of at least 0.13 um, the kit's least lv pmos length"),
    ("MP_KEEP", "l", "0.125", "a number of at least 0.13 um, the kit's least lv pmos length"),
    ("MN_A", "l", "0.125", "a number of at least 0.13 um, the kit's least lv nmos length"),
    ("MN_A", "kind", '"nfet"', "nmos or pmos"),
    ("MN_A", "kind", '["nmos"]', "nmos or pmos"),
    ("MN_A", "b", '"VDD"', "the nmos rail VSS"),
    ("MP_KEEP", "b", '"VSS"', "the pmos rail VDD"),
    ("MN_A", "d", '""', "a net name"),
    ("MN_A", "g", "3", "a net name"),
    ("MN_A", "s", '"N 2"', "a net name"),
])
def test_bad_device_is_refused(tmp_path, device, field, value, limit):
    message = refusal(edited(tmp_path, device, field, value))
    path = tmp_path / "cells.toml"
    assert message.startswith(f"{path}: swante_dom_and2_1.{device} {field} = ")
    assert limit in message


@pytest.mark.parametrize("device, field, value", [
    ("MN_A", "nf", "1"),
    ("MN_A", "nf", "2"),
    ("MP_KEEP", "w", "0.15"),
    ("MN_A", "w", "0.15"),
    ("MP_KEEP", "w", "1"),
    ("MP_KEEP", "l", "0.13"),
    ("MN_A", "l", "0.13"),
    ("MN_A", "b", '"VSS"'),
    ("MP_KEEP", "b", '"VDD"'),
    ("MN_A", "d", '"N1_b"'),
])
def test_device_at_limit_is_taken(tmp_path, device, field, value):
    table = swante_cells.cells(edited(tmp_path, device, field, value))
    assert str(table["swante_dom_and2_1"]["devices"][device][field]) == value.strip('"')


@pytest.mark.parametrize("device, w, nf, refused", [
    ("MP_KEEP", "0.295", "2", True), ("MP_KEEP", "0.30", "2", False),
    ("MN_A", "0.74", "5", True), ("MN_A", "0.74", "4", False), ("MN_A", "0.445", "3", True)])
def test_each_finger_has_the_least_width(tmp_path, device, w, nf, refused):
    path = edited(tmp_path, device, "w", w, "nf", nf)
    if refused:
        assert refusal(path).startswith(
            f"{path}: swante_dom_and2_1.{device} w = {w}, must be at least {nf} x 0.15 um")
    else:
        assert swante_cells.cells(path)["swante_dom_and2_1"]["devices"][device]["nf"] == int(nf)


def test_unused_port_is_refused(tmp_path):
    text = LIBRARY
    path = tmp_path / "cells.toml"
    path.write_text(text.replace('ports = "Y A B CLK VDD VSS"', 'ports = "Y A B C CLK VDD VSS"', 1))
    message = refusal(path)
    assert message.startswith(f"{path}: swante_dom_and2_1 port C is on no device")

    # a port left only on the rails is unused too
    path.write_text(text.replace('g = "B"', 'g = "VSS"', 1))
    assert refusal(path).startswith(f"{path}: swante_dom_and2_1 port B is on no device")


def test_nt_unit_width(tmp_path):
    text = LIBRARY
    path = tmp_path / "cells.toml"
    path.write_text(text.replace("nt_unit_w_um = 0.15", "nt_unit_w_um = 0.145", 1))
    assert refusal(path).startswith(f"{path}: nt_unit_w_um = 0.145, must be a number of at least 0.15")
    path.write_text(text.replace("nt_unit_w_um = 0.15", 'nt_unit_w_um = "least"', 1))
    assert "nt_unit_w_um = 'least'" in refusal(path)
    path.write_text(text.replace("nt_unit_w_um = 0.15", "nt_unit_w_um = 0.20", 1))
    assert swante_cells.load(path)["nt_unit_w_um"] == 0.20


# NT DEVICES

def test_nt_width_is_k_units():
    table = swante_cells.cells()
    for name, device in (("swante_twin_and2_1", "MT_A"), ("swante_twin_and2_1", "MT_B"),
                         ("swante_int_and2_1", "MNT1")):
        assert table[name]["devices"][device]["w"] == pytest.approx(3 * 0.15)


def test_nt_width_follows_unit_and_k(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(LIBRARY.replace("nt_unit_w_um = 0.15", "nt_unit_w_um = 0.20", 1)
                    .replace("nt_k = 3", "nt_k = 4", 1))
    table = swante_cells.cells(path)
    assert table["swante_twin_and2_1"]["devices"]["MT_A"]["w"] == pytest.approx(0.80)
    assert table["swante_int_and2_1"]["devices"]["MNT1"]["w"] == pytest.approx(0.60)


@pytest.mark.parametrize("k, shown", [("0", "0"), ("1.5", "1.5"), ('"three"', "'three'"),
                                      ("true", "True")])
def test_bad_nt_k_is_refused(tmp_path, k, shown):
    path = tmp_path / "cells.toml"
    path.write_text(LIBRARY.replace("nt_k = 3", f"nt_k = {k}", 1))
    assert refusal(path) == (f"{path}: swante_twin_and2_1 nt_k = {shown}, must be a whole "
                             "number of at least 1")


def test_missing_nt_k_is_refused(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(LIBRARY.replace("nt_k = 3\n", "", 1))
    assert refusal(path) == (f"{path}: swante_twin_and2_1 nt_k = None, must be a whole number "
                             "of at least 1")


def test_nt_device_with_width_is_refused(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(LIBRARY.replace('MT_A = { kind = "nmos", nt = true,',
                                    'MT_A = { kind = "nmos", nt = true, w = 0.45,', 1))
    assert refusal(path).startswith(f"{path}: swante_twin_and2_1.MT_A w = 0.45, must be left out")
    path.write_text(LIBRARY.replace('MT_A = { kind = "nmos", nt = true,',
                                    'MT_A = { kind = "nmos", nt = 1,', 1))
    assert refusal(path).startswith(f"{path}: swante_twin_and2_1.MT_A nt = 1, must be true")


@pytest.mark.parametrize("field, value", [("w", "0.29"), ("l", "0.27"), ("w", "0.31")])
def test_keeper_must_match_its_device(tmp_path, field, value):
    path = tmp_path / "cells.toml"
    old = "keeper = { w = 0.30, l = 0.26 }"
    new = old.replace(f"{field} = {'0.30' if field == 'w' else '0.26'}", f"{field} = {value}")
    path.write_text(LIBRARY.replace(old, new, 1))
    assert refusal(path).startswith(f"{path}: swante_dom_and2_1 keeper {field} = {value}, "
                                    f"must equal MP_KEEP {field} = ")


def test_garbled_devices_are_refused(tmp_path):
    text = LIBRARY
    path = tmp_path / "cells.toml"
    path.write_text(re.sub(r"^MN_A = .*$", "MN_A = 3", text, count=1, flags=re.M))
    assert "swante_dom_and2_1.MN_A = 3, must be a table of fields" in refusal(path)
    path.write_text(text.replace('ports = "Y A B CLK VDD VSS"', 'ports = ["Y", "A"]', 1))
    assert "must be port names in one string" in refusal(path)
    path.write_text(re.sub(r"^M[NP]_\w+ = .*\n", "", text, flags=re.M))
    assert "swante_dom_and2_1 devices = {}, must be a table of devices" in refusal(path)


@pytest.mark.parametrize("table", sorted((ROOT / "tests" / "cases").glob("whatif_*.toml")),
                         ids=lambda path: path.stem)
def test_what_if_tables_pass(table):
    assert swante_cells.cells(table)


def test_build_stops_on_bad_table(tmp_path):
    from swante.layout import build

    path = edited(tmp_path, "MN_A", "nf", "0")
    with pytest.raises(SystemExit, match=r"^build: .*swante_dom_and2_1\.MN_A nf = 0, must be"):
        build.main(["--table", str(path), "--out", str(tmp_path / "gds"),
                    "--lef", str(tmp_path / "lef"), "--log", str(tmp_path / "log.md")])
    assert not (tmp_path / "gds").exists()
