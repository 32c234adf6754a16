// test case for the specify check: every delay is the entry at the third slew
// and third load of tests/cases/specify_dfrbp.lib
`timescale 1ns/1ps
module sg13g2_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
  output Q;
  output Q_N;
  input CLK;
  input D;
  input RESET_B;

  reg IQ;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      IQ <= 1'b0;
    else
      IQ <= D;

  assign Q = IQ;
  assign Q_N = ~IQ;

  specify
    (posedge CLK => (Q +: D)) = (0.133, 0.233);
    if (CLK == 1'b0) (negedge RESET_B => (Q +: 1'b0)) = (0.333);
    if (CLK == 1'b1) (negedge RESET_B => (Q +: 1'b0)) = (0.433);
    (posedge CLK => (Q_N -: D)) = (0.533, 0.633);
    if (CLK == 1'b0) (negedge RESET_B => (Q_N -: 1'b0)) = (0.733);
    if (CLK == 1'b1) (negedge RESET_B => (Q_N -: 1'b0)) = (0.833);
  endspecify
endmodule
