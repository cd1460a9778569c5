import functools

from .. import spice

# the kit's 7 x 7 grid (TIMING_DELAY_7x7ds1, POWER_7x7ds1)
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# the kit's constraint index (CONSTRAINT_4x4, mpw_CONSTRAINT_4x4)
CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 1.263, 2.5074)

# slew thresholds of the kit's Liberty, 20 % to 80 %
SLEW_LOW = 0.2
SLEW_HIGH = 0.8


def ramp_ns(slew_ns: float) -> float:
    """Rail-to-rail time of a straight ramp whose 20-80 % slew is slew_ns."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def worst(values: dict, pick=max):
    """The (state, value) that pick chooses; a tie goes to the first state given."""
    if not values:
        raise ValueError("no values to choose from")
    best = None
    for state, value in values.items():
        if best is None or pick(value, best[1]) != best[1]:
            best = (state, value)
    return best


def missing_values(assemble):
    """A value missing from the parts' results stops the cell as a SimulationError."""
    @functools.wraps(assemble)
    def checked(name: str, cell: dict, corner, results: dict) -> dict:
        try:
            return assemble(name, cell, corner, results)
        except KeyError as error:
            raise spice.SimulationError(f"{name} at {corner.name}: no value {error}") from None
    return checked
