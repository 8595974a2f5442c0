from layout.stick import row_cell

# mirror adder: carry stage beside the CO inverter, sum stage beside the S inverter; A runs in
# the poly channel under the NMOS and B in the one over the PMOS
NMOS = ("CO co_n VSS B ~carry_n2 A co_n CI carry_n1 A VSS B carry_n1"
        " | VSS A sum_n1 B VSS CI sum_n1 co_n s_n A ~sum_n2 B ~sum_n3 CI VSS s_n S")
PMOS = ("CO co_n VDD B ~carry_p2 A co_n CI carry_p1 A VDD B carry_p1"
        " | VDD A sum_p1 B VDD CI sum_p1 co_n s_n A ~sum_p2 B ~sum_p3 CI VDD s_n S")
ROUTES = {"co_n": 1, "s_n": 3, "CI": 2, "A": 3, "B": 2, "CO": 3, "S": 2,
          "carry_n1": 0, "sum_n1": 0, "carry_p1": 4, "sum_p1": 4}
PINS = ("A", "B", "CI", "S", "CO")
TAPS = {"A": [2], "B": [1]}


def build():
    return row_cell("FA_X1", NMOS, PMOS, ROUTES, PINS, taps=TAPS, widths=(0.64, 0.96),
                    clocks=("A", "B"), short_supplies=True).cell
