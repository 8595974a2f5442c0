* Flop energy a cycle, DFFRN_X1, SYNC2RN_X1 and RSTSYNC_X1 beside sg13g2_dfrbpq_1, D changing every other cycle; 16 cycles after 4
* Written by benches/energy.py, which runs the same circuit, stimulus and measures with the extracted netlists

* DFFRN_X1
VSUP_dffrn vdd_dffrn 0 {vdd}
VCLK_dffrn clk_dffrn 0 pulse(0 {vdd} 500p 50p 50p 950p 2000p)
VRN_dffrn rn_dffrn 0 pwl(0 0 2000p 0 2050p {vdd})
VD_dffrn d_dffrn 0 pulse(0 {vdd} 1000p 50p 50p 3950p 8000p)
Xdffrn d_dffrn clk_dffrn rn_dffrn q_dffrn vdd_dffrn 0 DFFRN_X1
CL_dffrn q_dffrn 0 5f

* sg13g2_dfrbpq_1
VSUP_kit_x1 vdd_kit_x1 0 {vdd}
VCLK_kit_x1 clk_kit_x1 0 pulse(0 {vdd} 500p 50p 50p 950p 2000p)
VRN_kit_x1 rn_kit_x1 0 pwl(0 0 2000p 0 2050p {vdd})
VD_kit_x1 d_kit_x1 0 pulse(0 {vdd} 1000p 50p 50p 3950p 8000p)
Xkit_x1 q_kit_x1 clk_kit_x1 d_kit_x1 rn_kit_x1 vdd_kit_x1 0 sg13g2_dfrbpq_1
CL_kit_x1 q_kit_x1 0 5f

* SYNC2RN_X1
VSUP_sync2rn vdd_sync2rn 0 {vdd}
VCLK_sync2rn clk_sync2rn 0 pulse(0 {vdd} 500p 50p 50p 950p 2000p)
VRN_sync2rn rn_sync2rn 0 pwl(0 0 2000p 0 2050p {vdd})
VD_sync2rn d_sync2rn 0 pulse(0 {vdd} 1000p 50p 50p 3950p 8000p)
Xsync2rn d_sync2rn clk_sync2rn rn_sync2rn q_sync2rn vdd_sync2rn 0 SYNC2RN_X1
CL_sync2rn q_sync2rn 0 5f

* 2 x sg13g2_dfrbpq_1
VSUP_kit_x2 vdd_kit_x2 0 {vdd}
VCLK_kit_x2 clk_kit_x2 0 pulse(0 {vdd} 500p 50p 50p 950p 2000p)
VRN_kit_x2 rn_kit_x2 0 pwl(0 0 2000p 0 2050p {vdd})
VD_kit_x2 d_kit_x2 0 pulse(0 {vdd} 1000p 50p 50p 3950p 8000p)
Xkit_x2a q_kit_x2_a clk_kit_x2 d_kit_x2 rn_kit_x2 vdd_kit_x2 0 sg13g2_dfrbpq_1
Xkit_x2b q_kit_x2 clk_kit_x2 q_kit_x2_a rn_kit_x2 vdd_kit_x2 0 sg13g2_dfrbpq_1
CL_kit_x2 q_kit_x2 0 5f

* RSTSYNC_X1
VSUP_rstsync vdd_rstsync 0 {vdd}
VCLK_rstsync clk_rstsync 0 pulse(0 {vdd} 500p 50p 50p 950p 2000p)
VRN_rstsync rn_rstsync 0 pwl(0 0 2000p 0 2050p {vdd})
Xrstsync clk_rstsync rn_rstsync q_rstsync vdd_rstsync 0 RSTSYNC_X1
CL_rstsync q_rstsync 0 5f

* 2 x sg13g2_dfrbpq_1, first D tied high
VSUP_kit_x2_tied vdd_kit_x2_tied 0 {vdd}
VCLK_kit_x2_tied clk_kit_x2_tied 0 pulse(0 {vdd} 500p 50p 50p 950p 2000p)
VRN_kit_x2_tied rn_kit_x2_tied 0 pwl(0 0 2000p 0 2050p {vdd})
Xkit_x2_tieda q_kit_x2_tied_a clk_kit_x2_tied vdd_kit_x2_tied rn_kit_x2_tied vdd_kit_x2_tied 0 sg13g2_dfrbpq_1
Xkit_x2_tiedb q_kit_x2_tied clk_kit_x2_tied q_kit_x2_tied_a rn_kit_x2_tied vdd_kit_x2_tied 0 sg13g2_dfrbpq_1
CL_kit_x2_tied q_kit_x2_tied 0 5f

