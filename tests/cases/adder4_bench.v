// every one of the 512 vectors of the mapped adder against a + b + cin, with the cells'
// Verilog models and no delays; prints "adder4: N vectors, M wrong"
`timescale 1ns/1ps
module adder4_bench;
  reg [8:0] vector;
  wire [3:0] a = vector[3:0];
  wire [3:0] b = vector[7:4];
  wire cin = vector[8];
  wire [3:0] sum;
  wire cout;
  integer count;
  integer wrong;
  adder4 dut (.a_0(a[0]), .a_1(a[1]), .a_2(a[2]), .a_3(a[3]), .b_0(b[0]), .b_1(b[1]), .b_2(b[2]),
    .b_3(b[3]), .cin(cin), .sum_0(sum[0]), .sum_1(sum[1]), .sum_2(sum[2]), .sum_3(sum[3]), .cout(cout));
  initial begin
    count = 0;
    wrong = 0;
    for (count = 0; count < 512; count = count + 1) begin
      vector = count;
      #10;
      if ({cout, sum} !== a + b + cin) begin
        wrong = wrong + 1;
        $display("wrong: a=%0d b=%0d cin=%0d gives %0d", a, b, cin, {cout, sum});
      end
    end
    $display("adder4: %0d vectors, %0d wrong", count, wrong);
    $finish;
  end
endmodule
