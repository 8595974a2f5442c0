from layout.stick import row_cell

# two DFFRN_X1 stages on one pair of clock inverters; stage 1's master is widened
NMOS = ("clkn CLK VSS clkn clkp"
        " | {0.64} master1_keep_n clkp m1 clkn D"
        " | {0.64} master1_keep_n mn1 VSS RN ~master1_stack m1 mn1"
        " | mn1 clkp s1 clkn ~slave1_keep_n1 q1 ~slave1_keep_n2 RN VSS s1 q1"
        " | master2_keep_n clkp m2 clkn q1"
        " | master2_keep_n mn2 VSS RN ~master2_stack m2 mn2 clkp s2 clkn ~slave2_keep_n1 sn2 ~slave2_keep_n2 RN VSS s2 sn2"
        " | {0.74} VSS s2 Q")
PMOS = ("clkn CLK VDD clkn clkp"
        " | {0.96} D clkp m1 clkn ~master1_keep_p mn1 VDD RN mn1 m1 VDD"
        " | slave1_keep_p clkp s1 clkn mn1 | slave1_keep_p q1 VDD RN s1"
        " | VDD s1 q1 clkp m2 clkn ~master2_keep_p mn2 VDD RN mn2 m2 VDD"
        " | slave2_keep_p clkp s2 clkn mn2 | slave2_keep_p sn2 VDD RN s2 | sn2 s2 VDD | {1.12} VDD s2 Q")
ROUTES = {"CLK": 3, "clkn": 2, "clkp": 1, "D": 2, "RN": 2, "q1": 1, "Q": 1,
          "m1": 3, "mn1": 1, "s1": 3, "master1_keep_n": 0, "slave1_keep_p": 4,
          "m2": 3, "mn2": 1, "s2": 3, "sn2": 1, "master2_keep_n": 0, "slave2_keep_p": 4}
PINS = ("D", "CLK", "RN", "Q")


def build():
    return row_cell("SYNC2RN_X1", NMOS, PMOS, ROUTES, PINS).cell
