* A netlist whose cell calls a subckt that is not defined: piecegrid must say which.
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B mid VNB piecegrid_missing_nfet_stack w=650000u l=150000u
.ends
