from layout.stick import row_cell

NMOS = "VSS A Y"
PMOS = "VDD A Y"
ROUTES = {"A": 2, "Y": 3}
PINS = ("A", "Y")


def build():
    return row_cell("INV_X1", NMOS, PMOS, ROUTES, PINS, widths=(0.74, 1.12), clocks=("", ""), side_contacts=True).cell
