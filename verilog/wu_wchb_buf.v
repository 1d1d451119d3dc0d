// wu_wchb_buf: written by python -m wutrack.timing.verilog from wutrack_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module wu_wchb_buf (R0, R1, LACK_B, L0, L1, RACK_B, RESET_B);
  output R0, R1, LACK_B;
  input L0, L1, RACK_B, RESET_B;

  // State
  wu_wchb_buf_iq0 iq0 (R0, L0, RACK_B, RESET_B);
  wu_wchb_buf_iq1 iq1 (R1, L1, RACK_B, RESET_B);

  // Function
  assign LACK_B = !(R0 | R1);

  // Timing
  specify
    (L0 => R0) = (0.2117, 0.2189);
    (RACK_B => R0) = (0.2109, 0.2156);
    (RESET_B => R0) = (0.2143, 0.2037);
    (L1 => R1) = (0.2086, 0.2158);
    (RACK_B => R1) = (0.2058, 0.2111);
    (RESET_B => R1) = (0.2118, 0.2014);
    (L0 => LACK_B) = (0.4247, 0.3480);
    (L1 => LACK_B) = (0.4209, 0.3456);
    (RACK_B => LACK_B) = (0.4368, 0.3471);
    (RESET_B => LACK_B) = (0.4220, 0.3488);
  endspecify
endmodule
`endcelldefine

primitive wu_wchb_buf_iq0 (q, l0, rack_b, reset_b);
  output q;
  reg q;
  input l0, rack_b, reset_b;
  initial q = 1'b0;
  table
    ? ? 0 : ? : 0;
    0 0 1 : ? : 0;
    1 1 1 : ? : 1;
    0 1 1 : ? : -;
    1 0 1 : ? : -;
  endtable
endprimitive

primitive wu_wchb_buf_iq1 (q, l1, rack_b, reset_b);
  output q;
  reg q;
  input l1, rack_b, reset_b;
  initial q = 1'b0;
  table
    ? ? 0 : ? : 0;
    0 0 1 : ? : 0;
    1 0 1 : ? : -;
    1 1 1 : ? : 1;
    0 1 1 : ? : -;
  endtable
endprimitive
