// A netlist with a positional connection, for the bad-input corpus: refused with its line.
module m (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 u1 (a, y);
endmodule
