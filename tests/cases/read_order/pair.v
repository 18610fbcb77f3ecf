module top(input clk, input d, output q);
  wire m;
  sky130_fd_sc_hd__dfxtp_1 r1 (.CLK(clk), .D(d), .Q(m));
  sky130_fd_sc_hd__dfxtp_1 r2 (.CLK(clk), .D(m), .Q(q));
endmodule
