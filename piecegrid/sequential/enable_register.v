// piecegrid: a 4-bit register with a load enable, the small design that puts an enable flop
// (edfxtp_1) under Yosys (enable_register.ys: dfflibmap maps $_DFFE_PP_ onto it, DE on the
// enable) and OpenSTA (counter.tcl: setup and hold checks at its D and DE pins).
module enable_register4 (input clk, input en, input [3:0] d, output reg [3:0] q);
  always @(posedge clk)
    if (en) q <= d;
endmodule
