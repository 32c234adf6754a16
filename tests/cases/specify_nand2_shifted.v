// test case for the specify check: the same as specify_nand2.v, but the cell_fall
// delay of B is the entry one slew index too early (0.423, at the second slew), which must fail
`timescale 1ns/1ps
module sg13g2_nand2_2 (Y, A, B);
  output Y;
  input A;
  input B;

  assign Y = ~(A&B);

  specify
    if (B == 1'b1) (A => Y) = (0.133, 0.233);
    if (A == 1'b1) (B => Y) = (0.333, 0.423);
  endspecify
endmodule
