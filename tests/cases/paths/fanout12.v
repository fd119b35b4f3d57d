// Twelve inv_1 inputs on the output net of an a21oi_1, each inverter driving one more
module fanout12 (a, y, z);
  input a;
  output y;
  output [11:0] z;

  wire n;
  wire [11:0] m;

  sky130_fd_sc_hd__inv_1 u_in (.A(a), .Y(n));
  sky130_fd_sc_hd__a21oi_1 u_gate (.A1(n), .A2(1'b1), .B1(1'b0), .Y(y));
  sky130_fd_sc_hd__inv_1 u_load0 (.A(y), .Y(m[0]));
  sky130_fd_sc_hd__inv_1 u_load1 (.A(y), .Y(m[1]));
  sky130_fd_sc_hd__inv_1 u_load2 (.A(y), .Y(m[2]));
  sky130_fd_sc_hd__inv_1 u_load3 (.A(y), .Y(m[3]));
  sky130_fd_sc_hd__inv_1 u_load4 (.A(y), .Y(m[4]));
  sky130_fd_sc_hd__inv_1 u_load5 (.A(y), .Y(m[5]));
  sky130_fd_sc_hd__inv_1 u_load6 (.A(y), .Y(m[6]));
  sky130_fd_sc_hd__inv_1 u_load7 (.A(y), .Y(m[7]));
  sky130_fd_sc_hd__inv_1 u_load8 (.A(y), .Y(m[8]));
  sky130_fd_sc_hd__inv_1 u_load9 (.A(y), .Y(m[9]));
  sky130_fd_sc_hd__inv_1 u_load10 (.A(y), .Y(m[10]));
  sky130_fd_sc_hd__inv_1 u_load11 (.A(y), .Y(m[11]));
  sky130_fd_sc_hd__inv_1 u_next0 (.A(m[0]), .Y(z[0]));
  sky130_fd_sc_hd__inv_1 u_next1 (.A(m[1]), .Y(z[1]));
  sky130_fd_sc_hd__inv_1 u_next2 (.A(m[2]), .Y(z[2]));
  sky130_fd_sc_hd__inv_1 u_next3 (.A(m[3]), .Y(z[3]));
  sky130_fd_sc_hd__inv_1 u_next4 (.A(m[4]), .Y(z[4]));
  sky130_fd_sc_hd__inv_1 u_next5 (.A(m[5]), .Y(z[5]));
  sky130_fd_sc_hd__inv_1 u_next6 (.A(m[6]), .Y(z[6]));
  sky130_fd_sc_hd__inv_1 u_next7 (.A(m[7]), .Y(z[7]));
  sky130_fd_sc_hd__inv_1 u_next8 (.A(m[8]), .Y(z[8]));
  sky130_fd_sc_hd__inv_1 u_next9 (.A(m[9]), .Y(z[9]));
  sky130_fd_sc_hd__inv_1 u_next10 (.A(m[10]), .Y(z[10]));
  sky130_fd_sc_hd__inv_1 u_next11 (.A(m[11]), .Y(z[11]));
endmodule
