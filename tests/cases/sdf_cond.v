// Written by the project for the SDF condition tests of tests/test_paths.py: one instance of sdf_cond_flop

module sdf_cond (clk, d, se, si, reset_b, q);
  input clk, d, se, si, reset_b;
  output q;

  sdf_cond_flop u_flop (.CLK(clk), .D(d), .SE(se), .SI(si), .RESET_B(reset_b), .Q(q));
endmodule
