// Buffer for the writer's tests.
`timescale 1ns/10ps
`celldefine
module probe (Y, A);
  output Y;
  input A;

  assign Y = A;
endmodule
`endcelldefine
