// Delayed-TMR flip-flop: Q takes D at each rising edge of CLK.
`timescale 1ns/10ps
`celldefine
module fidra_dtmr_1 (Q, D, CLK);
  output reg Q;
  input D, CLK;

  always @(posedge CLK)
    Q <= D;

  specify
    // Delays and limits written by python -m fidra.verilog from the Liberty fidra_typ_1p20V_25C at the second slews and load, setup and hold for the worse D edge.
    (posedge CLK => (Q +: D)) = (0.395, 0.331);
    $setuphold(posedge CLK, D, 0.810, 0.108);
    // Yosys refuses $width, so it reads the block without the pulse widths.
    `ifndef YOSYS
    $width(posedge CLK, 0.299);
    $width(negedge CLK, 0.306);
    `endif
  endspecify
endmodule
`endcelldefine
