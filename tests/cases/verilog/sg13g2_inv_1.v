// Inverter named as the kit's, for the writer's tests.
`timescale 1ns/10ps
`celldefine
module sg13g2_inv_1 (Y, A);
  output Y;
  input A;

  assign Y = !A;
endmodule
`endcelldefine
