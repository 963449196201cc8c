* fidra_dly_1 whose subcircuit holds wiring capacitance and no device
.subckt fidra_dly_1 A Y VDD VSS
Cw0 A VSS 1.7e-16
Cw1 Y VSS 2.0e-16
.ends fidra_dly_1
