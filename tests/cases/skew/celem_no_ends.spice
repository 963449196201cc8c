* fidra_celem_1 cut off before its end
.subckt fidra_celem_1 A B Y VDD VSS
X0 Y store VDD VDD sg13_lv_pmos w=1.16u l=0.13u
