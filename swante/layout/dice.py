from pdkmaster.design import library as lbry

from . import canvas as C
from . import placer as P


def latch_plan() -> P.Plan:
    return P.Plan(
        # X1 and X2 with their writes, the DI and DN inverters on D between them; X2's pMOS
        # drain over its first nMOS drain, clear of X4's in the upper row
        lower=P.Row(nmos=("MN1", "~", "MW1", "MN_DI", "MN_DN", "MW2", "~", "MN2"),
                    pmos=("MP1", "~", "MP_DI", "MP_DN", "~", "MP2"),
                    shared=(("MN_DN", "MP_DN"), ("MN_DI", "MP_DI")), stacked=("X1", "X2"),
                    pins=("D", "GATE")),
        # X4 at the left end, away from X2 at the lower row's right end; X3 towards the right
        # beside the DB inverter that feeds its write, Q inverter last
        upper=P.Row(nmos=("MN4", "~", "MW4", "~", "MN_DB", "MW3", "MN3", "MN_Q"),
                    pmos=("MP4", "~", "MP_DB", "~", "MP3", "MP_Q"),
                    shared=(("MN_Q", "MP_Q"), ("MN_DB", "MP_DB")), stacked=("X4", "X3"),
                    pins=("Q",)),
        trunks=("X1", "X4", "X2", "DN", "X3", "DB", "DI", "GATE"),
    )


def dlhq(lib: lbry.Library, name: str = "swante_dice_dlhq_1", table: dict = None):
    return P.draw(lib, name, (table or C.cell_table())[name], latch_plan())


GENERATORS = {"swante_dice_dlhq_1": dlhq}
