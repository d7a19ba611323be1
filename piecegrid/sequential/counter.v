// piecegrid: a 4-bit counter with a count enable, the small sequential design the
// sequential checks map (counter.ys) and time (counter.tcl).
module counter4 (input clk, input en, output reg [3:0] q);
  always @(posedge clk)
    q <= q + {3'b000, en};
endmodule
