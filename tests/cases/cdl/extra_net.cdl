.SUBCKT extra_net A Y VDD VSS
MN0 Y A VSS VSS VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
.ENDS
