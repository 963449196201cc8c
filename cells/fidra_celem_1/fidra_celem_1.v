// Two-input C-element: Y takes A and B when they agree and holds when they differ.
`timescale 1ns/10ps
`celldefine
module fidra_celem_1 (Y, A, B);
  output reg Y;
  input A, B;

  always @(A or B)
    if (A === B)
      Y = A;
endmodule
`endcelldefine
