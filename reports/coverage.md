<!-- piecegrid run: command `python -m piecegrid coverage --out reports/coverage.md`; commit fb71d44 (with uncommitted changes); date 2026-12-17T17:34Z -->
# Coverage of sky130_fd_sc_hd

`piecegrid coverage` puts every cell of the kit's shipped Liberty through the checks `piecegrid characterize` makes before its first ngspice run (nothing is simulated).

- 428 cells in the kit's sky130_fd_sc_hd__tt_025C_1v80.lib: 12 without timing (fill, decap, tap, diode), 416 with timing arcs or a function
- piecegrid characterises 327 of 416 (78.6 %), 1 of them tie cells (function, no arcs)
- refused, sequential (flip-flop, latch, clock gate): 57 (dfbbn_1, dfbbn_2, dfbbp_1, dfrbp_1, dfrbp_2, dfrtn_1, ...)
- refused, tri-state output: 13 (ebufn_1, ebufn_2, ebufn_4, ebufn_8, einvn_0, einvn_1, ...)
- refused, a second supply pin (KAPWR, LOWLVPWR): 11 (lpflow_clkbufkapwr_1, lpflow_clkbufkapwr_16, lpflow_clkbufkapwr_2, lpflow_clkbufkapwr_4, lpflow_clkbufkapwr_8, lpflow_clkinvkapwr_1, ...)
- refused, other: 8 (lpflow_isobufsrckapwr_16, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_isowell_tap_2, ...)

## Refused: sequential (flip-flop, latch, clock gate) (57)

dfbbn_1, dfbbn_2, dfbbp_1, dfrbp_1, dfrbp_2, dfrtn_1, dfsbp_1, dfsbp_2, dfxbp_1, dfxbp_2, dlclkp_1, dlclkp_2, dlclkp_4, dlrbn_1, dlrbn_2, dlrbp_1, dlrbp_2, dlrtn_1, dlrtn_2, dlrtn_4, dlrtp_1, dlrtp_2, dlrtp_4, dlxbn_1, dlxbn_2, dlxbp_1, dlxtn_1, dlxtn_2, dlxtn_4, edfxbp_1, sdfbbn_1, sdfbbn_2, sdfbbp_1, sdfrbp_1, sdfrbp_2, sdfrtn_1, sdfrtp_1, sdfrtp_2, sdfrtp_4, sdfsbp_1, sdfsbp_2, sdfstp_1, sdfstp_2, sdfstp_4, sdfxbp_1, sdfxbp_2, sdfxtp_1, sdfxtp_2, sdfxtp_4, sdlclkp_1, sdlclkp_2, sdlclkp_4, sedfxbp_1, sedfxbp_2, sedfxtp_1, sedfxtp_2, sedfxtp_4

## Refused: tri-state output (13)

ebufn_1, ebufn_2, ebufn_4, ebufn_8, einvn_0, einvn_1, einvn_2, einvn_4, einvn_8, einvp_1, einvp_2, einvp_4, einvp_8

## Refused: a second supply pin (KAPWR, LOWLVPWR) (11)

lpflow_clkbufkapwr_1, lpflow_clkbufkapwr_16, lpflow_clkbufkapwr_2, lpflow_clkbufkapwr_4, lpflow_clkbufkapwr_8, lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_16, lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_4, lpflow_clkinvkapwr_8, lpflow_lsbuf_lh_isowell_4

## Refused: other (8)

- lpflow_isobufsrckapwr_16: netlist /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice: sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 lacks pin X that the LEF declares
- lpflow_lsbuf_lh_hl_isowell_tap_1: netlist /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 lacks supply ports ['VNB']
- lpflow_lsbuf_lh_hl_isowell_tap_2: netlist /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 lacks supply ports ['VNB']
- lpflow_lsbuf_lh_hl_isowell_tap_4: netlist /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 lacks supply ports ['VNB']
- lpflow_lsbuf_lh_isowell_tap_1: netlist /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice: sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 lacks supply ports ['VNB']
- lpflow_lsbuf_lh_isowell_tap_2: netlist /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice: sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 lacks supply ports ['VNB']
- lpflow_lsbuf_lh_isowell_tap_4: netlist /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice: sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 lacks supply ports ['VNB']
- macro_sparecell: netlist /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice: sky130_fd_sc_hd__macro_sparecell instance Xsky130_fd_sc_hd__inv_2_0 calls subckt 'VPB', which is not defined
