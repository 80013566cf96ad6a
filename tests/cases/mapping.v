// Small design for the Yosys mapping check
module mapping (
  input clk,
  input rst_n,
  input set_n,
  input gate,
  input en,
  input [1:0] d,
  input s,
  input l,
  input [3:0] w,
  output reg [1:0] q,
  output reg qs,
  output reg ql,
  output reg [3:0] r
);

  // flip-flops with an asynchronous active-low reset
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 2'b00;
    else q <= d;

  // flip-flop with an asynchronous active-low reset and set
  always @(posedge clk or negedge rst_n or negedge set_n)
    if (!rst_n) qs <= 1'b0;
    else if (!set_n) qs <= 1'b1;
    else qs <= s;

  // latch open while gate is high, with an asynchronous active-low reset
  always @*
    if (!rst_n) ql = 1'b0;
    else if (gate) ql = l;

  // register bank with an enable, for clockgate to gate
  always @(posedge clk)
    if (en) r <= w;

endmodule
