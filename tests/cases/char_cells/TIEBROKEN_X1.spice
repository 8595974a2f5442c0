* TIEBROKEN_X1, TIEHILO with the LO transistor of a model the kit does not have
.subckt TIEBROKEN_X1 HI LO VDD VSS
X0 gate_low gate_low VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 HI gate_low VDD VDD sg13_lv_pmos w=0.64u l=0.13u
X2 gate_high gate_high VDD VDD sg13_lv_pmos w=0.64u l=0.13u
X3 LO gate_high VSS VSS sg13_lv_nmos_none w=0.42u l=0.13u
.ends TIEBROKEN_X1
