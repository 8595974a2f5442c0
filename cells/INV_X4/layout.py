from layout.stick import row_cell

# four fingers; A joins its gates in the poly channel under the NMOS
NMOS = "VSS A Y A VSS A Y A VSS"
PMOS = "VDD A Y A VDD A Y A VDD"
ROUTES = {"A": 2, "Y": 3}
PINS = ("A", "Y")


def build():
    return row_cell("INV_X4", NMOS, PMOS, ROUTES, PINS, widths=(0.74, 1.12), clocks=("A", ""), side_contacts=True).cell
