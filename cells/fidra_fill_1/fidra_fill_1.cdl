.SUBCKT fidra_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
