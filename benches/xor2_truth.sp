* XOR2_X1 extracted: output level for each input pair, 5 fF load
.include XOR2_X1.spice
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 25

VDD vdd 0 {vdd}
VA a 0 pwl(0 0 1.95n 0 2n {vdd} 5.95n {vdd} 6n 0)
VB b 0 pwl(0 0 3.95n 0 4n {vdd})
XDUT a b y vdd 0 XOR2_X1
CL y 0 5f

.tran 5p 8n
.meas tran y00 find v(y) at=1.9n
.meas tran y10 find v(y) at=3.9n
.meas tran y11 find v(y) at=5.9n
.meas tran y01 find v(y) at=7.9n
.meas tran tpd_a_rise trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} rise=1
.end
