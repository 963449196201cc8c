* fidra_dly_1 whose devices name a model that no library holds
.subckt fidra_dly_1 A Y VDD VSS
X0 Y A VSS VSS nokit_nmos w=0.30u l=0.35u
X1 Y A VDD VDD nokit_pmos w=0.90u l=0.35u
.ends fidra_dly_1
