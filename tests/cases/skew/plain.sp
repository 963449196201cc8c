* fidra_celem_1 edges at tt, 25 C, 1.2 V, 1 ns input slew (20 to 80 %), 10 fF
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
X1 A B Y VDD VSS fidra_celem_1
V1 VDD 0 1.2
V2 VSS 0 0
* A rises at 1 ns, B completes at 5 ns, A falls at 9 ns, B completes at 13 ns,
* B rises at 17 ns, A completes at 21 ns, B falls at 25 ns, A completes at 29 ns.
* A full ramp is 1.6667 ns, so that 20 to 80 % takes 1 ns.
V3 A 0 PWL(0 0 1n 0 2.6667n 1.2 9n 1.2 10.6667n 0 21n 0 22.6667n 1.2 29n 1.2 30.6667n 0)
V4 B 0 PWL(0 0 5n 0 6.6667n 1.2 13n 1.2 14.6667n 0 17n 0 18.6667n 1.2 25n 1.2 26.6667n 0)
C1 Y 0 10f
.tran 2p 32.9963n 0 2p
.meas tran rise_b TRIG v(B) VAL=0.6 RISE=1 TARG v(Y) VAL=0.6 RISE=1
.meas tran fall_b TRIG v(B) VAL=0.6 FALL=1 TARG v(Y) VAL=0.6 FALL=1
.meas tran rise_a TRIG v(A) VAL=0.6 RISE=2 TARG v(Y) VAL=0.6 RISE=2
.meas tran fall_a TRIG v(A) VAL=0.6 FALL=2 TARG v(Y) VAL=0.6 FALL=2
.end
