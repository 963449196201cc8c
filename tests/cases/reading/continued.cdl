* A two-input NAND whose ports and devices run on over continuation lines.
.SUBCKT continued A B
+ Y VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos m=1
+ w=0.86u l=0.13u ng=1
MN1 Y B
+ n1 VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MP1 Y B VDD VDD
+ sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
.ENDS
