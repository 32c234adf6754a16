// a flip-flop with an active-low asynchronous clear, for Yosys's dfflibmap
module clear_flop (input clock, input data, input reset_n, output reg stored);
  always @(posedge clock or negedge reset_n)
    if (!reset_n)
      stored <= 1'b0;
    else
      stored <= data;
endmodule
