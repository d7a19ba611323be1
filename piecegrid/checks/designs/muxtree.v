// An 8:1 mux tree with an inverted enable: exercises mux, nand and inverter cells.
module muxtree (input [7:0] d, input [2:0] s, input en_n, output y, output y_n);
  wire m = d[s];
  assign y = m & ~en_n;
  assign y_n = ~(m ^ d[0]);
endmodule
