.SUBCKT probe x_a y_b G GP VDD VSS
M1 x_a G y_b VSS sg13_lv_nmos w=1u l=0.13u
M2 x_a GP y_b VDD sg13_lv_pmos w=1u l=0.13u
.ENDS
