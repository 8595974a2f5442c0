* TIEHILO: HI = 1, LO = 0 from devices gated by the internal nodes a (low) and b (high)
.SUBCKT TIEHILO HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
* LOOP
* b pulls a low and a pulls b high. The diode-connected devices start the loop from any
* power-up state.
MN0 a b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN3 a a VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 b b VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP3 b a VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* OUTPUTS
MN1 LO b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP2 HI a VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* the rows' other devices, held off by the loop
MN2 LO a VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1 HI b VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ENDS
