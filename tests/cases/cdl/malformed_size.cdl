.SUBCKT malformed_size A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.8.6u l=0.13u ng=1
.ENDS
