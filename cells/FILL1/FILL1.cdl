* FILL1: ring and well ties only
.SUBCKT FILL1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
