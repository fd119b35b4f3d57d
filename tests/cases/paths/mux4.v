// 4-to-1 multiplexer as a tree of 2-to-1 multiplexers
module mux4 (d, s, y);
  input [3:0] d;
  input [1:0] s;
  output y;

  wire low = s[0] ? d[1] : d[0];
  wire high = s[0] ? d[3] : d[2];
  assign y = s[1] ? high : low;
endmodule
