.SUBCKT probe x_a y_b G VDD VSS
M1 x_a G VSS VSS sg13_lv_nmos w=1u l=0.13u
M2 VSS G y_b VSS sg13_lv_nmos w=1u l=0.13u
.ENDS
