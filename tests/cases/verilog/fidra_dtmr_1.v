// Delayed-TMR flip-flop: Q takes D at each rising edge of CLK.
`timescale 1ns/10ps
`celldefine
module fidra_dtmr_1 (Q, D, CLK);
  output reg Q;
  input D, CLK;

  always @(posedge CLK)
    Q <= D;
endmodule
`endcelldefine
