.SUBCKT no_model A Y VDD VSS
MN0 Y A VSS VSS m=1 w=0.86u l=0.13u ng=1
.ENDS
