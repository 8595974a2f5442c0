* FA_X1: S = A ^ B ^ CI, CO = majority, mirror adder with output inverters
.SUBCKT FA_X1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* CARRY STAGE: co_n = !(A & B | CI & (A | B))
MN0 carry_n1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN1 carry_n1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN2 co_n CI carry_n1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN3 co_n A carry_n2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN4 carry_n2 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 carry_p1 B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP1 carry_p1 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP2 co_n CI carry_p1 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP3 co_n A carry_p2 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP4 carry_p2 B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
* SUM STAGE: s_n = !(A & B & CI | co_n & (A | B | CI))
MN5 sum_n1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN6 sum_n1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN7 sum_n1 CI VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN8 s_n co_n sum_n1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN9 s_n A sum_n2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN10 sum_n2 B sum_n3 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN11 sum_n3 CI VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP5 sum_p1 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP6 sum_p1 B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP7 sum_p1 CI VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP8 s_n co_n sum_p1 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP9 s_n A sum_p2 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP10 sum_p2 B sum_p3 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP11 sum_p3 CI VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
* OUTPUTS
MN12 CO co_n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP12 CO co_n VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MN13 S s_n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP13 S s_n VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
.ENDS
