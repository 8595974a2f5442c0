from layout.stick import row_cell

# two input fingers around an, then INV_X4's four output fingers; A joins its gates in the
# poly channel over the PMOS and an in the one under the NMOS
NMOS = "VSS A an A VSS an Y an VSS an Y an VSS"
PMOS = "VDD A an A VDD an Y an VDD an Y an VDD"
ROUTES = {"A": 1, "an": 2, "Y": 3}
PINS = ("A", "Y")


def build():
    return row_cell("BUF_X4", NMOS, PMOS, ROUTES, PINS, widths=(0.74, 1.12), clocks=("an", "A"), side_contacts=True).cell
