"""Shapes shared by the SWANTE generators.

template_shapes(width) gives the double-height template's own shapes (architecture, section 3)
for a row cell `width` um wide: rails, taps, NWell, pSD and the cell box. The generators draw
them from here, and tests/test_template.py compares every built cell with them. Every number
comes from swante/template.py.
"""

from swante import template as T


def _check_width(width: float) -> int:
    """Number of sites in a cell `width` um wide; raises unless it is whole and positive."""
    n = int(round(width / T.SITE_W))
    if n < 1 or abs(n * T.SITE_W - width) > T.GRID / 10:
        raise ValueError(f"cell width {width} um is not a whole number of {T.SITE_W} um sites")
    return n


def template_shapes(width: float) -> dict:
    """The template's shapes for a row cell `width` um wide.

    Returns a dict: layer name (as in template.LAYERS) -> list of (x1, y1, x2, y2) boxes in um,
    on the grid. Layers: Metal1 (the three rails), Activ (the taps under them), Cont (the tap
    contacts), NWell (one band), pSD (the two pMOS bands and the two VSS taps), prBoundary.
    """
    n = _check_width(width)
    w = T.snap(n * T.SITE_W)
    shapes = {"Metal1": [], "Activ": [], "Cont": [], "NWell": [], "pSD": [], "prBoundary": []}

    for _net, y in T.rails():
        shapes["Metal1"].append((0.0, T.snap(y - T.RAIL_W / 2), w, T.snap(y + T.RAIL_W / 2)))
        shapes["Activ"].append((0.0, T.snap(y - T.TAP_H / 2), w, T.snap(y + T.TAP_H / 2)))
        for x in T.tap_cont_x(w):
            shapes["Cont"].append(
                (x, T.snap(y - T.CONT_W / 2), T.snap(x + T.CONT_W), T.snap(y + T.CONT_W / 2))
            )

    shapes["NWell"].append(
        (T.snap(-T.NWELL_EXT_X), T.NWELL_Y[0], T.snap(w + T.NWELL_EXT_X), T.NWELL_Y[1])
    )
    for y1, y2 in tuple(T.PSD_PMOS_Y) + tuple(T.psd_tap_y()):
        shapes["pSD"].append((T.snap(-T.PSD_EXT_X), T.snap(y1), T.snap(w + T.PSD_EXT_X), T.snap(y2)))

    shapes["prBoundary"].append((0.0, 0.0, w, T.SITE_H))
    return shapes
