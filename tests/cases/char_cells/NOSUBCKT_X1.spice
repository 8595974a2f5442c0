* OTHER_X1, the netlist of NOSUBCKT_X1 holds only this cell
.subckt OTHER_X1 A Y VDD VSS
X0 an A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 an A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
X2 Y an VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 Y an VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends OTHER_X1
