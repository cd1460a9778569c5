"""The SWANTE double-height template (architecture, section 3).

This module is the only place that holds the template's numbers. Generators, the LEF writer,
the flow scripts and the tests import them from here (or read them back from the LEF).
All lengths are in um. tests/test_template.py compares every constant with the kit's own
sg13g2_inv_1 and sg13g2_fill_1 layouts, read from $PDK_ROOT at test time.
"""

# Manufacturing grid: every shape lies on it.
GRID = 0.005

# The site: two CoreSite rows (0.48 x 3.78 um), the lower one R0 and the upper one MX.
SITE = "swante_dh"
SITE_W = 0.48
ROW_H = 3.78
SITE_H = 2 * ROW_H  # 7.56
KIT_SITE = "CoreSite"

# Rails: Metal1, centred on y = 0 and y = SITE_H (VSS) and on y = ROW_H (VDD).
RAIL_W = 0.44
VSS_RAIL_Y = (0.0, SITE_H)
VDD_RAIL_Y = (ROW_H,)

# Taps: continuous Activ under every rail, TAP_H tall, centred on the rail.
TAP_H = 0.30
# Cont on the taps: CONT_W square, on the site pitch, CONT_X0 from each site's left edge.
CONT_W = 0.16
CONT_PITCH = SITE_W
CONT_X0 = 0.16

# NWell: one band over both pMOS areas and the VDD tap, and past the cell sides by NWELL_EXT_X.
NWELL_Y = (1.75, SITE_H - 1.75)  # (1.75, 5.81)
NWELL_EXT_X = 0.24

# pSD: over each pMOS area, and over the VSS taps; past the cell sides by PSD_EXT_X.
PSD_PMOS_Y = ((1.76, 3.60), (SITE_H - 3.60, SITE_H - 1.76))  # (1.76, 3.60), (3.96, 5.80)
PSD_TAP_HALF = 0.18  # the VSS tap's pSD spans rail_y -/+ 0.18
PSD_EXT_X = 0.07

# Metal1 pin tracks: vertical strips centred on x = PIN_X0 + k * SITE_W, inside these y spans.
PIN_X0 = 0.24
PIN_Y = ((0.60, 3.20), (SITE_H - 3.20, SITE_H - 0.60))  # (0.60, 3.20), (4.36, 6.96)

# Kit layers (GDS layer, datatype), by the kit's names.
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
    """Round v to the manufacturing grid."""
    return round(round(v / GRID) * GRID, 6)


def on_grid(v: float) -> bool:
    return abs(v / GRID - round(v / GRID)) < 1e-6


def pin_x(k: int) -> float:
    """Centre of Metal1 pin track k."""
    return snap(PIN_X0 + k * SITE_W)


def rails():
    """(net, y centre) of every rail of the row cell, bottom to top."""
    return [("VSS", VSS_RAIL_Y[0]), ("VDD", VDD_RAIL_Y[0]), ("VSS", VSS_RAIL_Y[1])]


def psd_tap_y():
    """The pSD spans over the VSS taps."""
    return tuple((snap(y - PSD_TAP_HALF), snap(y + PSD_TAP_HALF)) for y in VSS_RAIL_Y)


def tap_cont_x(width: float):
    """x of the left edge of each tap Cont in a cell `width` wide."""
    n = int(round(width / CONT_PITCH))
    return [snap(CONT_X0 + k * CONT_PITCH) for k in range(n)]
