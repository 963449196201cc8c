// Non-inverting delay element.
`timescale 1ns/10ps
`celldefine
module fidra_dly_1 (Y, A);
  output Y;
  input A;

  assign Y = A;

  specify
    // Delays written by python -m fidra.verilog from the Liberty fidra_typ_1p20V_25C at the second slew and load.
    (A => Y) = (0.478, 0.470);
  endspecify
endmodule
`endcelldefine
