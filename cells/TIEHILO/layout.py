from layout.stick import row_cell

NMOS = "a b VSS b LO a VSS a a"
PMOS = "b b VDD b HI a VDD a b"
ROUTES = {"a": 2, "b": 3, "HI": 4, "LO": 1}
PINS = ("HI", "LO")


def build():
    return row_cell("TIEHILO", NMOS, PMOS, ROUTES, PINS, clocks=("", ""), side_contacts=True).cell
