* ${title}
.include ${cell}.spice
.lib ${models} mos_tt
.temp 25
.options abstol=1e-15

VVDD vdd 0 ${vdd}
XDUT ${nodes} ${cell}
.ic v(xdut.a)=0 v(xdut.b)=${vdd} v(hi)=${vdd} v(lo)=0

.tran 100p ${stop} 0 100p uic
${measures}

.control
set num_threads=1
run
quit
.endc
.end
