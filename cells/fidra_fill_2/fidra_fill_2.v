// Fill of 2 sites with no logic.
`timescale 1ns/10ps
`celldefine
module fidra_fill_2 ();
endmodule
`endcelldefine
