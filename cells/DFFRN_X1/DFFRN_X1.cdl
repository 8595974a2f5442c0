* DFFRN_X1: rising-edge D flop, RN low clears Q whatever CLK does
.SUBCKT DFFRN_X1 D CLK RN Q VDD VSS
*.PININFO D:I CLK:I RN:I Q:O VDD:B VSS:B
* CLOCK INVERTERS
MN0 clkn CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 clkn CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN1 clkp clkn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1 clkp clkn VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* MASTER: input gate open while CLK is low, mn = NAND(m, RN)
MN2 D clkn m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP2 D clkp m VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN3 mn m master_stack VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN4 master_stack RN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP3 mn m VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP4 mn RN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* master keeper, a clocked inverter from mn back to m while CLK is high
MN5 m clkp master_keep_n VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN6 master_keep_n mn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP5 m clkn master_keep_p VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP6 master_keep_p mn VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* SLAVE: pass gate open while CLK is high, sn = !s
MN7 mn clkp s VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP7 mn clkn s VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN8 sn s VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP8 sn s VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* slave keeper, a clocked inverter from sn back to s while CLK is low, its NMOS
* stack cut by RN; RN low pulls s high
MN9 s clkn slave_keep_n1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN10 slave_keep_n1 sn slave_keep_n2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN11 slave_keep_n2 RN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP9 s clkp slave_keep_p VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP10 slave_keep_p sn VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP11 s RN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* OUTPUT
MN12 Q s VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP12 Q s VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
