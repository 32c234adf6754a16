// 4-bit ripple-carry adder, written as behaviour; Yosys maps it onto the written cells of a
// corner (synth/adder4.ys)
module adder4 (a, b, cin, sum, cout);
  input [3:0] a;
  input [3:0] b;
  input cin;
  output [3:0] sum;
  output cout;

  assign {cout, sum} = a + b + cin;
endmodule
