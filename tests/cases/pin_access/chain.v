// Eight fidra_dtmr_1 in a chain on one clock.
module chain (clk, d, q);
  input clk, d;
  output q;
  wire [6:0] stage;

  fidra_dtmr_1 flop0 (.CLK(clk), .D(d), .Q(stage[0]));
  fidra_dtmr_1 flop1 (.CLK(clk), .D(stage[0]), .Q(stage[1]));
  fidra_dtmr_1 flop2 (.CLK(clk), .D(stage[1]), .Q(stage[2]));
  fidra_dtmr_1 flop3 (.CLK(clk), .D(stage[2]), .Q(stage[3]));
  fidra_dtmr_1 flop4 (.CLK(clk), .D(stage[3]), .Q(stage[4]));
  fidra_dtmr_1 flop5 (.CLK(clk), .D(stage[4]), .Q(stage[5]));
  fidra_dtmr_1 flop6 (.CLK(clk), .D(stage[5]), .Q(stage[6]));
  fidra_dtmr_1 flop7 (.CLK(clk), .D(stage[6]), .Q(q));
endmodule
