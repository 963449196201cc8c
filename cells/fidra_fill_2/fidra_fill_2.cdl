.SUBCKT fidra_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
