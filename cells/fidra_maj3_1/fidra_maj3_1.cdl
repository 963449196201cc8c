.SUBCKT fidra_maj3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MN1 x B n1 VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MN2 n2 C x VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MN3 n2 A VSS VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MN4 n2 B VSS VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MN5 Y x VSS VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MP0 p1 A VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MP1 x B p1 VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MP2 p2 C x VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MP3 p2 A VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MP4 p2 B VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MP5 Y x VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
.ENDS
