* fidra_dly_1 A to Y delay at tt, 25 C, 1.2 V, 50 ps input slew (20 to 80 %), 5 fF
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
X1 A Y VDD VSS fidra_dly_1
V1 VDD 0 1.2
V2 VSS 0 0
* A rises at 1 ns and falls at 6 ns; a full ramp is 83.33 ps, so that 20 to 80 % takes 50 ps.
V3 A 0 PWL(0 0 1n 0 1.08333n 1.2 6n 1.2 6.08333n 0)
C1 Y 0 5f
.tran 1p 11n 0 1p
.meas tran rise TRIG v(A) VAL=0.6 RISE=1 TARG v(Y) VAL=0.6 RISE=1
.meas tran fall TRIG v(A) VAL=0.6 FALL=1 TARG v(Y) VAL=0.6 FALL=1
.end
