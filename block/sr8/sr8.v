// Eight-bit DTMR shift register fed by three serial inputs, voted and filtered.
module sr8 (serial_a, serial_b, serial_c, clock, serial_out);
  input serial_a, serial_b, serial_c, clock;
  output serial_out;
  wire vote, delayed, filtered;
  wire stage0, stage1, stage2, stage3, stage4, stage5, stage6;

  fidra_maj3_1 voter (.A(serial_a), .B(serial_b), .C(serial_c), .Y(vote));
  fidra_dly_1 delay (.A(vote), .Y(delayed));
  fidra_celem_1 filter (.A(vote), .B(delayed), .Y(filtered));

  fidra_dtmr_1 bit0 (.D(filtered), .CLK(clock), .Q(stage0));
  fidra_dtmr_1 bit1 (.D(stage0), .CLK(clock), .Q(stage1));
  fidra_dtmr_1 bit2 (.D(stage1), .CLK(clock), .Q(stage2));
  fidra_dtmr_1 bit3 (.D(stage2), .CLK(clock), .Q(stage3));
  fidra_dtmr_1 bit4 (.D(stage3), .CLK(clock), .Q(stage4));
  fidra_dtmr_1 bit5 (.D(stage4), .CLK(clock), .Q(stage5));
  fidra_dtmr_1 bit6 (.D(stage5), .CLK(clock), .Q(stage6));
  fidra_dtmr_1 bit7 (.D(stage6), .CLK(clock), .Q(serial_out));
endmodule
