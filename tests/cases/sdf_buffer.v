// One buffer for the SDF test

module sdf_buffer (a, y);
  input a;
  output y;

  sdf_buffer_cell u_buffer (.A(a), .Y(y));
endmodule
