from layout.stick import Stick

# NMOS and PMOS rows share every gate column, clkn runs under the NMOS and clkp over the PMOS
NMOS = ("clkn CLK VSS clkn clkp | master_keep_n clkp m clkn D"
        " | master_keep_n mn VSS RN ~master_stack m mn clkp s clkn ~slave_keep_n1 sn ~slave_keep_n2 RN VSS s sn"
        " | {0.74} VSS s Q")
PMOS = ("clkn CLK VDD clkn clkp | D clkp m clkn ~master_keep_p mn VDD RN mn m VDD"
        " | slave_keep_p clkp s clkn mn | slave_keep_p sn VDD RN s | sn s VDD | {1.12} VDD s Q")
TRACKS = (1.26, 1.68, 2.10, 2.52, 2.94)
ROUTES = {"s": 1, "RN": 3, "mn": 2, "m": 4, "sn": 2, "master_keep_n": 1, "slave_keep_p": 4, "D": 3,
          "clkn": 1, "clkp": 2, "Q": 2, "CLK": 2}
TAPS = {"clkn": [1], "clkp": [2]}
PINS = ("D", "CLK", "RN", "Q")


def build():
    stick = Stick("DFFRN_X1", NMOS, PMOS, 0.42, 0.64, "clkn", "clkp", TRACKS)
    cell = stick.layout()
    stick.route(ROUTES, PINS, TAPS)
    return cell
