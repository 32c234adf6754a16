// test case for the specify check: every delay is the entry at the third slew
// and third load of tests/cases/specify_nand2.lib
`timescale 1ns/1ps
module sg13g2_nand2_2 (Y, A, B);
  output Y;
  input A;
  input B;

  assign Y = ~(A&B);

  specify
    if (B == 1'b1) (A => Y) = (0.133, 0.233);
    if (A == 1'b1) (B => Y) = (0.333, 0.433);
  endspecify
endmodule
