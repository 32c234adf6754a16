// test bench of the sg13g2_dfrbp_1 model: prints each change of the outputs and their levels
// 1 ns after each step; every delay of the model under test is below 1 ns
`timescale 1ns/1ps
module dfrbp_bench;
  reg CLK = 1'b0;
  reg D = 1'b0;
  reg RESET_B = 1'b1;
  wire Q;
  wire Q_N;

  sg13g2_dfrbp_1 flop (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D), .RESET_B(RESET_B));

  always @(Q or Q_N)
    $display("change %0.3f %b %b", $realtime, Q, Q_N);

  initial begin
    #1 RESET_B = 1'b0;
    #1 $display("after clear with CLK low: %b %b", Q, Q_N);
    #1 RESET_B = 1'b1; D = 1'b1;
    #1 CLK = 1'b1;
    #1 $display("after D 1 on posedge CLK: %b %b", Q, Q_N);
    #1 CLK = 1'b0; D = 1'b0;
    #1 CLK = 1'b1;
    #1 $display("after D 0 on posedge CLK: %b %b", Q, Q_N);
    #1 CLK = 1'b0; D = 1'b1;
    #1 CLK = 1'b1;
    #1 $display("after D 1 on posedge CLK: %b %b", Q, Q_N);
    #1 RESET_B = 1'b0;
    #1 $display("after clear with CLK high: %b %b", Q, Q_N);
    #1 CLK = 1'b0;
    #1 CLK = 1'b1;
    #1 $display("after posedge CLK in clear: %b %b", Q, Q_N);
    #1 RESET_B = 1'b1;
    #1 $display("after release with CLK high: %b %b", Q, Q_N);
    #1 CLK = 1'b0;
    #1 $display("after negedge CLK: %b %b", Q, Q_N);
    $finish;
  end
endmodule
