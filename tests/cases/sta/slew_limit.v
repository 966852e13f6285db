// inv_svt_r2 driving inv_2 through a net of 0.32 pF, for the slew limit test
module slew_limit (in, out);
  input in;
  output out;
  wire n1;

  inv_svt_r2 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__inv_2 u2 (.A(n1), .Y(out));
endmodule
