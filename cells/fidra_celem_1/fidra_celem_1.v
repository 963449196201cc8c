// Two-input C-element: Y takes A and B when they agree and holds when they differ.
`timescale 1ns/10ps
`celldefine
module fidra_celem_1 (Y, A, B);
  output reg Y;
  input A, B;

  always @(A or B)
    if (A === B)
      Y = A;

  specify
    // Delays written by python -m fidra.verilog from the Liberty fidra_typ_1p20V_25C at the second slew and load.
    (A => Y) = (0.163, 0.177);
    (B => Y) = (0.167, 0.181);
  endspecify
endmodule
`endcelldefine
