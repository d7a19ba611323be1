*SPEF "IEEE 1481-1998"
*DESIGN "{{top}}"
*DATE "piecegrid"
*VENDOR "piecegrid"
*PROGRAM "piecegrid"
*VERSION "{{version}}"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

{{nets}}
