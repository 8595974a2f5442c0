* BUF_X4: Y = A, a two-finger input inverter driving INV_X4's output stage
.SUBCKT BUF_X4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* INPUT STAGE
MN0 an A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 an A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 an A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 an A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* OUTPUT STAGE
MN2 Y an VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Y an VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 Y an VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 Y an VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 Y an VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Y an VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 Y an VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 Y an VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
