* ${title}
.include ${cell}.spice
.lib ${models} mos_tt
.temp 25

VVDD vdd 0 pwl(0 0 ${ramp} ${vdd})
XDUT ${nodes} ${cell}
CHI hi 0 0.0234p
CLO lo 0 0.0234p
.ic v(xdut.a)=${start_a} v(xdut.b)=${start_b} v(hi)=${start_hi} v(lo)=${start_lo}

.tran 10p ${stop} 0 10p uic
${measures}

.control
set num_threads=1
run
quit
.endc
.end
