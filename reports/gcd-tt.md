# gcd at tt: the shipped library against piecegrid's

Design: `6_final.v` + `6_final.spef` + `6_final.sdc`; 471 instances of 67 cell kinds. OpenSTA read both library sets with no warning and linked every instance (472 with the hierarchy).

piecegrid's library `piecegrid_gcd_tt.lib`: of the kit's plain netlists (tt, 1.8 V, 25 C). Units, thresholds and slew derate are read from sky130_fd_sc_hd__tt_025C_1v80.lib and matched. Grid 7x7: index_1 log, index_2 log. ngspice: 23988 points, 11472 s of ngspice process time (0 simulated in this run, 2 jobs).

Not characterised by piecegrid yet, timed in both runs with the kit's own shipped tables (a stand-in library cut from the kit's Liberty): dfxtp_1, dfxtp_4, edfxtp_1 (35 instances). Clock-to-Q, setup and hold of every flip-flop are therefore the kit's in both columns; the differences come from the combinational and clock-tree cells.

|  | shipped | piecegrid | piecegrid - shipped |
|---|---|---|---|
| worst setup slack (ns) | -1.6696 | -1.2175 | +0.4520 |
| setup TNS (ns) | -75.1807 | -53.0803 | +22.1003 |
| worst hold slack (ns) | 0.5821 | 0.5121 | -0.0700 |

Per endpoint (piecegrid - shipped):

- setup (85 endpoints), arrival piecegrid - shipped: median -414.0 ps (-17.55 %), worst -530.1 ps at `dpath.a_reg.out[0]$_DFFE_PP_/D`; relative worst -19.98 % at `resp_msg[9]`
- setup, slack piecegrid - shipped: median +348.8 ps, worst +459.5 ps at `resp_msg[9]`
- hold (85 endpoints), arrival piecegrid - shipped: median -147.1 ps (-15.47 %), worst -286.0 ps at `resp_msg[6]`; relative worst -21.22 % at `dpath.a_reg.out[4]$_DFFE_PP_/D`
- hold, slack piecegrid - shipped: median -75.8 ps, worst -286.0 ps at `resp_msg[6]`

Histogram: `build/gcd/plots/endpoints_setup.png` (setup arrival and slack).

## The 5 worst setup paths under piecegrid's library, stage by stage

