.SUBCKT no_width A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 l=0.13u ng=1
.ENDS
