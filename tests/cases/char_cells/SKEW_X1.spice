* SKEW_X1, two inverters, the first switching far below VDD/2
.subckt SKEW_X1 A Y VDD VSS
X0 an A VSS VSS sg13_lv_nmos w=4u l=0.13u
X1 an A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X2 Y an VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 Y an VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends SKEW_X1
