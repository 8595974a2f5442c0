from layout.stick import row_cell

# sn = !S and the NAND of A0 and sn in one diffusion, the NAND of A1 and S and the output NAND
# in the other; S joins its two gates in the poly channel under the NMOS
NMOS = "sn S VSS sn ~stack0 A0 y0 | Y y0 ~stack_out y1 VSS S ~stack1 A1 y1"
PMOS = "sn S VDD sn y0 A0 VDD | VDD y0 Y y1 VDD S y1 A1 VDD"
ROUTES = {"A0": 3, "A1": 2, "S": 1, "sn": 3, "Y": 1, "y0": 2, "y1": 3}
PINS = ("A0", "A1", "S", "Y")
TAPS = {"S": [5]}


def build():
    return row_cell("MUX2_X1", NMOS, PMOS, ROUTES, PINS, taps=TAPS, widths=(0.74, 1.12), clocks=("S", ""),
                    side_contacts=True).cell
