* fidra_celem_1 with a port missing
.subckt fidra_celem_1 A B Y VDD
X0 Y store VDD VDD sg13_lv_pmos w=1.16u l=0.13u
.ends fidra_celem_1
