// Wutrack routed block: a six-stage four-phase Muller pipeline with a done flag, and a two-stage
// dual-rail WCHB pipeline

module wutrack_block (req_in, enable, ack_in, ack_out, req_out, done, l0_in, l1_in, rack_b_in, reset_b,
                      lack_b_out, r0_out, r1_out);
  input req_in, enable, ack_in;
  output ack_out, req_out, done;
  input l0_in, l1_in, rack_b_in, reset_b;
  output lack_b_out, r0_out, r1_out;

  wire gated_n, request;
  wire [5:0] stage;
  wire [5:0] acknowledge_n;

  // Input request, passed while enable is high
  sg13g2_nand2_1 gate (.Y(gated_n), .A(req_in), .B(enable));
  sg13g2_inv_1 gate_inv (.Y(request), .A(gated_n));

  // Stages: each C-element joins its request with the inverted acknowledge of the next stage; the
  // last one drives the outputs and the flag, so it has drive 2
  wu_c2_1 stage0 (.Y(stage[0]), .A(request), .B(acknowledge_n[0]));
  wu_c2_1 stage1 (.Y(stage[1]), .A(stage[0]), .B(acknowledge_n[1]));
  wu_c2_1 stage2 (.Y(stage[2]), .A(stage[1]), .B(acknowledge_n[2]));
  wu_c2_1 stage3 (.Y(stage[3]), .A(stage[2]), .B(acknowledge_n[3]));
  wu_c2_1 stage4 (.Y(stage[4]), .A(stage[3]), .B(acknowledge_n[4]));
  wu_c2_2 stage5 (.Y(stage[5]), .A(stage[4]), .B(acknowledge_n[5]));

  // Acknowledges from the right
  sg13g2_inv_1 ack_inv0 (.Y(acknowledge_n[0]), .A(stage[1]));
  sg13g2_inv_1 ack_inv1 (.Y(acknowledge_n[1]), .A(stage[2]));
  sg13g2_inv_1 ack_inv2 (.Y(acknowledge_n[2]), .A(stage[3]));
  sg13g2_inv_1 ack_inv3 (.Y(acknowledge_n[3]), .A(stage[4]));
  sg13g2_inv_1 ack_inv4 (.Y(acknowledge_n[4]), .A(stage[5]));
  sg13g2_inv_1 ack_inv5 (.Y(acknowledge_n[5]), .A(ack_in));

  // Done flag: set by a request leaving the last stage, cleared when enable falls
  wu_ac2_1 flag (.Y(done), .A(stage[5]), .B(enable));

  // Dual-rail pipeline of two half buffers, cleared together
  wire middle0, middle1, middle_ack_b;
  wu_wchb_buf buffer0 (.LACK_B(lack_b_out), .R0(middle0), .R1(middle1), .L0(l0_in), .L1(l1_in),
                       .RACK_B(middle_ack_b), .RESET_B(reset_b));
  wu_wchb_buf buffer1 (.LACK_B(middle_ack_b), .R0(r0_out), .R1(r1_out), .L0(middle0), .L1(middle1),
                       .RACK_B(rack_b_in), .RESET_B(reset_b));

  assign ack_out = stage[0];
  assign req_out = stage[5];
endmodule
