from layout.stick import row_cell

# NMOS and PMOS rows share every gate column, clkn runs under the NMOS and clkp over the PMOS
NMOS = ("clkn CLK VSS clkn clkp | master_keep_n clkp m clkn D"
        " | master_keep_n mn VSS RN ~master_stack m mn clkp s clkn ~slave_keep_n1 sn ~slave_keep_n2 RN VSS s sn"
        " | {0.74} VSS s Q")
PMOS = ("clkn CLK VDD clkn clkp | D clkp m clkn ~master_keep_p mn VDD RN mn m VDD"
        " | slave_keep_p clkp s clkn mn | slave_keep_p sn VDD RN s | sn s VDD | {1.12} VDD s Q")
ROUTES = {"s": 1, "RN": 3, "mn": 2, "m": 4, "sn": 2, "master_keep_n": 1, "slave_keep_p": 4, "D": 3,
          "clkn": 1, "clkp": 2, "Q": 2, "CLK": 2}
PINS = ("D", "CLK", "RN", "Q")


def build():
    return row_cell("DFFRN_X1", NMOS, PMOS, ROUTES, PINS).cell
