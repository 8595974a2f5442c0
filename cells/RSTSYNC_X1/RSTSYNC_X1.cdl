* RSTSYNC_X1: RN low clears Q at once, Q rises on the second CLK edge after RN rises
.SUBCKT RSTSYNC_X1 CLK RN Q VDD VSS
*.PININFO CLK:I RN:I Q:O VDD:B VSS:B
* CLOCK INVERTERS, shared by both stages
MN0 clkn CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 clkn CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN1 clkp clkn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1 clkp clkn VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* STAGE 1 MASTER, loop widened for a short regeneration time
* D is tied high, so the input gate is its PMOS alone
MP2 VDD clkp m1 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MN3 mn1 m1 master1_stack VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN4 master1_stack RN VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP3 mn1 m1 VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP4 mn1 RN VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MN5 m1 clkp master1_keep_n VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN6 master1_keep_n mn1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP5 m1 clkn master1_keep_p VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP6 master1_keep_p mn1 VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
* STAGE 1 SLAVE
MN7 mn1 clkp s1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP7 mn1 clkn s1 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN8 q1 s1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP8 q1 s1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN9 s1 clkn slave1_keep_n1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN10 slave1_keep_n1 q1 slave1_keep_n2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN11 slave1_keep_n2 RN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP9 s1 clkp slave1_keep_p VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP10 slave1_keep_p q1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP11 s1 RN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* STAGE 2 MASTER
MN12 q1 clkn m2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP12 q1 clkp m2 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN13 mn2 m2 master2_stack VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN14 master2_stack RN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP13 mn2 m2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP14 mn2 RN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN15 m2 clkp master2_keep_n VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN16 master2_keep_n mn2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP15 m2 clkn master2_keep_p VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP16 master2_keep_p mn2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* STAGE 2 SLAVE
MN17 mn2 clkp s2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP17 mn2 clkn s2 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN18 sn2 s2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP18 sn2 s2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN19 s2 clkn slave2_keep_n1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN20 slave2_keep_n1 sn2 slave2_keep_n2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN21 slave2_keep_n2 RN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP19 s2 clkp slave2_keep_p VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP20 slave2_keep_p sn2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP21 s2 RN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* OUTPUT
MN22 Q s2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP22 Q s2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
