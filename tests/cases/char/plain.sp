* fidra_dly_1 A to Y edges at tt, 25 C, 1.2 V, 0.0966 ns input slew (20 to 80 %), 0.0234 pF
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
X1 A Y VDD VSS fidra_dly_1
V1 VDD 0 1.2
V2 VSS 0 0
* A rises at 1 ns and falls at 4 ns. A full ramp is 0.161 ns, so that 20 to 80 % takes 0.0966 ns.
V3 A 0 PWL(0 0 1n 0 1.161n 1.2 4n 1.2 4.161n 0)
C1 Y 0 23.4f
.tran 1p 7n 0 1p
.meas tran rise TRIG v(A) VAL=0.6 RISE=1 TARG v(Y) VAL=0.6 RISE=1
.meas tran fall TRIG v(A) VAL=0.6 FALL=1 TARG v(Y) VAL=0.6 FALL=1
.meas tran rise_transition TRIG v(Y) VAL=0.24 RISE=1 TARG v(Y) VAL=0.96 RISE=1
.meas tran fall_transition TRIG v(Y) VAL=0.96 FALL=1 TARG v(Y) VAL=0.24 FALL=1
* Charge of each edge and of both. V1 carries a negative current while it supplies, V2 a positive one while it sinks.
.meas tran supplied_rise INTEG i(V1) FROM=1n TO=4n
.meas tran returned_rise INTEG i(V2) FROM=1n TO=4n
.meas tran supplied_fall INTEG i(V1) FROM=4n TO=7n
.meas tran returned_fall INTEG i(V2) FROM=4n TO=7n
.meas tran supplied INTEG i(V1) FROM=1n TO=7n
.meas tran returned INTEG i(V2) FROM=1n TO=7n
.end
