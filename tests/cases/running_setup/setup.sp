* ${title}
.include ${cell}.spice
.lib ${models} mos_tt
.temp 25

VVDD vdd 0 ${vdd}
${sources}
XDUT ${nodes} ${cell}
CLOAD q 0 0.001p

.tran 10p ${stop} 0 10p
${measures}

.control
set num_threads=1
run
quit
.endc
.end
