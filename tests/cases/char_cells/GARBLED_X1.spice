* GARBLED_X1, cut off before its .ends
.subckt GARBLED_X1 A Y VDD VSS
X0 an A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 an A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
X2 Y an VSS VSS sg13_lv_nm