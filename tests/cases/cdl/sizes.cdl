* Sizes in nanometres, microns and bare metres, and a continued line.
.SUBCKT sizes A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740n l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=5e-07 ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1
+ w=1.12u l=130n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=1.16e-6 l=0.00013m ng=1
.ENDS
