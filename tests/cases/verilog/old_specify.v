// Three-input majority voter.
`timescale 1ns/10ps
`celldefine
module fidra_maj3_1 (Y, A, B, C);
  output Y;
  input A, B, C;

  specify
    (A => Y) = (1.0, 1.0);
  endspecify

  assign Y = (A & B) | (B & C) | (C & A);
endmodule
`endcelldefine
