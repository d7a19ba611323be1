# gcd at tt: the shipped library against piecegrid's

Design: `6_final.v` + `6_final.spef` + `6_final.sdc`; 471 instances of 67 cell kinds. OpenSTA read both library sets with no warning and linked every instance (472 with the hierarchy).

piecegrid's library `piecegrid_gcd_tt.lib`: of the kit's plain netlists (tt, 1.8 V, 25 C). Units, thresholds and slew derate are read from sky130_fd_sc_hd__tt_025C_1v80.lib and matched. Grid 7x7: index_1 log, index_2 log. Setup, hold and min_pulse_width: a capture passes when Q reaches the captured value with CLK->Q at most 10 % above its value with D far from the edge, and stays; the constraint is the smallest D-to-CLK offset (50 % crossings) that passes, by bisection to 1 ps (the passing end written); where the right outcome is the stored value kept (an enable falling before the edge or rising after it, with D != Q), Q must never cross 50 % and end at its rail. ngspice: 36334 points, 9330 s of ngspice process time (8993 simulated in this run, 5 jobs).

|  | shipped | piecegrid | piecegrid - shipped |
|---|---|---|---|
| worst setup slack (ns) | -1.6696 | -1.0867 | +0.5828 |
| setup TNS (ns) | -75.1807 | -43.3875 | +31.7931 |
| worst hold slack (ns) | 0.5821 | 0.4267 | -0.1554 |

Per endpoint (piecegrid - shipped):

- setup (85 endpoints), arrival piecegrid - shipped: median -539.3 ps (-24.42 %), worst -639.1 ps at `dpath.b_reg.out[0]$_DFFE_PP_/DE`; relative worst -27.53 % at `dpath.b_reg.out[8]$_DFFE_PP_/D`
- setup, slack piecegrid - shipped: median +536.5 ps, worst +667.5 ps at `dpath.a_reg.out[0]$_DFFE_PP_/D`
- hold (85 endpoints), arrival piecegrid - shipped: median -281.1 ps (-27.57 %), worst -401.8 ps at `resp_msg[6]`; relative worst -30.43 % at `dpath.b_reg.out[4]$_DFFE_PP_/DE`
- hold, slack piecegrid - shipped: median -264.6 ps, worst -401.8 ps at `resp_msg[6]`

Histogram: `build/gcd/plots/endpoints_setup.png` (setup arrival and slack).

## The 5 worst setup paths under piecegrid's library, stage by stage

