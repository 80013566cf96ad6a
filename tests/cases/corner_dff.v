// One flip-flop between ports, written by the project for tests/test_corners.py

module corner_dff (clk, d, q);
  input clk, d;
  output q;

  corner_dff u_flop (.CLK(clk), .D(d), .Q(q));
endmodule
