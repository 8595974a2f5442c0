* DFFRN_X1, extracted: supply and source charge over 16 cycles, D toggling
* Written by benches/flop_energy_schematic.py, which runs it in build/bench_sizing beside the netlists
.include DFFRN_X1_extracted.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25

VSUP vdd 0 1.2
VCLK clk 0 pulse(0 1.2 500p 50p 50p 950p 2000p)
VRN rn 0 pwl(0p 0 2000p 0 2050p 1.2)
VD d 0 pulse(0 1.2 1000p 50p 50p 1950p 4000p)
Xdut d clk rn q vdd 0 DFFRN_X1
CL q 0 5f

.tran 5p 40000p
.meas tran q_supply integ i(VSUP) from=8000p to=40000p
.meas tran q_clk_04 integ i(VCLK) from=8500p to=9500p
.meas tran q_level_04 find v(q) at=8400p
.meas tran q_clk_05 integ i(VCLK) from=10500p to=11500p
.meas tran q_level_05 find v(q) at=10400p
.meas tran q_clk_06 integ i(VCLK) from=12500p to=13500p
.meas tran q_level_06 find v(q) at=12400p
.meas tran q_clk_07 integ i(VCLK) from=14500p to=15500p
.meas tran q_level_07 find v(q) at=14400p
.meas tran q_clk_08 integ i(VCLK) from=16500p to=17500p
.meas tran q_level_08 find v(q) at=16400p
.meas tran q_clk_09 integ i(VCLK) from=18500p to=19500p
.meas tran q_level_09 find v(q) at=18400p
.meas tran q_clk_10 integ i(VCLK) from=20500p to=21500p
.meas tran q_level_10 find v(q) at=20400p
.meas tran q_clk_11 integ i(VCLK) from=22500p to=23500p
.meas tran q_level_11 find v(q) at=22400p
.meas tran q_clk_12 integ i(VCLK) from=24500p to=25500p
.meas tran q_level_12 find v(q) at=24400p
.meas tran q_clk_13 integ i(VCLK) from=26500p to=27500p
.meas tran q_level_13 find v(q) at=26400p
.meas tran q_clk_14 integ i(VCLK) from=28500p to=29500p
.meas tran q_level_14 find v(q) at=28400p
.meas tran q_clk_15 integ i(VCLK) from=30500p to=31500p
.meas tran q_level_15 find v(q) at=30400p
.meas tran q_clk_16 integ i(VCLK) from=32500p to=33500p
.meas tran q_level_16 find v(q) at=32400p
.meas tran q_clk_17 integ i(VCLK) from=34500p to=35500p
.meas tran q_level_17 find v(q) at=34400p
.meas tran q_clk_18 integ i(VCLK) from=36500p to=37500p
.meas tran q_level_18 find v(q) at=36400p
.meas tran q_clk_19 integ i(VCLK) from=38500p to=39500p
.meas tran q_level_19 find v(q) at=38400p
.meas tran q_d_9000 integ i(VD) from=9000p to=11000p
.meas tran q_d_13000 integ i(VD) from=13000p to=15000p
.meas tran q_d_17000 integ i(VD) from=17000p to=19000p
.meas tran q_d_21000 integ i(VD) from=21000p to=23000p
.meas tran q_d_25000 integ i(VD) from=25000p to=27000p
.meas tran q_d_29000 integ i(VD) from=29000p to=31000p
.meas tran q_d_33000 integ i(VD) from=33000p to=35000p
.meas tran q_d_37000 integ i(VD) from=37000p to=39000p
.meas tran q_rise_at when v(q)=0.6 rise=1 td=10000p
.meas tran q_fall_at when v(q)=0.6 fall=1 td=10000p
.control
set num_threads=1
.endc
.end
