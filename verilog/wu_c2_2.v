// wu_c2_2: written by python -m wutrack.timing.verilog from wutrack_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module wu_c2_2 (Y, A, B);
  output Y;
  input A, B;

  // State
  wu_c2_2_state state (Y, A, B);

  // Timing
  specify
    (A => Y) = (0.1246, 0.1581);
    (B => Y) = (0.1210, 0.1517);
  endspecify
endmodule
`endcelldefine

primitive wu_c2_2_state (q, a, b);
  output q;
  reg q;
  input a, b;
  initial q = 1'b0;
  table
    0 0 : ? : 0;
    1 1 : ? : 1;
    0 1 : ? : -;
    1 0 : ? : -;
  endtable
endprimitive
