* TAP: ring and well ties only
.SUBCKT TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
