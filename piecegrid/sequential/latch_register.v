// piecegrid: a 4-bit register of latches, open while clk is high: the small design that puts a latch
// (dlxtp_1) under Yosys (latch_register.ys: dfflibmap maps $_DLATCH_P_ onto it) and OpenSTA
// (counter.tcl: setup_falling and hold_falling checks at its D pins against the enable's closing edge).
module latch_register4 (input clk, input [3:0] d, output reg [3:0] q);
  always @*
    if (clk) q = d;
endmodule
