from swante import template as T


def _check_width(width: float) -> int:
    """Number of sites. Raises ValueError unless it is whole and positive."""
    sites = int(round(width / T.SITE_W))
    if sites < 1 or abs(sites * T.SITE_W - width) > T.GRID / 10:
        raise ValueError(f"cell width {width} um is not a whole number of {T.SITE_W} um sites")
    return sites


def template_shapes(width: float) -> dict:
    """Layer name -> list of (x1, y1, x2, y2) boxes in um, for a cell `width` um wide."""
    sites = _check_width(width)
    w = T.snap(sites * T.SITE_W)
    shapes = {"Metal1": [], "Activ": [], "Cont": [], "NWell": [], "pSD": [], "prBoundary": []}

    # rails, taps and tap contacts
    for _net, y in T.rails():
        shapes["Metal1"].append((0.0, T.snap(y - T.RAIL_W / 2), w, T.snap(y + T.RAIL_W / 2)))
        shapes["Activ"].append((0.0, T.snap(y - T.TAP_H / 2), w, T.snap(y + T.TAP_H / 2)))
        for x in T.tap_cont_x(w):
            shapes["Cont"].append(
                (x, T.snap(y - T.CONT_W / 2), T.snap(x + T.CONT_W), T.snap(y + T.CONT_W / 2))
            )

    # well and implant
    shapes["NWell"].append(
        (T.snap(-T.NWELL_EXT_X), T.NWELL_Y[0], T.snap(w + T.NWELL_EXT_X), T.NWELL_Y[1])
    )
    for y1, y2 in tuple(T.PSD_PMOS_Y) + tuple(T.psd_tap_y()):
        shapes["pSD"].append((T.snap(-T.PSD_EXT_X), T.snap(y1), T.snap(w + T.PSD_EXT_X), T.snap(y2)))

    shapes["prBoundary"].append((0.0, 0.0, w, T.SITE_H))
    return shapes