Cell stages only (each row: the cell's delay to that output pin and the output slew); the same pins and edges under the shipped library.


**Path 1**: `dpath.a_reg.out[0]$_DFFE_PP_` -> `resp_msg[11]`; arrival shipped 2.5138 ns, piecegrid 2.0975 ns (-16.6 %); slack shipped -1.6338, piecegrid -1.2175 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[0]$_DFFE_PP_/Q` | edfxtp_1 | rise | 402.5 | 388.0 | -3.6 % | 142.9 | 133.2 | -6.8 % |
| `_119_/_164_/Y` | clkinv_1 | fall | 236.5 | 198.3 | -16.1 % | 228.5 | 191.8 | -16.1 % |
| `_119_/_160_/X` | maj3_2 | fall | 451.0 | 362.6 | -19.6 % | 119.1 | 109.2 | -8.3 % |
| `_119_/_211_/Y` | o211ai_1 | rise | 340.1 | 299.5 | -11.9 % | 330.0 | 294.3 | -10.8 % |
| `_119_/_228_/Y` | a221oi_2 | fall | 115.4 | 104.4 | -9.6 % | 87.3 | 74.2 | -15.0 % |
| `_119_/rebuffer234/X` | buf_4 | fall | 167.6 | 149.4 | -10.9 % | 40.5 | 35.5 | -12.4 % |
| `_119_/rebuffer243/X` | buf_6 | fall | 111.7 | 97.2 | -13.0 % | 24.5 | 20.2 | -17.6 % |
| `_119_/_252_/Y` | o21ai_4 | rise | 129.6 | 85.0 | -34.4 % | 128.8 | 80.2 | -37.8 % |
| `_119_/_253_/Y` | xnor2_2 | rise | 141.5 | 101.1 | -28.5 % | 172.6 | 126.0 | -27.0 % |
| `output41/X` | buf_2 | rise | 127.3 | 95.9 | -24.7 % | 24.6 | 19.8 | -19.7 % |


**Path 2**: `dpath.a_reg.out[0]$_DFFE_PP_` -> `dpath.a_reg.out[0]$_DFFE_PP_`; arrival shipped 2.7798 ns, piecegrid 2.2497 ns (-19.1 %); slack shipped -1.6696, piecegrid -1.2140 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[0]$_DFFE_PP_/Q` | edfxtp_1 | rise | 402.5 | 388.0 | -3.6 % | 142.9 | 133.2 | -6.8 % |
| `_119_/_164_/Y` | clkinv_1 | fall | 236.5 | 198.3 | -16.1 % | 228.5 | 191.8 | -16.1 % |
| `_119_/_160_/X` | maj3_2 | fall | 451.0 | 362.6 | -19.6 % | 119.1 | 109.2 | -8.3 % |
| `_119_/_163_/Y` | o21ai_4 | rise | 178.8 | 130.6 | -26.9 % | 146.4 | 94.5 | -35.5 % |
| `_119_/place157/X` | buf_6 | rise | 134.2 | 100.0 | -25.5 % | 48.7 | 37.4 | -23.2 % |
| `_119_/_166_/Y` | a21oi_4 | fall | 55.5 | 46.3 | -16.6 % | 64.9 | 57.1 | -12.1 % |
| `_119_/_167_/Y` | o21ai_2 | rise | 142.9 | 117.9 | -17.5 % | 129.7 | 104.3 | -19.6 % |
| `_119_/rebuffer238/X` | buf_4 | rise | 128.9 | 100.5 | -22.0 % | 31.3 | 22.9 | -26.7 % |
| `_119_/_205_/X` | a21o_4 | rise | 227.4 | 196.7 | -13.5 % | 192.8 | 171.3 | -11.1 % |
| `place139/X` | buf_12 | rise | 154.1 | 119.7 | -22.3 % | 59.6 | 39.3 | -34.1 % |
| `_127_/Y` | mux2i_4 | rise | 233.5 | 151.5 | -35.1 % | 155.5 | 94.0 | -39.6 % |
| `_129_/Y` | o21ai_1 | fall | 138.7 | 116.8 | -15.8 % | 128.0 | 116.4 | -9.0 % |


**Path 3**: `dpath.a_reg.out[0]$_DFFE_PP_` -> `dpath.a_reg.out[3]$_DFFE_PP_`; arrival shipped 2.7077 ns, piecegrid 2.2347 ns (-17.5 %); slack shipped -1.5790, piecegrid -1.1807 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[0]$_DFFE_PP_/Q` | edfxtp_1 | rise | 402.5 | 388.0 | -3.6 % | 142.9 | 133.2 | -6.8 % |
| `_119_/_164_/Y` | clkinv_1 | fall | 236.5 | 198.3 | -16.1 % | 228.5 | 191.8 | -16.1 % |
| `_119_/_160_/X` | maj3_2 | fall | 451.0 | 362.6 | -19.6 % | 119.1 | 109.2 | -8.3 % |
| `_119_/_163_/Y` | o21ai_4 | rise | 178.8 | 130.6 | -26.9 % | 146.4 | 94.5 | -35.5 % |
| `_119_/place157/X` | buf_6 | rise | 134.2 | 100.0 | -25.5 % | 48.7 | 37.4 | -23.2 % |
| `_119_/_166_/Y` | a21oi_4 | fall | 55.5 | 46.3 | -16.6 % | 64.9 | 57.1 | -12.1 % |
| `_119_/_167_/Y` | o21ai_2 | rise | 142.9 | 117.9 | -17.5 % | 129.7 | 104.3 | -19.6 % |
| `_119_/rebuffer238/X` | buf_4 | rise | 128.9 | 100.5 | -22.0 % | 31.3 | 22.9 | -26.7 % |
| `_119_/_205_/X` | a21o_4 | rise | 227.4 | 196.7 | -13.5 % | 192.8 | 171.3 | -11.1 % |
| `place141/X` | buf_6 | rise | 135.0 | 111.0 | -17.8 % | 39.7 | 29.6 | -25.3 % |
| `_136_/Y` | mux2i_1 | rise | 215.5 | 169.8 | -21.2 % | 176.8 | 159.2 | -10.0 % |
| `_138_/Y` | o21ai_1 | fall | 104.6 | 93.1 | -11.0 % | 79.8 | 68.6 | -14.1 % |


**Path 4**: `dpath.a_reg.out[0]$_DFFE_PP_` -> `resp_msg[15]`; arrival shipped 2.5038 ns, piecegrid 2.0538 ns (-18.0 %); slack shipped -1.6238, piecegrid -1.1738 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[0]$_DFFE_PP_/Q` | edfxtp_1 | rise | 402.5 | 388.0 | -3.6 % | 142.9 | 133.2 | -6.8 % |
| `_119_/_164_/Y` | clkinv_1 | fall | 236.5 | 198.3 | -16.1 % | 228.5 | 191.8 | -16.1 % |
| `_119_/_160_/X` | maj3_2 | fall | 451.0 | 362.6 | -19.6 % | 119.1 | 109.2 | -8.3 % |
| `_119_/_211_/Y` | o211ai_1 | rise | 340.1 | 299.5 | -11.9 % | 330.0 | 294.3 | -10.8 % |
| `_119_/_228_/Y` | a221oi_2 | fall | 115.4 | 104.4 | -9.6 % | 87.3 | 74.2 | -15.0 % |
| `_119_/rebuffer234/X` | buf_4 | fall | 167.6 | 149.4 | -10.9 % | 40.5 | 35.5 | -12.4 % |
| `_119_/_130_/Y` | o311ai_4 | rise | 237.5 | 154.0 | -35.2 % | 246.7 | 153.3 | -37.9 % |
| `_119_/_131_/Y` | xnor2_2 | rise | 146.5 | 98.8 | -32.6 % | 130.1 | 86.1 | -33.8 % |
| `output45/X` | buf_2 | rise | 116.4 | 83.2 | -28.6 % | 23.2 | 18.9 | -18.4 % |


**Path 5**: `dpath.a_reg.out[0]$_DFFE_PP_` -> `dpath.a_reg.out[1]$_DFFE_PP_`; arrival shipped 2.6897 ns, piecegrid 2.2163 ns (-17.6 %); slack shipped -1.5555, piecegrid -1.1571 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[0]$_DFFE_PP_/Q` | edfxtp_1 | rise | 402.5 | 388.0 | -3.6 % | 142.9 | 133.2 | -6.8 % |
| `_119_/_164_/Y` | clkinv_1 | fall | 236.5 | 198.3 | -16.1 % | 228.5 | 191.8 | -16.1 % |
| `_119_/_160_/X` | maj3_2 | fall | 451.0 | 362.6 | -19.6 % | 119.1 | 109.2 | -8.3 % |
| `_119_/_163_/Y` | o21ai_4 | rise | 178.8 | 130.6 | -26.9 % | 146.4 | 94.5 | -35.5 % |
| `_119_/place157/X` | buf_6 | rise | 134.2 | 100.0 | -25.5 % | 48.7 | 37.4 | -23.2 % |
| `_119_/_166_/Y` | a21oi_4 | fall | 55.5 | 46.3 | -16.6 % | 64.9 | 57.1 | -12.1 % |
| `_119_/_167_/Y` | o21ai_2 | rise | 142.9 | 117.9 | -17.5 % | 129.7 | 104.3 | -19.6 % |
| `_119_/rebuffer238/X` | buf_4 | rise | 128.9 | 100.5 | -22.0 % | 31.3 | 22.9 | -26.7 % |
| `_119_/_205_/X` | a21o_4 | rise | 227.4 | 196.7 | -13.5 % | 192.8 | 171.3 | -11.1 % |
| `place141/X` | buf_6 | rise | 135.0 | 111.0 | -17.8 % | 39.7 | 29.6 | -25.3 % |
| `_130_/Y` | mux2i_1 | rise | 212.7 | 166.9 | -21.5 % | 173.3 | 155.4 | -10.3 % |
| `_132_/Y` | o21ai_1 | fall | 89.5 | 77.7 | -13.2 % | 66.4 | 55.8 | -16.0 % |


## SPICE as referee

Arrival at the endpoint after the launch pin's 50 % crossing: ngspice on the transistor-level path (the kit's plain cell netlists, the path's SPEF R and C; side inputs at the vector of the timing group OpenSTA takes with piecegrid's library: slowest for setup, fastest for hold), and OpenSTA under each library on the same pins and edges. Error = (OpenSTA - ngspice) / ngspice.

| path | from -> to | cells | ngspice (ns) | OpenSTA piecegrid (ns) | OpenSTA shipped (ns) | closer | edge mismatches |
|---|---|---|---|---|---|---|---|
| setup | `dpath.a_reg.out[0]$_DFFE_PP_` -> `resp_msg[11]` | 9 | 1.4296 | 1.4997 (+4.9 %) | 1.8273 (+27.8 %) | piecegrid | none |
| hold | `reset` -> `ctrl.state.out[0]$_DFF_P_` | 2 | 0.4451 | 0.4712 (+5.9 %) | 0.7187 (+61.5 %) | piecegrid | none |

- setup: starts at dpath.a_reg.out[0]$_DFFE_PP_/Q (edfxtp_1): a ramp of OpenSTA's slew 0.133212 ns there; the flip-flop itself and its clock are not simulated
- setup: 12 side inputs tied, 9 other pins on the path's nets simulated as their cells (inputs low, outputs open), input slew 0.133212 ns
- hold: OpenSTA's slew at reset is 0 ns (an ideal edge): the deck ramps in 1 ps
- hold: 4 side inputs tied, 2 other pins on the path's nets simulated as their cells (inputs low, outputs open), input slew 0 ns

setup path, stage by stage (ps; a stage: the wire into a cell and the cell, to its output pin):

| pin | cell | edge | ngspice | piecegrid | shipped | arrival ngspice | arrival piecegrid | arrival shipped |
|---|---|---|---|---|---|---|---|---|
| `_119_/_164_/Y` | clkinv_1 | fall | 172.3 | 199.2 | 237.5 | 172.3 | 199.2 | 237.5 |
| `_119_/_160_/X` | maj3_2 | fall | 365.5 | 364.2 | 452.6 | 537.8 | 563.4 | 690.1 |
| `_119_/_211_/Y` | o211ai_1 | rise | 288.0 | 301.0 | 341.7 | 825.8 | 864.4 | 1031.8 |
| `_119_/_228_/Y` | a221oi_2 | fall | 102.6 | 104.9 | 116.1 | 928.4 | 969.4 | 1147.9 |
| `_119_/rebuffer234/X` | buf_4 | fall | 152.1 | 149.5 | 167.7 | 1080.5 | 1118.9 | 1315.6 |
| `_119_/rebuffer243/X` | buf_6 | fall | 97.7 | 97.8 | 112.3 | 1178.2 | 1216.7 | 1427.9 |
| `_119_/_252_/Y` | o21ai_4 | rise | 82.1 | 85.3 | 129.9 | 1260.4 | 1302.0 | 1557.8 |
| `_119_/_253_/Y` | xnor2_2 | rise | 95.3 | 101.4 | 141.8 | 1355.6 | 1403.4 | 1699.6 |
| `output41/X` | buf_2 | rise | 74.0 | 96.2 | 127.7 | 1429.6 | 1499.7 | 1827.3 |
| `resp_msg[11]` | port | rise | 0.0 | 0.0 | 0.0 | 1429.6 | 1499.7 | 1827.3 |

hold path, stage by stage (ps; a stage: the wire into a cell and the cell, to its output pin):

| pin | cell | edge | ngspice | piecegrid | shipped | arrival ngspice | arrival piecegrid | arrival shipped |
|---|---|---|---|---|---|---|---|---|
| `input36/X` | clkdlybuf4s50_1 | fall | 328.4 | 349.4 | 441.8 | 328.4 | 349.4 | 441.8 |
| `_188_/X` | a221o_1 | fall | 116.6 | 121.7 | 276.8 | 445.0 | 471.0 | 718.6 |
| `ctrl.state.out[0]$_DFF_P_/D` | dfxtp_4 | fall | 0.1 | 0.1 | 0.1 | 445.1 | 471.2 | 718.7 |

OpenSTA runs, comparison and referee: 131 s wall.
