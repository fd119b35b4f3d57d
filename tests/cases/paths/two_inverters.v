// two inverters in a row, written by hand for the hand-sum test
module two_inverters (a, y);
  input a;
  output y;
  wire n1;

  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y));
endmodule