Cell stages only (each row: the cell's delay to that output pin and the output slew); the same pins and edges under the shipped library.


**Path 1**: `dpath.a_reg.out[0]$_DFFE_PP_` -> `resp_msg[11]`; arrival shipped 2.5138 ns, piecegrid 1.9667 ns (-21.8 %); slack shipped -1.6338, piecegrid -1.0867 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[0]$_DFFE_PP_/Q` | edfxtp_1 | rise | 402.5 | 256.9 | -36.2 % | 142.9 | 143.7 | +0.6 % |
| `_119_/_164_/Y` | clkinv_1 | fall | 236.5 | 202.2 | -14.5 % | 228.5 | 193.0 | -15.5 % |
| `_119_/_160_/X` | maj3_2 | fall | 451.0 | 363.0 | -19.5 % | 119.1 | 109.2 | -8.3 % |
| `_119_/_211_/Y` | o211ai_1 | rise | 340.1 | 299.5 | -11.9 % | 330.0 | 294.3 | -10.8 % |
| `_119_/_228_/Y` | a221oi_2 | fall | 115.4 | 104.4 | -9.6 % | 87.3 | 74.2 | -15.0 % |
| `_119_/rebuffer234/X` | buf_4 | fall | 167.6 | 149.4 | -10.9 % | 40.5 | 35.5 | -12.4 % |
| `_119_/rebuffer243/X` | buf_6 | fall | 111.7 | 97.2 | -13.0 % | 24.5 | 20.2 | -17.6 % |
| `_119_/_252_/Y` | o21ai_4 | rise | 129.6 | 85.0 | -34.4 % | 128.8 | 80.2 | -37.8 % |
| `_119_/_253_/Y` | xnor2_2 | rise | 141.5 | 101.1 | -28.5 % | 172.6 | 126.0 | -27.0 % |
| `output41/X` | buf_2 | rise | 127.3 | 95.9 | -24.7 % | 24.6 | 19.8 | -19.7 % |


**Path 2**: `dpath.a_reg.out[0]$_DFFE_PP_` -> `resp_msg[15]`; arrival shipped 2.5038 ns, piecegrid 1.9229 ns (-23.2 %); slack shipped -1.6238, piecegrid -1.0429 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[0]$_DFFE_PP_/Q` | edfxtp_1 | rise | 402.5 | 256.9 | -36.2 % | 142.9 | 143.7 | +0.6 % |
| `_119_/_164_/Y` | clkinv_1 | fall | 236.5 | 202.2 | -14.5 % | 228.5 | 193.0 | -15.5 % |
| `_119_/_160_/X` | maj3_2 | fall | 451.0 | 363.0 | -19.5 % | 119.1 | 109.2 | -8.3 % |
| `_119_/_211_/Y` | o211ai_1 | rise | 340.1 | 299.5 | -11.9 % | 330.0 | 294.3 | -10.8 % |
| `_119_/_228_/Y` | a221oi_2 | fall | 115.4 | 104.4 | -9.6 % | 87.3 | 74.2 | -15.0 % |
| `_119_/rebuffer234/X` | buf_4 | fall | 167.6 | 149.4 | -10.9 % | 40.5 | 35.5 | -12.4 % |
| `_119_/_130_/Y` | o311ai_4 | rise | 237.5 | 154.0 | -35.2 % | 246.7 | 153.3 | -37.9 % |
| `_119_/_131_/Y` | xnor2_2 | rise | 146.5 | 98.8 | -32.6 % | 130.1 | 86.1 | -33.8 % |
| `output45/X` | buf_2 | rise | 116.4 | 83.1 | -28.6 % | 23.2 | 18.9 | -18.4 % |


**Path 3**: `dpath.b_reg.out[3]$_DFFE_PP_` -> `resp_msg[14]`; arrival shipped 2.3385 ns, piecegrid 1.9100 ns (-18.3 %); slack shipped -1.4585, piecegrid -1.0300 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.b_reg.out[3]$_DFFE_PP_/Q` | edfxtp_1 | fall | 424.3 | 310.4 | -26.9 % | 109.2 | 84.6 | -22.6 % |
| `rebuffer297/X` | buf_4 | fall | 160.8 | 138.3 | -14.0 % | 28.6 | 24.8 | -13.1 % |
| `place198/X` | buf_4 | fall | 143.5 | 128.9 | -10.2 % | 41.9 | 36.6 | -12.6 % |
| `_119_/_148_/X` | xor2_1 | rise | 141.6 | 108.1 | -23.7 % | 114.0 | 86.7 | -24.0 % |
| `_119_/_149_/Y` | nand2_1 | fall | 136.2 | 125.2 | -8.1 % | 119.1 | 120.8 | +1.4 % |
| `_119_/_165_/Y` | o21ai_2 | rise | 134.5 | 125.5 | -6.7 % | 224.7 | 197.8 | -12.0 % |
| `_119_/_222_/Y` | a221oi_2 | fall | 101.1 | 90.7 | -10.3 % | 77.4 | 69.4 | -10.4 % |
| `_119_/place150/X` | buf_4 | fall | 155.1 | 138.8 | -10.5 % | 34.6 | 29.8 | -13.8 % |
| `_119_/rebuffer239/X` | buf_4 | fall | 122.4 | 108.5 | -11.4 % | 25.1 | 21.6 | -13.9 % |
| `_119_/_268_/Y` | o211ai_1 | rise | 222.3 | 190.0 | -14.5 % | 242.0 | 207.7 | -14.1 % |
| `_119_/_269_/Y` | xnor2_1 | rise | 176.0 | 133.5 | -24.1 % | 185.3 | 148.5 | -19.9 % |
| `output44/X` | buf_2 | rise | 133.3 | 103.2 | -22.6 % | 27.4 | 23.0 | -16.0 % |


**Path 4**: `dpath.a_reg.out[1]$_DFFE_PP_` -> `dpath.a_reg.out[0]$_DFFE_PP_`; arrival shipped 2.6247 ns, piecegrid 2.1711 ns (-17.3 %); slack shipped -1.4361, piecegrid -1.0020 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[1]$_DFFE_PP_/Q` | edfxtp_1 | fall | 435.8 | 322.1 | -26.1 % | 118.5 | 94.8 | -20.0 % |
| `place217/X` | buf_4 | fall | 188.2 | 164.8 | -12.5 % | 46.9 | 41.2 | -12.3 % |
| `_119_/_161_/Y` | nor2_1 | rise | 234.4 | 239.6 | +2.2 % | 261.3 | 275.4 | +5.4 % |
| `_119_/_163_/Y` | o21ai_4 | fall | 106.2 | 95.6 | -10.0 % | 67.4 | 57.6 | -14.6 % |
| `_119_/place157/X` | buf_6 | fall | 132.9 | 114.8 | -13.6 % | 31.4 | 26.3 | -16.3 % |
| `_119_/_166_/Y` | a21oi_4 | rise | 146.3 | 93.0 | -36.4 % | 142.8 | 94.8 | -33.6 % |
| `_119_/_167_/Y` | o21ai_2 | fall | 77.6 | 59.7 | -23.1 % | 53.3 | 40.9 | -23.4 % |
| `_119_/rebuffer238/X` | buf_4 | fall | 133.4 | 115.0 | -13.8 % | 27.0 | 22.5 | -16.6 % |
| `_119_/_205_/X` | a21o_4 | fall | 278.6 | 224.8 | -19.3 % | 102.0 | 86.2 | -15.5 % |
| `place139/X` | buf_12 | fall | 160.7 | 128.6 | -20.0 % | 36.6 | 26.1 | -28.7 % |
| `_127_/Y` | mux2i_4 | fall | 182.0 | 140.6 | -22.7 % | 54.6 | 36.5 | -33.2 % |
| `_129_/Y` | o21ai_1 | rise | 255.3 | 257.8 | +1.0 % | 284.0 | 303.1 | +6.7 % |


**Path 5**: `dpath.b_reg.out[4]$_DFFE_PP_` -> `resp_msg[12]`; arrival shipped 2.3147 ns, piecegrid 1.8491 ns (-20.1 %); slack shipped -1.4347, piecegrid -0.9691 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.b_reg.out[4]$_DFFE_PP_/Q` | edfxtp_1 | fall | 422.4 | 310.1 | -26.6 % | 105.6 | 82.9 | -21.5 % |
| `rebuffer228/X` | buf_4 | fall | 156.9 | 135.1 | -13.9 % | 27.1 | 23.3 | -13.9 % |
| `place197/X` | buf_4 | fall | 140.7 | 125.6 | -10.7 % | 39.9 | 35.9 | -9.9 % |
| `_119_/_138_/X` | xor2_1 | rise | 182.5 | 152.4 | -16.5 % | 167.0 | 144.6 | -13.4 % |
| `_119_/_139_/Y` | nand2_2 | fall | 114.5 | 98.0 | -14.5 % | 82.6 | 72.9 | -11.7 % |
| `_119_/_141_/Y` | o21ai_2 | rise | 171.9 | 146.6 | -14.7 % | 158.4 | 133.3 | -15.9 % |
| `_119_/place159/X` | buf_4 | rise | 156.1 | 128.8 | -17.5 % | 53.6 | 45.7 | -14.8 % |
| `_119_/_144_/Y` | a21oi_4 | fall | 53.0 | 45.1 | -14.9 % | 47.6 | 36.6 | -23.1 % |
| `_119_/rebuffer262/X` | buf_4 | fall | 130.9 | 114.6 | -12.4 % | 27.0 | 23.6 | -12.7 % |
| `_119_/_255_/Y` | o221ai_2 | rise | 204.6 | 163.6 | -20.0 % | 219.6 | 179.1 | -18.4 % |
| `_119_/_256_/Y` | xnor2_2 | rise | 160.5 | 119.5 | -25.5 % | 168.3 | 122.2 | -27.4 % |
| `output42/X` | buf_2 | rise | 127.3 | 96.2 | -24.4 % | 25.4 | 20.7 | -18.5 % |


## SPICE as referee

Arrival at the endpoint after the launch pin's 50 % crossing: ngspice on the transistor-level path (the kit's plain cell netlists, the path's SPEF R and C; side inputs at the vector of the timing group OpenSTA takes with piecegrid's library: slowest for setup, fastest for hold), and OpenSTA under each library on the same pins and edges. Error = (OpenSTA - ngspice) / ngspice.

| path | from -> to | cells | ngspice (ns) | OpenSTA piecegrid (ns) | OpenSTA shipped (ns) | closer | edge mismatches |
|---|---|---|---|---|---|---|---|
| setup | `dpath.a_reg.out[0]$_DFFE_PP_` -> `resp_msg[11]` | 9 | 1.4335 | 1.5040 (+4.9 %) | 1.8273 (+27.5 %) | piecegrid | none |
| hold | `dpath.a_reg.out[14]$_DFFE_PP_` -> `dpath.b_reg.out[14]$_DFFE_PP_` | 1 | 0.1365 | 0.1374 (+0.7 %) | 0.1608 (+17.8 %) | piecegrid | none |

- setup: starts at dpath.a_reg.out[0]$_DFFE_PP_/Q (edfxtp_1): a ramp of OpenSTA's slew 0.143738 ns there; the flip-flop itself and its clock are not simulated
- setup: 12 side inputs tied, 9 other pins on the path's nets simulated as their cells (inputs low, outputs open), input slew 0.143738 ns
- hold: starts at dpath.a_reg.out[14]$_DFFE_PP_/Q (edfxtp_1): a ramp of OpenSTA's slew 0.115508 ns there; the flip-flop itself and its clock are not simulated
- hold: 2 side inputs tied, 3 other pins on the path's nets simulated as their cells (inputs low, outputs open), input slew 0.115508 ns

setup path, stage by stage (ps; a stage: the wire into a cell and the cell, to its output pin):

| pin | cell | edge | ngspice | piecegrid | shipped | arrival ngspice | arrival piecegrid | arrival shipped |
|---|---|---|---|---|---|---|---|---|
| `_119_/_164_/Y` | clkinv_1 | fall | 176.3 | 203.1 | 237.5 | 176.3 | 203.1 | 237.5 |
| `_119_/_160_/X` | maj3_2 | fall | 365.5 | 364.6 | 452.6 | 541.7 | 567.7 | 690.1 |
| `_119_/_211_/Y` | o211ai_1 | rise | 288.0 | 301.1 | 341.7 | 829.8 | 868.8 | 1031.8 |
| `_119_/_228_/Y` | a221oi_2 | fall | 102.6 | 104.9 | 116.1 | 932.3 | 973.7 | 1147.9 |
| `_119_/rebuffer234/X` | buf_4 | fall | 152.1 | 149.5 | 167.7 | 1084.4 | 1123.2 | 1315.6 |
| `_119_/rebuffer243/X` | buf_6 | fall | 97.7 | 97.8 | 112.3 | 1182.2 | 1221.0 | 1427.9 |
| `_119_/_252_/Y` | o21ai_4 | rise | 82.1 | 85.3 | 129.9 | 1264.3 | 1306.3 | 1557.8 |
| `_119_/_253_/Y` | xnor2_2 | rise | 95.3 | 101.4 | 141.8 | 1359.6 | 1407.8 | 1699.6 |
| `output41/X` | buf_2 | rise | 74.0 | 96.2 | 127.7 | 1433.5 | 1504.0 | 1827.3 |
| `resp_msg[11]` | port | rise | 0.0 | 0.0 | 0.0 | 1433.5 | 1504.0 | 1827.3 |

hold path, stage by stage (ps; a stage: the wire into a cell and the cell, to its output pin):

| pin | cell | edge | ngspice | piecegrid | shipped | arrival ngspice | arrival piecegrid | arrival shipped |
|---|---|---|---|---|---|---|---|---|
| `_186_/X` | mux2_4 | rise | 136.4 | 137.3 | 160.7 | 136.4 | 137.3 | 160.7 |
| `dpath.b_reg.out[14]$_DFFE_PP_/D` | edfxtp_1 | rise | 0.1 | 0.1 | 0.1 | 136.5 | 137.4 | 160.8 |

OpenSTA runs, comparison and referee: 31 s wall.
