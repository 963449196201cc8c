.SUBCKT fidra_celem_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 an A VSS VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MP0 an A VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MN1 bn B VSS VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MP1 bn B VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MN2 k an VSS VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MN3 Y bn k VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MP2 m an VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MP3 Y bn m VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MN4 yn Y VSS VSS sg13_lv_nmos m=1 w=0.35u l=0.13u ng=1
MP4 yn Y VDD VDD sg13_lv_pmos m=1 w=0.35u l=0.13u ng=1
MN5 Y yn VSS VSS sg13_lv_nmos m=1 w=0.35u l=0.5u ng=1
MP5 Y yn VDD VDD sg13_lv_pmos m=1 w=0.35u l=0.5u ng=1
.ENDS
