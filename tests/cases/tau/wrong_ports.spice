* fidra_dly_1 with its ground port missing
.subckt fidra_dly_1 A Y VDD
X0 Y A VDD VDD sg13_lv_pmos w=0.90u l=0.35u
.ends fidra_dly_1
