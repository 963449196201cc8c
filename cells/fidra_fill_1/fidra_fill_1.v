// Fill of 1 site with no logic.
`timescale 1ns/10ps
`celldefine
module fidra_fill_1 ();
endmodule
`endcelldefine
