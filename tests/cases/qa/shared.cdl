.SUBCKT probe x_a D y_b G VDD VSS
M1 x_a G D VSS sg13_lv_nmos w=1u l=0.13u
M2 y_b G VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ENDS
