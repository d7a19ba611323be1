// A slice of gcd's cell kinds, written for piecegrid's tests (not from ORFS): a flip-flop launches a path
// through an inverter, an o21ai, a nand2 and a buffer into another flip-flop; a tie cell holds side
// inputs high. Its parasitics are gcd_slice.spef, its constraints gcd_slice.sdc.
module gcd_slice (clk, a, b, y);
  input clk;
  input a;
  input b;
  output y;
  wire q0, n1, n2, n3, n4, hi, lo, \q1[0] ;
  (* keep *) sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(a), .Q(q0));
  sky130_fd_sc_hd__clkinv_1 u1 (.A(q0), .Y(n1));
  sky130_fd_sc_hd__o21ai_0 u2 (.A1(n1), .A2(b), .B1(hi), .Y(n2));
  sky130_fd_sc_hd__nand2_1 u3 (.A(n2), .B(hi), .Y(n3));
  sky130_fd_sc_hd__buf_2 u4 (.A(n3), .X(n4));
  sky130_fd_sc_hd__nand2_1 u5 (.A(n4), .B(b), .Y(y));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(n4), .Q(\q1[0] ));
  sky130_fd_sc_hd__conb_1 tie (.HI(hi), .LO(lo));
endmodule
