// Three-input majority voter.
`timescale 1ns/10ps
`celldefine
module fidra_maj3_1 (Y, A, B, C);
  output Y;
  input A, B, C;

  assign Y = (A & B) | (B & C) | (C & A);

  specify
    // Delays written by python -m fidra.verilog from the Liberty fidra_typ_1p20V_25C at the second slew and load.
    (A => Y) = (0.164, 0.174);
    (B => Y) = (0.165, 0.175);
    (C => Y) = (0.157, 0.165);
  endspecify
endmodule
`endcelldefine
