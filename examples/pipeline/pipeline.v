// Three-stage dual-rail pipeline with a join and a done flag

module pipeline (l0, l1, lack_b, r0, r1, rack_b, go, enable, reset_b, done);
  input l0, l1, rack_b, go, enable, reset_b;
  output lack_b, r0, r1, done;

  wire a0, a1, b0, b1, c0, c1, ack1, ack2, full, joined, flag;

  // Half buffers, cleared together
  wu_wchb_buf s1 (.L0(l0), .L1(l1), .RACK_B(ack1), .RESET_B(reset_b), .R0(a0), .R1(a1), .LACK_B(lack_b));
  wu_wchb_buf s2 (.L0(a0), .L1(a1), .RACK_B(ack2), .RESET_B(reset_b), .R0(b0), .R1(b1), .LACK_B(ack1));
  wu_wchb_buf s3 (.L0(b0), .L1(b1), .RACK_B(rack_b), .RESET_B(reset_b), .R0(c0), .R1(c1), .LACK_B(ack2));
  sg13g2_buf_1 out0 (.A(c0), .X(r0));
  sg13g2_buf_1 out1 (.A(c1), .X(r1));

  // Join of a full last stage with go
  sg13g2_inv_1 valid (.A(ack2), .Y(full));
  wu_c2_1 meet (.A(full), .B(go), .Y(joined));

  // Done flag, cleared when enable falls
  wu_ac2_1 done_flag (.A(joined), .B(enable), .Y(flag));
  sg13g2_buf_1 out_done (.A(flag), .X(done));
endmodule
