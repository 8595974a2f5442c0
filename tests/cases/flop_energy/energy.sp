* ${title}
.include ${cell}.spice
.lib ${models} mos_tt
.temp 25

VVDD vdd 0 ${vdd}
${sources}
XDUT ${nodes} ${cell}
VLOAD q load 0
CLOAD load 0 ${load}p

.tran ${step}n ${stop}n 0 ${step}n
${measures}

.control
set num_threads=1
run
quit
.endc
.end
