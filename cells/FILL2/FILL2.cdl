* FILL2: ring and well ties only
.SUBCKT FILL2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
