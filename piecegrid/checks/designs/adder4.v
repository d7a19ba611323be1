// A 4-bit ripple adder with carry in and out: Yosys/ABC maps it with each library written.
module adder4 (input [3:0] a, input [3:0] b, input cin, output [3:0] sum, output cout);
  assign {cout, sum} = a + b + cin;
endmodule
