* fidra_dly_1 from its schematic, devices as the kit's subcircuits
.subckt fidra_dly_1 A Y VDD VSS
X0 d1 A VSS VSS sg13_lv_nmos w=0.30u l=0.35u
X1 d1 A VDD VDD sg13_lv_pmos w=0.90u l=0.35u
X2 d2 d1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
X3 d2 d1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X4 d3 d2 VSS VSS sg13_lv_nmos w=0.30u l=0.35u
X5 d3 d2 VDD VDD sg13_lv_pmos w=0.90u l=0.35u
X6 Y d3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X7 Y d3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends fidra_dly_1
