// A netlist written for piecegrid's tests: a scan flip-flop (not characterised yet) beside a gate.
module scan_flop (clk, a, se, y);
  input clk;
  input a;
  input se;
  output y;
  wire q;
  sky130_fd_sc_hd__sdfxtp_1 f (.CLK(clk), .D(a), .SCD(a), .SCE(se), .Q(q));
  sky130_fd_sc_hd__nand2_1 g (.A(q), .B(a), .Y(y));
endmodule
