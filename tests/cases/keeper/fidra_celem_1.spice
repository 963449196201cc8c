* fidra_celem_1 from its schematic, devices as the kit's subcircuits
.subckt fidra_celem_1 A B Y VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos w=0.86u l=0.13u
X1 store B n1 VSS sg13_lv_nmos w=0.86u l=0.13u
X2 p1 A VDD VDD sg13_lv_pmos w=1.16u l=0.13u
X3 store B p1 VDD sg13_lv_pmos w=1.16u l=0.13u
X4 n2 hold store VSS sg13_lv_nmos w=0.4u l=0.13u
X5 n2 A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X6 n2 B VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X7 p2 hold store VDD sg13_lv_pmos w=0.5u l=0.13u
X8 p2 A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X9 p2 B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X10 hold store VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X11 hold store VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X12 Y store VSS VSS sg13_lv_nmos w=0.86u l=0.13u
X13 Y store VDD VDD sg13_lv_pmos w=1.16u l=0.13u
.ends fidra_celem_1
