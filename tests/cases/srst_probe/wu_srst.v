// wu_srst probe: hand-written model of the plan, without the trireg that iverilog lacks
`timescale 1ns/1ps
`celldefine
module wu_srst (ACK, D, R0, R1, REQ, RESET_B);
  output ACK;
  input D, REQ, RESET_B;
  inout R0, R1;
  wire F, S0, S1;

  // State
  wu_srst_f f (F, REQ, RESET_B, R0, R1);

  // Function
  assign S0 = !(REQ & RESET_B & !D & !F & !R0 & !R1);
  assign S1 = !(REQ & RESET_B & D & !F & !R0 & !R1);
  assign R0 = !RESET_B ? 1'b0 : !S0 ? 1'b1 : 1'bz;
  assign R1 = !RESET_B ? 1'b0 : !S1 ? 1'b1 : 1'bz;
  assign ACK = F & !R0 & !R1;

endmodule
`endcelldefine

primitive wu_srst_f (q, req, reset_b, r0, r1);
  output q;
  reg q;
  input req, reset_b, r0, r1;
  initial q = 1'b0;
  table
    ? 0 ? ? : ? : 0;
    0 1 ? ? : ? : 0;
    1 1 1 ? : ? : 1;
    1 1 ? 1 : ? : 1;
    1 1 0 0 : ? : -;
  endtable
endprimitive
