from pdkmaster.design import library as lbry

from . import canvas as C
from . import placer as P


def plan() -> P.Plan:
    return P.Plan(
        # stack from X down to the foot, precharge on the foot's gate
        lower=P.Row(nmos=("MN_B", "MN_A", "MN_FOOT"), pmos=("MP_PRE",),
                    shared=(("MN_FOOT", "MP_PRE"),), pins=("A", "B", "CLK")),
        # keeper shares VDD with the output inverter
        upper=P.Row(nmos=("MN_OUT",), pmos=("MP_KEEP", "MP_OUT"),
                    shared=(("MN_OUT", "MP_OUT"),), outer=("X",), pins=("Y",)),
        trunks=("X",),
    )


def dom_and2(lib: lbry.Library, name: str = "swante_dom_and2_1", table: dict = None):
    return P.draw(lib, name, (table or C.cell_table())[name], plan())


GENERATORS = {"swante_dom_and2_1": dom_and2}
