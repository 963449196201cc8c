.SUBCKT probe x_a D Q y_b G VDD VSS
M1 x_a G VSS VSS sg13_lv_nmos w=1u l=0.13u
M2 D G Q VSS sg13_lv_nmos w=0.9u l=0.13u
M3 y_b G VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ENDS
