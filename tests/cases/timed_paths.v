// Timed paths through the five kit cells

module timed_paths (clk, d_launch, clear_b, reset_b, d_latch, gate, enable, scan_enable, set_b, d_gated,
                    q_capture, q_latch, q_gated);
  input clk, d_launch, clear_b, reset_b, d_latch, gate, enable, scan_enable, set_b, d_gated;
  output q_capture, q_latch, q_gated;
  wire n_launch, n_gclk;

  // launch and capture flip-flops
  sg13g2_dfrbpq_1 u_launch (.Q(n_launch), .CLK(clk), .D(d_launch), .RESET_B(reset_b));
  sg13g2_dfrbp_2 u_capture (.Q(q_capture), .Q_N(), .CLK(clk), .D(n_launch), .RESET_B(clear_b));

  // transparent latch
  sg13g2_dlhrq_1 u_latch (.Q(q_latch), .D(d_latch), .GATE(gate), .RESET_B(reset_b));

  // clock gate and the flip-flop it clocks
  sg13g2_slgcp_1 u_gate (.GCLK(n_gclk), .CLK(clk), .GATE(enable), .SCE(scan_enable));
  sg13g2_sdfbbp_1 u_gated (.Q(q_gated), .Q_N(), .CLK(n_gclk), .D(d_gated), .RESET_B(reset_b),
                           .SCD(scan_enable), .SCE(scan_enable), .SET_B(set_b));
endmodule
