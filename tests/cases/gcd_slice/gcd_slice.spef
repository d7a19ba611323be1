*SPEF "ieee 1481-1999"
*DESIGN "gcd_slice"
*DATE "written for piecegrid tests"
*VENDOR "piecegrid"
*PROGRAM "hand-written"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 launch
*2 capture
*3 u1
*4 u2
*5 u3
*6 u4
*7 u5
*8 tie

*PORTS
clk I
a I
b I
y O

*D_NET clk 7
*CONN
*P clk I
*I *1:CLK I *D sky130_fd_sc_hd__dfxtp_1
*I *2:CLK I *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 clk:1 4
2 *1:CLK 1.5
3 *2:CLK 1.5
*RES
1 clk clk:1 30
2 clk:1 *1:CLK 15
3 clk:1 *2:CLK 15
*END

*D_NET a 3.5
*CONN
*P a I
*I *1:D I *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 a:1 2
2 *1:D 1.5
*RES
1 a a:1 40
2 a:1 *1:D 20
*END

*D_NET b 6
*CONN
*P b I
*I *4:A2 I *D sky130_fd_sc_hd__o21ai_0
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 b:1 3
2 *4:A2 1.5
3 *7:B 1.5
*RES
1 b b:1 40
2 b:1 *4:A2 20
3 b:1 *7:B 20
*END

*D_NET q0 7.5
*CONN
*I *1:Q O *D sky130_fd_sc_hd__dfxtp_1
*I *3:A I *D sky130_fd_sc_hd__clkinv_1
*CAP
1 q0:1 6
2 *3:A 1.5
*RES
1 *1:Q q0:1 120
2 q0:1 *3:A 60
*END

*D_NET n1 9.5
*CONN
*I *3:Y O *D sky130_fd_sc_hd__clkinv_1
*I *4:A1 I *D sky130_fd_sc_hd__o21ai_0
*CAP
1 n1:1 8
2 *4:A1 1.5
*RES
1 *3:Y n1:1 150
2 n1:1 *4:A1 75
*END

*D_NET n2 5.5
*CONN
*I *4:Y O *D sky130_fd_sc_hd__o21ai_0
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 n2:1 4
2 *5:A 1.5
*RES
1 *4:Y n2:1 90
2 n2:1 *5:A 45
*END

*D_NET n3 12
*CONN
*I *5:Y O *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__buf_2
*CAP
1 n3:1 10
2 *6:A 1.5
3 n3:1 n2:1 0.5
*RES
1 *5:Y n3:1 200
2 n3:1 *6:A 100
*END

*D_NET n4 15
*CONN
*I *6:X O *D sky130_fd_sc_hd__buf_2
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *2:D I *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 n4:1 12
2 *7:A 1.5
3 *2:D 1.5
*RES
1 *6:X n4:1 180
2 n4:1 *7:A 90
3 n4:1 *2:D 90
*END

*D_NET y 4.5
*CONN
*I *7:Y O *D sky130_fd_sc_hd__nand2_1
*P y O
*CAP
1 y:1 3
2 y 1.5
*RES
1 *7:Y y:1 60
2 y:1 y 30
*END

*D_NET hi 5
*CONN
*I *8:HI O *D sky130_fd_sc_hd__conb_1
*I *4:B1 I *D sky130_fd_sc_hd__o21ai_0
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 hi:1 2
2 *4:B1 1.5
3 *5:B 1.5
*RES
1 *8:HI hi:1 50
2 hi:1 *4:B1 25
3 hi:1 *5:B 25
*END
