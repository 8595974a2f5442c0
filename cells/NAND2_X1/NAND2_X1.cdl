* NAND2_X1: Y = !(A & B), A on the output side of the NMOS stack
.SUBCKT NAND2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A stack VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 stack B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
