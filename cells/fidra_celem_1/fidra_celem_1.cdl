.SUBCKT fidra_celem_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MN1 store B n1 VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MP0 p1 A VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MP1 store B p1 VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MN2 n2 hold store VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MN3 n2 A VSS VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MN4 n2 B VSS VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MP2 p2 hold store VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MP3 p2 A VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MP4 p2 B VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MN5 hold store VSS VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MP5 hold store VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MN6 Y store VSS VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MP6 Y store VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
.ENDS
