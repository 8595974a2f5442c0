* XOR2_X1: Y = A ^ B, NOR2 into an AOI21 whose AND is A & B
.SUBCKT XOR2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* NOR2
MN0 nor A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 nor B VSS VSS sg13_lv_nmos w=0.51u l=0.13u ng=1 m=1
MP0 tail A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 nor B tail VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* AOI21
MN2 Y nor VSS VSS sg13_lv_nmos w=0.51u l=0.13u ng=1 m=1
MN3 Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 Y nor pull VDD sg13_lv_pmos w=0.89u l=0.13u ng=1 m=1
MP3 pull A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1 m=1
MP4 pull B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
