GRID = 0.005  # manufacturing grid, um

# SITE
# Two kit CoreSite rows (0.48 x 3.78), the lower one R0 and the upper one MX.
SITE = "swante_dh"
SITE_W = 0.48
ROW_H = 3.78
SITE_H = 2 * ROW_H  # 7.56
KIT_SITE = "CoreSite"

# RAILS
RAIL_W = 0.44
VSS_RAIL_Y = (0.0, SITE_H)
VDD_RAIL_Y = (ROW_H,)

# TAPS
TAP_H = 0.30  # Activ centred on each rail
CONT_W = 0.16
CONT_PITCH = SITE_W
CONT_X0 = 0.16  # from each site's left edge

# WELL AND IMPLANT
NWELL_Y = (1.75, SITE_H - 1.75)  # (1.75, 5.81)
NWELL_EXT_X = 0.24
PSD_PMOS_Y = ((1.76, 3.60), (SITE_H - 3.60, SITE_H - 1.76))  # (1.76, 3.60), (3.96, 5.80)
PSD_TAP_HALF = 0.18  # VSS tap pSD is rail y -/+ 0.18
PSD_EXT_X = 0.07

# PIN TRACKS
# Metal1 strips centred on x = PIN_X0 + k * SITE_W, inside these y spans.
PIN_X0 = 0.24
PIN_Y = ((0.60, 3.20), (SITE_H - 3.20, SITE_H - 0.60))  # (0.60, 3.20), (4.36, 6.96)

# SIDE KEEP-OUTS
# A router may centre a Via1 on the edge of a neighbour's signal pin. Its Metal2 then reaches
# 0.095 + 0.05 - 0.105 = 0.04 um past the neighbour's side, and our Metal2 keeps M2.b from it:
# 0.21 + 0.04 = 0.25 um from our side. Our own signal pins keep the kit's least pin distance.
VIA1_CUT = 0.19             # V1.a
VIA1_METAL2_END = 0.05      # M2.c1, the larger Via1 ENCLOSURE ABOVE
METAL2_SPACE = 0.21         # M2.b
PIN_SIDE = 0.105            # sg13g2_and2_1 pin A, the least over the kit's signal pins
METAL2_SIDE = round(METAL2_SPACE + VIA1_CUT / 2 + VIA1_METAL2_END - PIN_SIDE, 6)  # 0.25

# kit layers (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 6)


def on_grid(v: float) -> bool:
    return abs(v / GRID - round(v / GRID)) < 1e-6


def pin_x(k: int) -> float:
    return snap(PIN_X0 + k * SITE_W)


def rails():
    """(net, y centre) of each rail, bottom to top."""
    return [("VSS", VSS_RAIL_Y[0]), ("VDD", VDD_RAIL_Y[0]), ("VSS", VSS_RAIL_Y[1])]


def psd_tap_y():
    return tuple((snap(y - PSD_TAP_HALF), snap(y + PSD_TAP_HALF)) for y in VSS_RAIL_Y)


def tap_cont_x(width: float):
    """Left edge, not centre, of each tap Cont."""
    n = int(round(width / CONT_PITCH))
    return [snap(CONT_X0 + k * CONT_PITCH) for k in range(n)]
