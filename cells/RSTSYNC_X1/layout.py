from layout.build import cell_module
from layout.cell import LayoutError
from layout.stick import row_cell

SYNC2RN = cell_module("SYNC2RN_X1")


def replaced(text, old, new):
    if old not in text:
        raise LayoutError(f"RSTSYNC_X1: SYNC2RN_X1 has no '{old}' to tie off")
    return text.replace(old, new)


# SYNC2RN_X1 with the first D tied high, which leaves the first input gate its PMOS alone
NMOS = replaced(SYNC2RN.NMOS, "master1_keep_n clkp m1 clkn D", "master1_keep_n clkp m1 | - clkn -")
PMOS = replaced(SYNC2RN.PMOS, "{0.96} D clkp m1", "{0.96} VDD clkp m1")
ROUTES = {**{net: track for net, track in SYNC2RN.ROUTES.items() if net != "D"}, "CLK": 2, "clkn": 1, "clkp": 2}
PINS = ("CLK", "RN", "Q")


def build():
    return row_cell("RSTSYNC_X1", NMOS, PMOS, ROUTES, PINS).cell
