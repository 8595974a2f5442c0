from layout.stick import row_cell

NMOS = "VSS B ~stack A Y"
PMOS = "VDD B Y A VDD"
ROUTES = {"A": 1, "B": 2, "Y": 3}
PINS = ("A", "B", "Y")


def build():
    return row_cell("NAND2_X1", NMOS, PMOS, ROUTES, PINS, widths=(0.74, 1.12), clocks=("", ""), side_contacts=True).cell
