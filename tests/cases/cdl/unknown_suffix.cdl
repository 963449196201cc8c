.SUBCKT unknown_suffix A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.2x l=0.13u ng=1
.ENDS
