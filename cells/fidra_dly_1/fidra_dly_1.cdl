.SUBCKT fidra_dly_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 d1 A VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP0 d1 A VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MN1 d2 d1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MP1 d2 d1 VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.50u ng=1
MN2 d3 d2 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MP2 d3 d2 VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.50u ng=1
MN3 Y d3 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP3 Y d3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