.tran 5p 40000p 0 5p

.meas tran qs_dffrn integ i(VSUP_dffrn) from=8000p to=40000p
.meas tran qc_dffrn_04 integ i(VCLK_dffrn) from=8500p to=9500p
.meas tran qc_dffrn_05 integ i(VCLK_dffrn) from=10500p to=11500p
.meas tran qc_dffrn_06 integ i(VCLK_dffrn) from=12500p to=13500p
.meas tran qc_dffrn_07 integ i(VCLK_dffrn) from=14500p to=15500p
.meas tran qc_dffrn_08 integ i(VCLK_dffrn) from=16500p to=17500p
.meas tran qc_dffrn_09 integ i(VCLK_dffrn) from=18500p to=19500p
.meas tran qc_dffrn_10 integ i(VCLK_dffrn) from=20500p to=21500p
.meas tran qc_dffrn_11 integ i(VCLK_dffrn) from=22500p to=23500p
.meas tran qc_dffrn_12 integ i(VCLK_dffrn) from=24500p to=25500p
.meas tran qc_dffrn_13 integ i(VCLK_dffrn) from=26500p to=27500p
.meas tran qc_dffrn_14 integ i(VCLK_dffrn) from=28500p to=29500p
.meas tran qc_dffrn_15 integ i(VCLK_dffrn) from=30500p to=31500p
.meas tran qc_dffrn_16 integ i(VCLK_dffrn) from=32500p to=33500p
.meas tran qc_dffrn_17 integ i(VCLK_dffrn) from=34500p to=35500p
.meas tran qc_dffrn_18 integ i(VCLK_dffrn) from=36500p to=37500p
.meas tran qc_dffrn_19 integ i(VCLK_dffrn) from=38500p to=39500p
.meas tran qd_dffrn_04 integ i(VD_dffrn) from=9000p to=13000p
.meas tran qd_dffrn_08 integ i(VD_dffrn) from=17000p to=21000p
.meas tran qd_dffrn_12 integ i(VD_dffrn) from=25000p to=29000p
.meas tran qd_dffrn_16 integ i(VD_dffrn) from=33000p to=37000p
.meas tran e_dffrn param='-vdd * (qs_dffrn + qc_dffrn_04 + qc_dffrn_05 + qc_dffrn_06 + qc_dffrn_07 + qc_dffrn_08 + qc_dffrn_09 + qc_dffrn_10 + qc_dffrn_11 + qc_dffrn_12 + qc_dffrn_13 + qc_dffrn_14 + qc_dffrn_15 + qc_dffrn_16 + qc_dffrn_17 + qc_dffrn_18 + qc_dffrn_19 + qd_dffrn_04 + qd_dffrn_08 + qd_dffrn_12 + qd_dffrn_16) / 16'
.meas tran qs_kit_x1 integ i(VSUP_kit_x1) from=8000p to=40000p
.meas tran qc_kit_x1_04 integ i(VCLK_kit_x1) from=8500p to=9500p
.meas tran qc_kit_x1_05 integ i(VCLK_kit_x1) from=10500p to=11500p
.meas tran qc_kit_x1_06 integ i(VCLK_kit_x1) from=12500p to=13500p
.meas tran qc_kit_x1_07 integ i(VCLK_kit_x1) from=14500p to=15500p
.meas tran qc_kit_x1_08 integ i(VCLK_kit_x1) from=16500p to=17500p
.meas tran qc_kit_x1_09 integ i(VCLK_kit_x1) from=18500p to=19500p
.meas tran qc_kit_x1_10 integ i(VCLK_kit_x1) from=20500p to=21500p
.meas tran qc_kit_x1_11 integ i(VCLK_kit_x1) from=22500p to=23500p
.meas tran qc_kit_x1_12 integ i(VCLK_kit_x1) from=24500p to=25500p
.meas tran qc_kit_x1_13 integ i(VCLK_kit_x1) from=26500p to=27500p
.meas tran qc_kit_x1_14 integ i(VCLK_kit_x1) from=28500p to=29500p
.meas tran qc_kit_x1_15 integ i(VCLK_kit_x1) from=30500p to=31500p
.meas tran qc_kit_x1_16 integ i(VCLK_kit_x1) from=32500p to=33500p
.meas tran qc_kit_x1_17 integ i(VCLK_kit_x1) from=34500p to=35500p
.meas tran qc_kit_x1_18 integ i(VCLK_kit_x1) from=36500p to=37500p
.meas tran qc_kit_x1_19 integ i(VCLK_kit_x1) from=38500p to=39500p
.meas tran qd_kit_x1_04 integ i(VD_kit_x1) from=9000p to=13000p
.meas tran qd_kit_x1_08 integ i(VD_kit_x1) from=17000p to=21000p
.meas tran qd_kit_x1_12 integ i(VD_kit_x1) from=25000p to=29000p
.meas tran qd_kit_x1_16 integ i(VD_kit_x1) from=33000p to=37000p
.meas tran e_kit_x1 param='-vdd * (qs_kit_x1 + qc_kit_x1_04 + qc_kit_x1_05 + qc_kit_x1_06 + qc_kit_x1_07 + qc_kit_x1_08 + qc_kit_x1_09 + qc_kit_x1_10 + qc_kit_x1_11 + qc_kit_x1_12 + qc_kit_x1_13 + qc_kit_x1_14 + qc_kit_x1_15 + qc_kit_x1_16 + qc_kit_x1_17 + qc_kit_x1_18 + qc_kit_x1_19 + qd_kit_x1_04 + qd_kit_x1_08 + qd_kit_x1_12 + qd_kit_x1_16) / 16'
.meas tran qs_sync2rn integ i(VSUP_sync2rn) from=8000p to=40000p
.meas tran qc_sync2rn_04 integ i(VCLK_sync2rn) from=8500p to=9500p
.meas tran qc_sync2rn_05 integ i(VCLK_sync2rn) from=10500p to=11500p
.meas tran qc_sync2rn_06 integ i(VCLK_sync2rn) from=12500p to=13500p
.meas tran qc_sync2rn_07 integ i(VCLK_sync2rn) from=14500p to=15500p
.meas tran qc_sync2rn_08 integ i(VCLK_sync2rn) from=16500p to=17500p
.meas tran qc_sync2rn_09 integ i(VCLK_sync2rn) from=18500p to=19500p
.meas tran qc_sync2rn_10 integ i(VCLK_sync2rn) from=20500p to=21500p
.meas tran qc_sync2rn_11 integ i(VCLK_sync2rn) from=22500p to=23500p
.meas tran qc_sync2rn_12 integ i(VCLK_sync2rn) from=24500p to=25500p
.meas tran qc_sync2rn_13 integ i(VCLK_sync2rn) from=26500p to=27500p
.meas tran qc_sync2rn_14 integ i(VCLK_sync2rn) from=28500p to=29500p
.meas tran qc_sync2rn_15 integ i(VCLK_sync2rn) from=30500p to=31500p
.meas tran qc_sync2rn_16 integ i(VCLK_sync2rn) from=32500p to=33500p
.meas tran qc_sync2rn_17 integ i(VCLK_sync2rn) from=34500p to=35500p
.meas tran qc_sync2rn_18 integ i(VCLK_sync2rn) from=36500p to=37500p
.meas tran qc_sync2rn_19 integ i(VCLK_sync2rn) from=38500p to=39500p
.meas tran qd_sync2rn_04 integ i(VD_sync2rn) from=9000p to=13000p
.meas tran qd_sync2rn_08 integ i(VD_sync2rn) from=17000p to=21000p
.meas tran qd_sync2rn_12 integ i(VD_sync2rn) from=25000p to=29000p
.meas tran qd_sync2rn_16 integ i(VD_sync2rn) from=33000p to=37000p
.meas tran e_sync2rn param='-vdd * (qs_sync2rn + qc_sync2rn_04 + qc_sync2rn_05 + qc_sync2rn_06 + qc_sync2rn_07 + qc_sync2rn_08 + qc_sync2rn_09 + qc_sync2rn_10 + qc_sync2rn_11 + qc_sync2rn_12 + qc_sync2rn_13 + qc_sync2rn_14 + qc_sync2rn_15 + qc_sync2rn_16 + qc_sync2rn_17 + qc_sync2rn_18 + qc_sync2rn_19 + qd_sync2rn_04 + qd_sync2rn_08 + qd_sync2rn_12 + qd_sync2rn_16) / 16'
.meas tran qs_kit_x2 integ i(VSUP_kit_x2) from=8000p to=40000p
.meas tran qc_kit_x2_04 integ i(VCLK_kit_x2) from=8500p to=9500p
.meas tran qc_kit_x2_05 integ i(VCLK_kit_x2) from=10500p to=11500p
.meas tran qc_kit_x2_06 integ i(VCLK_kit_x2) from=12500p to=13500p
.meas tran qc_kit_x2_07 integ i(VCLK_kit_x2) from=14500p to=15500p
.meas tran qc_kit_x2_08 integ i(VCLK_kit_x2) from=16500p to=17500p
.meas tran qc_kit_x2_09 integ i(VCLK_kit_x2) from=18500p to=19500p
.meas tran qc_kit_x2_10 integ i(VCLK_kit_x2) from=20500p to=21500p
.meas tran qc_kit_x2_11 integ i(VCLK_kit_x2) from=22500p to=23500p
.meas tran qc_kit_x2_12 integ i(VCLK_kit_x2) from=24500p to=25500p
.meas tran qc_kit_x2_13 integ i(VCLK_kit_x2) from=26500p to=27500p
.meas tran qc_kit_x2_14 integ i(VCLK_kit_x2) from=28500p to=29500p
.meas tran qc_kit_x2_15 integ i(VCLK_kit_x2) from=30500p to=31500p
.meas tran qc_kit_x2_16 integ i(VCLK_kit_x2) from=32500p to=33500p
.meas tran qc_kit_x2_17 integ i(VCLK_kit_x2) from=34500p to=35500p
.meas tran qc_kit_x2_18 integ i(VCLK_kit_x2) from=36500p to=37500p
.meas tran qc_kit_x2_19 integ i(VCLK_kit_x2) from=38500p to=39500p
.meas tran qd_kit_x2_04 integ i(VD_kit_x2) from=9000p to=13000p
.meas tran qd_kit_x2_08 integ i(VD_kit_x2) from=17000p to=21000p
.meas tran qd_kit_x2_12 integ i(VD_kit_x2) from=25000p to=29000p
.meas tran qd_kit_x2_16 integ i(VD_kit_x2) from=33000p to=37000p
.meas tran e_kit_x2 param='-vdd * (qs_kit_x2 + qc_kit_x2_04 + qc_kit_x2_05 + qc_kit_x2_06 + qc_kit_x2_07 + qc_kit_x2_08 + qc_kit_x2_09 + qc_kit_x2_10 + qc_kit_x2_11 + qc_kit_x2_12 + qc_kit_x2_13 + qc_kit_x2_14 + qc_kit_x2_15 + qc_kit_x2_16 + qc_kit_x2_17 + qc_kit_x2_18 + qc_kit_x2_19 + qd_kit_x2_04 + qd_kit_x2_08 + qd_kit_x2_12 + qd_kit_x2_16) / 16'
.meas tran qs_rstsync integ i(VSUP_rstsync) from=8000p to=40000p
.meas tran qc_rstsync_04 integ i(VCLK_rstsync) from=8500p to=9500p
.meas tran qc_rstsync_05 integ i(VCLK_rstsync) from=10500p to=11500p
.meas tran qc_rstsync_06 integ i(VCLK_rstsync) from=12500p to=13500p
.meas tran qc_rstsync_07 integ i(VCLK_rstsync) from=14500p to=15500p
.meas tran qc_rstsync_08 integ i(VCLK_rstsync) from=16500p to=17500p
.meas tran qc_rstsync_09 integ i(VCLK_rstsync) from=18500p to=19500p
.meas tran qc_rstsync_10 integ i(VCLK_rstsync) from=20500p to=21500p
.meas tran qc_rstsync_11 integ i(VCLK_rstsync) from=22500p to=23500p
.meas tran qc_rstsync_12 integ i(VCLK_rstsync) from=24500p to=25500p
.meas tran qc_rstsync_13 integ i(VCLK_rstsync) from=26500p to=27500p
.meas tran qc_rstsync_14 integ i(VCLK_rstsync) from=28500p to=29500p
.meas tran qc_rstsync_15 integ i(VCLK_rstsync) from=30500p to=31500p
.meas tran qc_rstsync_16 integ i(VCLK_rstsync) from=32500p to=33500p
.meas tran qc_rstsync_17 integ i(VCLK_rstsync) from=34500p to=35500p
.meas tran qc_rstsync_18 integ i(VCLK_rstsync) from=36500p to=37500p
.meas tran qc_rstsync_19 integ i(VCLK_rstsync) from=38500p to=39500p
.meas tran e_rstsync param='-vdd * (qs_rstsync + qc_rstsync_04 + qc_rstsync_05 + qc_rstsync_06 + qc_rstsync_07 + qc_rstsync_08 + qc_rstsync_09 + qc_rstsync_10 + qc_rstsync_11 + qc_rstsync_12 + qc_rstsync_13 + qc_rstsync_14 + qc_rstsync_15 + qc_rstsync_16 + qc_rstsync_17 + qc_rstsync_18 + qc_rstsync_19) / 16'
.meas tran qs_kit_x2_tied integ i(VSUP_kit_x2_tied) from=8000p to=40000p
.meas tran qc_kit_x2_tied_04 integ i(VCLK_kit_x2_tied) from=8500p to=9500p
.meas tran qc_kit_x2_tied_05 integ i(VCLK_kit_x2_tied) from=10500p to=11500p
.meas tran qc_kit_x2_tied_06 integ i(VCLK_kit_x2_tied) from=12500p to=13500p
.meas tran qc_kit_x2_tied_07 integ i(VCLK_kit_x2_tied) from=14500p to=15500p
.meas tran qc_kit_x2_tied_08 integ i(VCLK_kit_x2_tied) from=16500p to=17500p
.meas tran qc_kit_x2_tied_09 integ i(VCLK_kit_x2_tied) from=18500p to=19500p
.meas tran qc_kit_x2_tied_10 integ i(VCLK_kit_x2_tied) from=20500p to=21500p
.meas tran qc_kit_x2_tied_11 integ i(VCLK_kit_x2_tied) from=22500p to=23500p
.meas tran qc_kit_x2_tied_12 integ i(VCLK_kit_x2_tied) from=24500p to=25500p
.meas tran qc_kit_x2_tied_13 integ i(VCLK_kit_x2_tied) from=26500p to=27500p
.meas tran qc_kit_x2_tied_14 integ i(VCLK_kit_x2_tied) from=28500p to=29500p
.meas tran qc_kit_x2_tied_15 integ i(VCLK_kit_x2_tied) from=30500p to=31500p
.meas tran qc_kit_x2_tied_16 integ i(VCLK_kit_x2_tied) from=32500p to=33500p
.meas tran qc_kit_x2_tied_17 integ i(VCLK_kit_x2_tied) from=34500p to=35500p
.meas tran qc_kit_x2_tied_18 integ i(VCLK_kit_x2_tied) from=36500p to=37500p
.meas tran qc_kit_x2_tied_19 integ i(VCLK_kit_x2_tied) from=38500p to=39500p
.meas tran e_kit_x2_tied param='-vdd * (qs_kit_x2_tied + qc_kit_x2_tied_04 + qc_kit_x2_tied_05 + qc_kit_x2_tied_06 + qc_kit_x2_tied_07 + qc_kit_x2_tied_08 + qc_kit_x2_tied_09 + qc_kit_x2_tied_10 + qc_kit_x2_tied_11 + qc_kit_x2_tied_12 + qc_kit_x2_tied_13 + qc_kit_x2_tied_14 + qc_kit_x2_tied_15 + qc_kit_x2_tied_16 + qc_kit_x2_tied_17 + qc_kit_x2_tied_18 + qc_kit_x2_tied_19) / 16'
.meas tran dffrn_vs_kit param='e_dffrn / e_kit_x1'
.meas tran sync2rn_vs_kit param='e_sync2rn / e_kit_x2'
.meas tran rstsync_vs_kit param='e_rstsync / e_kit_x2_tied'
.end
