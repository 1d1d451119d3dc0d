// Three wu_wchb_buf stages in a row

module three_stage (in_l0, in_l1, in_ack_b, out_r0, out_r1, out_ack_b, reset_b);
  input in_l0, in_l1, out_ack_b, reset_b;
  output out_r0, out_r1, in_ack_b;
  wire a0, a1, b0, b1, ack1, ack2;

  wu_wchb_buf s1 (.L0(in_l0), .L1(in_l1), .RACK_B(ack1), .RESET_B(reset_b), .R0(a0), .R1(a1),
                  .LACK_B(in_ack_b));
  wu_wchb_buf s2 (.L0(a0), .L1(a1), .RACK_B(ack2), .RESET_B(reset_b), .R0(b0), .R1(b1), .LACK_B(ack1));
  wu_wchb_buf s3 (.L0(b0), .L1(b1), .RACK_B(out_ack_b), .RESET_B(reset_b), .R0(out_r0), .R1(out_r1),
                  .LACK_B(ack2));
endmodule
