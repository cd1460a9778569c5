from pdkmaster.design import library as lbry

from .. import template as T
from . import canvas as C

# lower row y levels, mirrored about the VDD rail for the upper row
N_Y = (0.59, 1.33)      # nMOS Activ, 0.74 tall as in sg13g2_inv_1
PAD_Y = 1.685           # gate pad centre
P_TOP = 3.195           # pMOS Activ top
PIN_LO = (1.50, 2.15)   # input pins


def mirror(y: float) -> float:
    return T.snap(T.SITE_H - y)


def _devices(cell: C.SwanteCell, table: dict):
    ckt = cell.ckt
    for pin in table["ports"].split():
        cell.net(pin, external=True)
    for name, d in table["devices"].items():
        prim = C.nmos if d["kind"] == "nmos" else C.pmos
        if d.get("nf", 1) != 1:
            raise ValueError(f"{name}: this generator draws single-finger devices only")
        inst = ckt.instantiate(prim, name=name, w=d["w"], l=d["l"])
        for port, term in (("sourcedrain1", "s"), ("gate", "g"), ("sourcedrain2", "d"),
                           ("bulk", "b")):
            cell.net(d[term]).childports += inst.ports[port]


def dom_and2(lib: lbry.Library, name: str = "swante_dom_and2_1"):
    table = C.cell_table()[name]
    dev = table["devices"]
    cell = C.SwanteCell(name=name, lib=lib, width_sites=table["width_sites"])
    _devices(cell, table)
    cell.start_layout()
    cell.draw_template()
    m1, m2, gp = C.metal1, C.metal2, C.poly

    # LOWER ROW: STACK AND PRECHARGE
    wn = dev["MN_FOOT"]["w"]
    if not (dev["MN_A"]["w"] == dev["MN_B"]["w"] == wn):
        raise ValueError("the stack is drawn on one Activ strip: MN_FOOT, MN_A, MN_B need one w")
    ny1 = N_Y[0]
    ny2 = T.snap(ny1 + wn)
    nyc = T.snap((ny1 + ny2) / 2)
    x_clk, x_a, x_b = T.pin_x(1), T.pin_x(2), T.pin_x(3)  # gates under the pin tracks
    gap = 0.11 + T.CONT_W / 2  # Cont to gate edge (Cnt.f) plus half a Cont
    x_vss = T.snap(x_clk - dev["MN_FOOT"]["l"] / 2 - gap)
    x_xn = T.snap(x_b + dev["MN_B"]["l"] / 2 + gap)
    for inst, x in (("MN_FOOT", x_clk), ("MN_A", x_a), ("MN_B", x_b)):
        cell.mos(inst, x, nyc, sd_width=0.24)
    cell.sd_contact("VSS", x_vss, ny1, ny2, "nmos")
    cell.sd_contact("X", x_xn, ny1, ny2, "nmos")

    wp = dev["MP_PRE"]["w"]
    py2 = P_TOP
    py1 = T.snap(py2 - wp)
    pyc = T.snap((py1 + py2) / 2)
    cell.mos("MP_PRE", x_clk, pyc, sd_width=0.23)
    x_vdd = x_vss
    x_xp = T.snap(x_clk + dev["MP_PRE"]["l"] / 2 + gap)
    cell.sd_contact("VDD", x_vdd, py1, py2, "pmos")
    cell.sd_contact("X", x_xp, py1, py2, "pmos")

    # gate poly, CLK from foot to precharge gate
    hl = dev["MN_FOOT"]["l"] / 2
    cell.wire("CLK", gp, x_clk - hl, ny2, x_clk + hl, py1)
    for net, x in (("A", x_a), ("B", x_b)):
        cell.wire(net, gp, x - hl, ny2, x + hl, PAD_Y + 0.02)
    for net, x in (("CLK", x_clk), ("A", x_a), ("B", x_b)):
        cell.poly_contact(net, x, PAD_Y)
        cell.wire(net, m1, x - 0.13, PIN_LO[0], x + 0.13, PIN_LO[1], pin=True)

    # rails to sources
    c2 = T.CONT_W / 2
    cell.wire("VSS", m1, x_vss - c2, 0.0, x_vss + c2, ny2 - 0.02)
    cell.wire("VDD", m1, x_vdd - c2, py1 + 0.02, x_vdd + c2, T.ROW_H)

    # X drains up to Metal2
    x_m2 = T.snap(T.pin_x(4) + 0.115)
    v2 = 0.105  # half a Metal1 island under Via1, 0.19 + 2 x 0.01
    cell.wire("X", m1, x_xn - c2, ny1 + 0.02, x_m2 + v2, ny2 - 0.02)
    cell.via1("X", x_m2, nyc)
    xh = (2.79, 3.10)
    cell.wire("X", m1, x_xp - c2, xh[0], x_m2 + v2, xh[1])
    cell.via1("X", x_m2, T.snap((xh[0] + xh[1]) / 2))

    # UPPER ROW: OUTPUT INVERTER AND KEEPER
    wpo, wno = dev["MP_OUT"]["w"], dev["MN_OUT"]["w"]
    up1 = mirror(P_TOP)
    up2 = T.snap(up1 + wpo)
    upc = T.snap((up1 + up2) / 2)
    un1 = mirror(N_Y[0] + wno)
    un2 = mirror(N_Y[0])
    unc = T.snap((un1 + un2) / 2)
    cell.mos("MP_OUT", x_clk, upc, sd_width=0.23)
    cell.mos("MN_OUT", x_clk, unc, sd_width=0.23)
    cell.sd_contact("VDD", x_vdd, up1, up2, "pmos")
    cell.sd_contact("Y", x_xp, up1, up2, "pmos")
    cell.sd_contact("VSS", x_vss, un1, un2, "nmos")
    cell.sd_contact("Y", x_xp, un1, un2, "nmos")
    ho = dev["MP_OUT"]["l"] / 2
    cell.wire("X", gp, x_clk - ho, up2, x_clk + ho, un1)
    upad = mirror(PAD_Y)
    # X gate pad and Via1
    cell.wire("X", gp, x_vss - 0.15, upad - 0.15, x_clk + ho, upad + 0.15)
    cell.poly_contact("X", x_vss, upad)
    cell.wire("X", m1, x_vss - 0.16, upad - 0.145, x_vss + 0.16, upad + 0.145)
    cell.via1("X", x_vss, upad)
    cell.wire("VDD", m1, x_vdd - c2, T.ROW_H, x_vdd + c2, up2 - 0.02)
    cell.wire("VSS", m1, x_vss - c2, un1 + 0.02, x_vss + c2, T.SITE_H)
    # Y over both drains, out to pin track 2
    y_pin_r = T.snap(T.pin_x(2) + 0.13)
    cell.wire("Y", m1, x_xp - c2, up1 + 0.02, y_pin_r, un2 - 0.02, pin=True)

    # keeper, VDD left and X right
    wk, lk = dev["MP_KEEP"]["w"], dev["MP_KEEP"]["l"]
    ky2 = up2
    ky1 = T.snap(ky2 - wk)
    kyc = T.snap((ky1 + ky2) / 2)
    xk_d = x_m2
    xk_g = T.snap(xk_d - c2 - 0.11 - lk / 2)
    xk_s = T.snap(xk_g - lk / 2 - 0.11 - c2)
    if xk_s - c2 - T.snap(y_pin_r) < 0.22:  # M1.e: a wide strip needs 0.22 beside it
        raise ValueError("keeper source too close to the Y strip")
    cell.mos("MP_KEEP", xk_g, kyc, sd_width=0.23)
    cell.sd_contact("VDD", xk_s, ky1, ky2, "pmos")
    cell.sd_contact("X", xk_d, ky1, ky2, "pmos")
    cell.wire("VDD", m1, xk_s - c2, T.ROW_H, xk_s + c2, ky2 - 0.02)
    cell.wire("Y", gp, xk_g - lk / 2, ky2, xk_g + lk / 2, upad)
    cell.poly_contact("Y", xk_g, upad)
    cell.wire("Y", m1, x_xp - c2, upad - 0.13, xk_g + c2 + 0.05, upad + 0.13)
    cell.wire("X", m1, xk_d - v2, ky1 - 0.145, xk_d + v2, ky2)
    cell.via1("X", xk_d, kyc)

    # METAL2: X TO KEEPER AND INVERTER
    cell.wire("X", m2, x_m2 - v2, nyc - 0.145, x_m2 + v2, upad + 0.145)
    cell.wire("X", m2, x_vss - 0.10, upad - 0.145, x_m2 + v2, upad + 0.145)
    return cell


GENERATORS = {"swante_dom_and2_1": dom_and2}
