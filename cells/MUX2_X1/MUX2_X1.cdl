* MUX2_X1: Y = S ? A1 : A0, two NAND2 into a NAND2
.SUBCKT MUX2_X1 A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
* SELECT INVERTER
MN0 sn S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 sn S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* y0 = !(A0 & sn)
MN1 y0 A0 stack0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 stack0 sn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 y0 A0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 y0 sn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* y1 = !(A1 & S)
MN3 y1 A1 stack1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 stack1 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 y1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 y1 S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* OUTPUT
MN5 Y y0 stack_out VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN6 stack_out y1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 Y y0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP6 Y y1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
