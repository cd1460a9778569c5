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


def twin_plan() -> P.Plan:
    return P.Plan(
        # foot, then each twin beside the stack node it raises; X and the precharge pMOS on
        # one column at the right end
        lower=P.Row(nmos=("MN_FOOT", "MT_A", "MN_A", "MN_B", "MT_B"), pmos=("MP_PRE",),
                    stacked=("X",), pins=("A", "B", "CLK")),
        upper=P.Row(nmos=("MN_OUT",), pmos=("MP_KEEP", "MP_OUT"),
                    shared=(("MN_OUT", "MP_OUT"),), outer=("X",), pins=("Y",)),
        # the twins' X pads are wired to the trunk by the model
        trunks=("X",), land=True,
    )


def int_plan() -> P.Plan:
    return P.Plan(
        # MNT1 beside the stack node VS it raises; X and the precharge pMOS on one column
        lower=P.Row(nmos=("MN_FOOT", "MN_A", "MNT1", "MN_B"), pmos=("MP_PRE",),
                    stacked=("X",), pins=("A", "B", "CLK")),
        # VG's devices and the CLKB inverter beside the output inverter
        upper=P.Row(nmos=("MN_OUT", "MNT3", "MNT4", "MNT2", "MN_CKB"),
                    pmos=("MP_KEEP", "MP_OUT", "|", "MP_CKB"),
                    shared=(("MN_OUT", "MP_OUT"),), pins=("Y",)),
        trunks=("X", "VG", "CLK"), land=True,
    )


def dom_and2(lib: lbry.Library, name: str = "swante_dom_and2_1", table: dict = None):
    return P.draw(lib, name, (table or C.cell_table())[name], plan())


def twin_and2(lib: lbry.Library, name: str = "swante_twin_and2_1", table: dict = None):
    return P.draw(lib, name, (table or C.cell_table())[name], twin_plan())


def int_and2(lib: lbry.Library, name: str = "swante_int_and2_1", table: dict = None):
    return P.draw(lib, name, (table or C.cell_table())[name], int_plan())


GENERATORS = {"swante_dom_and2_1": dom_and2, "swante_twin_and2_1": twin_and2,
              "swante_int_and2_1": int_and2}
