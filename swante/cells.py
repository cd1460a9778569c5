import functools
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "cells" / "cells.toml"
CELL_KEYS = ("ports", "pins", "devices", "family", "width_sites")
DEVICE_KEYS = ("kind", "w", "l", "d", "g", "s", "b")
RAILS = {"nmos": "VSS", "pmos": "VDD"}
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


@functools.cache
def least_sizes() -> dict:
    """The kit's least lv width and length in um for each kind, from its PDKMaster technology."""
    from c4m.pdk import ihpsg13g2 as kit

    sizes = {}
    for kind in RAILS:
        computed = kit.tech.primitives[f"sg13g2_lv_{kind}"].computed
        sizes[kind] = {"w": computed.min_w, "l": computed.min_l}
    return sizes


def short(value, least) -> bool:
    """Not a number, or a number under `least`."""
    number = isinstance(value, (int, float)) and not isinstance(value, bool)
    return not number or value < least - 1e-9


def device_problem(fields: dict) -> tuple | None:
    """The first (field, value, limit) that breaks the device rules, or None."""
    kind = fields["kind"]
    if not isinstance(kind, str) or kind not in RAILS:
        return "kind", kind, "nmos or pmos"
    if fields["b"] != RAILS[kind]:
        return "b", fields["b"], f"the {kind} rail {RAILS[kind]}"

    # sizes
    least = least_sizes()[kind]
    for field, what in (("w", "width"), ("l", "length")):
        if short(fields[field], least[field]):
            return (field, fields[field],
                    f"a number of at least {least[field]} um, the kit's least lv {kind} {what}")
    nf = fields.get("nf", 1)
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        return "nf", nf, "a whole number of at least 1"
    # the placer draws w / nf per finger
    if short(fields["w"] / nf, least["w"]):
        return ("w", fields["w"], f"at least {nf} x {least['w']} um, so that each of its {nf} "
                f"fingers has the kit's least lv {kind} width")

    # nets
    for field in ("d", "g", "s", "b"):
        value = fields[field]
        if not isinstance(value, str) or not NET.fullmatch(value):
            return field, value, "a net name: a letter, then letters, digits or _"
    return None


def check(path: Path, name: str, cell: dict):
    for key in CELL_KEYS:
        if key not in cell:
            raise ValueError(f"{path}: {name} has no {key}")
    if not isinstance(cell["devices"], dict) or not cell["devices"]:
        raise ValueError(f"{path}: {name} devices = {cell['devices']!r}, must be a table of devices")
    nets = set()
    for device, fields in cell["devices"].items():
        if not isinstance(fields, dict):
            raise ValueError(f"{path}: {name}.{device} = {fields!r}, must be a table of fields")
        for key in DEVICE_KEYS:
            if key not in fields:
                raise ValueError(f"{path}: {name}.{device} has no {key}")
        problem = device_problem(fields)
        if problem:
            field, value, limit = problem
            raise ValueError(f"{path}: {name}.{device} {field} = {value!r}, must be {limit}")
        nets |= {fields[key] for key in ("d", "g", "s", "b")}

    # ports
    ports = cell["ports"]
    if not isinstance(ports, str):
        raise ValueError(f"{path}: {name} ports = {ports!r}, must be port names in one string")
    for port in ports.split():
        if port not in RAILS.values() and port not in nets:
            raise ValueError(f"{path}: {name} port {port} is on no device, "
                             "must be a d, g, s or b net of some device")


def nt_widths(path: Path, name: str, cell: dict, unit: float):
    """Give each NT device (nt = true) its width, the cell's nt_k times the NT unit width."""
    devices = cell.get("devices")
    if not isinstance(devices, dict):
        return
    marked = [device for device, fields in devices.items()
              if isinstance(fields, dict) and "nt" in fields]
    if not marked:
        return
    k = cell.get("nt_k")
    if not isinstance(k, int) or isinstance(k, bool) or k < 1:
        raise ValueError(f"{path}: {name} nt_k = {k!r}, must be a whole number of at least 1")
    for device in marked:
        fields = devices[device]
        if fields["nt"] is not True:
            raise ValueError(f"{path}: {name}.{device} nt = {fields['nt']!r}, must be true")
        if "w" in fields:
            raise ValueError(f"{path}: {name}.{device} w = {fields['w']!r}, must be left out "
                             "of an NT device, whose width is nt_k x nt_unit_w_um")
        fields["w"] = round(k * unit, 6)


def keeper_problem(cell: dict) -> str | None:
    """The stated keeper size against the device MP_KEEP."""
    keeper = cell.get("keeper")
    if keeper is None:
        return None
    device = cell["devices"].get("MP_KEEP")
    if not isinstance(keeper, dict) or device is None:
        return f"keeper = {keeper!r}, must be {{w, l}} of a device MP_KEEP"
    for field in ("w", "l"):
        if keeper.get(field) != device[field]:
            return (f"keeper {field} = {keeper.get(field)!r}, must equal MP_KEEP "
                    f"{field} = {device[field]!r}")
    return None


def load(path: Path = TABLE) -> dict:
    """The whole table, top-level keys too. Raises ValueError on a missing key or a bad device."""
    with open(path, "rb") as f:
        table = tomllib.load(f)
    cells = table.get("cells")
    if not cells:
        raise ValueError(f"{path}: no [cells.*] tables")
    least = least_sizes()["nmos"]["w"]
    unit = table.get("nt_unit_w_um", least)
    if short(unit, least):
        raise ValueError(f"{path}: nt_unit_w_um = {unit!r}, must be a number of at least "
                         f"{least} um, the kit's least lv nmos width")
    for name, cell in cells.items():
        nt_widths(path, name, cell, unit)
        check(path, name, cell)
        problem = keeper_problem(cell)
        if problem:
            raise ValueError(f"{path}: {name} {problem}")
    return table


def cells(path: Path = TABLE) -> dict:
    return load(path)["cells"]


if __name__ == "__main__":
    print(" ".join(cells()))
