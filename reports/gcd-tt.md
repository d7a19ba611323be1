# gcd at tt: the shipped library against piecegrid's

Design: `6_final.v` + `6_final.spef` + `6_final.sdc`; 471 instances of 67 cell kinds. OpenSTA read both library sets with no warning and linked every instance (472 with the hierarchy).

piecegrid's library `piecegrid_gcd_tt.lib`: of the kit's plain netlists (tt, 1.8 V, 25 C). Units, thresholds and slew derate are read from sky130_fd_sc_hd__tt_025C_1v80.lib and matched. Setup, hold and min_pulse_width: a capture passes when Q reaches the captured value with CLK->Q at most 10 % above its value with D far from the edge, and stays; the constraint is the smallest D-to-CLK offset (50 % crossings) that passes, by bisection to 1 ps (the passing end written); where the right outcome is the stored value kept (an enable falling before the edge or rising after it, with D != Q), Q must never cross 50 % and end at its rail; a latch's setup_falling: Q follows D with D->Q at most 10 % above its value with D far from the enable's closing edge, and holds it after; its hold_falling: Q keeps the old value (never crosses 50 %). Release grid per cell: the smallest table size whose bilinear tables stay within 5 % of ngspice at fresh validation points (see each timing group): 5x5: a21o_4 (3.84 %), a221o_1 (4.33 %), and4_1 (3.41 %), buf_12 (3.53 %), buf_16 (3.50 %), buf_2 (4.45 %), buf_4 (2.66 %), buf_6 (3.28 %), buf_8 (3.47 %), clkbuf_1 (4.51 %), clkbuf_8 (4.71 %), clkdlybuf4s50_1 (2.64 %), dlygate4sd2_1 (2.06 %), dlymetal6s2s_1 (3.97 %), maj3_2 (3.59 %), mux2_4 (3.42 %), or2_4 (4.13 %), xnor3_2 (4.31 %), xor3_1 (4.17 %), xor3_2 (3.49 %); 7x7: a21boi_0 (3.14 %), clkinv_1 (4.72 %), nand2b_1 (4.81 %), nand3_2 (4.56 %), nand4_1 (3.60 %), nor2b_1 (4.06 %), o211ai_1 (3.91 %), o21ai_0 (4.73 %), xnor2_1 (4.18 %), xor2_1 (3.66 %), xor2_2 (4.46 %), xor2_4 (4.18 %); 9x9: a211oi_1 (4.33 %), a221oi_1 (4.36 %), a22oi_2 (4.28 %), mux2i_1 (3.27 %), mux2i_4 (3.96 %), nand2_1 (4.30 %), nand2_2 (4.24 %), nor4_1 (4.26 %), nor4_2 (4.32 %), nor4_4 (4.54 %), o21ai_2 (4.63 %), o21bai_4 (3.20 %), o221ai_2 (3.93 %), o22ai_1 (4.26 %), o311ai_4 (4.12 %), xnor2_2 (3.28 %), xnor2_4 (3.66 %); 11x11: a211oi_2 (4.07 %), a21oi_1 (3.36 %), a21oi_2 (4.26 %), a21oi_4 (4.66 %), a221oi_2 (3.39 %), nand2_4 (3.54 %), nor2_1 (2.98 %), nor2_4 (4.85 %), nor3_2 (3.94 %), nor3_4 (4.12 %), o21ai_1 (3.62 %), o21ai_4 (4.98 %), o31ai_4 (4.44 %); 13x13: nor2_2 (3.18 %). ngspice: 334779 points, 32585 s of ngspice process time (334450 simulated in this run, 6 jobs).

|  | shipped | piecegrid | piecegrid - shipped |
|---|---|---|---|
| worst setup slack (ns) | -1.6696 | -1.0831 | +0.5865 |
| setup TNS (ns) | -75.1807 | -43.2753 | +31.9054 |
| worst hold slack (ns) | 0.5821 | 0.4257 | -0.1564 |

Per endpoint (piecegrid - shipped):

- setup (85 endpoints), arrival piecegrid - shipped: median -538.7 ps (-23.46 %), worst -660.6 ps at `dpath.b_reg.out[6]$_DFFE_PP_/DE`; relative worst -27.51 % at `dpath.b_reg.out[8]$_DFFE_PP_/D`
- setup, slack piecegrid - shipped: median +532.4 ps, worst +667.1 ps at `dpath.a_reg.out[0]$_DFFE_PP_/D`
- hold (85 endpoints), arrival piecegrid - shipped: median -283.4 ps (-27.81 %), worst -401.2 ps at `resp_msg[6]`; relative worst -30.58 % at `resp_msg[1]`
- hold, slack piecegrid - shipped: median -267.3 ps, worst -401.2 ps at `resp_msg[6]`

Histogram: `build/gcd/plots/endpoints_setup.png` (setup arrival and slack).

## The 5 worst setup paths under piecegrid's library, stage by stage

Cell stages only (each row: the cell's delay to that output pin and the output slew); the same pins and edges under the shipped library.


**Path 1**: `dpath.a_reg.out[0]$_DFFE_PP_` -> `resp_msg[11]`; arrival shipped 2.5138 ns, piecegrid 1.9631 ns (-21.9 %); slack shipped -1.6338, piecegrid -1.0831 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[0]$_DFFE_PP_/Q` | edfxtp_1 | rise | 402.5 | 256.9 | -36.2 % | 142.9 | 143.7 | +0.6 % |
| `_119_/_164_/Y` | clkinv_1 | fall | 236.5 | 202.3 | -14.4 % | 228.5 | 192.4 | -15.8 % |
| `_119_/_160_/X` | maj3_2 | fall | 451.0 | 361.3 | -19.9 % | 119.1 | 105.4 | -11.5 % |
| `_119_/_211_/Y` | o211ai_1 | rise | 340.1 | 297.5 | -12.5 % | 330.0 | 294.2 | -10.8 % |
| `_119_/_228_/Y` | a221oi_2 | fall | 115.4 | 103.6 | -10.3 % | 87.3 | 74.3 | -14.9 % |
| `_119_/rebuffer234/X` | buf_4 | fall | 167.6 | 149.1 | -11.1 % | 40.5 | 36.2 | -10.5 % |
| `_119_/rebuffer243/X` | buf_6 | fall | 111.7 | 98.7 | -11.6 % | 24.5 | 20.4 | -16.8 % |
| `_119_/_252_/Y` | o21ai_4 | rise | 129.6 | 85.2 | -34.3 % | 128.8 | 80.2 | -37.7 % |
| `_119_/_253_/Y` | xnor2_2 | rise | 141.5 | 101.6 | -28.2 % | 172.6 | 126.6 | -26.6 % |
| `output41/X` | buf_2 | rise | 127.3 | 94.5 | -25.8 % | 24.6 | 19.7 | -20.2 % |


**Path 2**: `dpath.a_reg.out[0]$_DFFE_PP_` -> `resp_msg[15]`; arrival shipped 2.5038 ns, piecegrid 1.9199 ns (-23.3 %); slack shipped -1.6238, piecegrid -1.0399 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[0]$_DFFE_PP_/Q` | edfxtp_1 | rise | 402.5 | 256.9 | -36.2 % | 142.9 | 143.7 | +0.6 % |
| `_119_/_164_/Y` | clkinv_1 | fall | 236.5 | 202.3 | -14.4 % | 228.5 | 192.4 | -15.8 % |
| `_119_/_160_/X` | maj3_2 | fall | 451.0 | 361.3 | -19.9 % | 119.1 | 105.4 | -11.5 % |
| `_119_/_211_/Y` | o211ai_1 | rise | 340.1 | 297.5 | -12.5 % | 330.0 | 294.2 | -10.8 % |
| `_119_/_228_/Y` | a221oi_2 | fall | 115.4 | 103.6 | -10.3 % | 87.3 | 74.3 | -14.9 % |
| `_119_/rebuffer234/X` | buf_4 | fall | 167.6 | 149.1 | -11.1 % | 40.5 | 36.2 | -10.5 % |
| `_119_/_130_/Y` | o311ai_4 | rise | 237.5 | 154.2 | -35.1 % | 246.7 | 153.6 | -37.7 % |
| `_119_/_131_/Y` | xnor2_2 | rise | 146.5 | 99.7 | -31.9 % | 130.1 | 85.6 | -34.2 % |
| `output45/X` | buf_2 | rise | 116.4 | 83.3 | -28.4 % | 23.2 | 18.7 | -19.2 % |


**Path 3**: `dpath.b_reg.out[3]$_DFFE_PP_` -> `resp_msg[14]`; arrival shipped 2.3385 ns, piecegrid 1.9141 ns (-18.1 %); slack shipped -1.4585, piecegrid -1.0341 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.b_reg.out[3]$_DFFE_PP_/Q` | edfxtp_1 | fall | 424.3 | 310.3 | -26.9 % | 109.2 | 84.6 | -22.6 % |
| `rebuffer297/X` | buf_4 | fall | 160.8 | 138.7 | -13.8 % | 28.6 | 25.0 | -12.7 % |
| `place198/X` | buf_4 | fall | 143.5 | 128.4 | -10.6 % | 41.9 | 37.8 | -9.8 % |
| `_119_/_148_/X` | xor2_1 | rise | 141.6 | 108.5 | -23.4 % | 114.0 | 86.6 | -24.0 % |
| `_119_/_149_/Y` | nand2_1 | fall | 136.2 | 125.3 | -8.0 % | 119.1 | 120.3 | +1.0 % |
| `_119_/_165_/Y` | o21ai_2 | rise | 134.5 | 125.3 | -6.8 % | 224.7 | 196.3 | -12.7 % |
| `_119_/_222_/Y` | a221oi_2 | fall | 101.1 | 92.9 | -8.1 % | 77.4 | 69.9 | -9.7 % |
| `_119_/place150/X` | buf_4 | fall | 155.1 | 139.7 | -9.9 % | 34.6 | 29.8 | -13.8 % |
| `_119_/rebuffer239/X` | buf_4 | fall | 122.4 | 108.0 | -11.8 % | 25.1 | 21.6 | -13.9 % |
| `_119_/_268_/Y` | o211ai_1 | rise | 222.3 | 190.2 | -14.4 % | 242.0 | 207.8 | -14.1 % |
| `_119_/_269_/Y` | xnor2_1 | rise | 176.0 | 134.5 | -23.5 % | 185.3 | 148.7 | -19.8 % |
| `output44/X` | buf_2 | rise | 133.3 | 102.8 | -22.9 % | 27.4 | 23.0 | -15.9 % |


**Path 4**: `dpath.a_reg.out[1]$_DFFE_PP_` -> `dpath.a_reg.out[0]$_DFFE_PP_`; arrival shipped 2.6247 ns, piecegrid 2.1719 ns (-17.3 %); slack shipped -1.4361, piecegrid -1.0025 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[1]$_DFFE_PP_/Q` | edfxtp_1 | fall | 435.8 | 322.1 | -26.1 % | 118.5 | 94.8 | -20.0 % |
| `place217/X` | buf_4 | fall | 188.2 | 165.9 | -11.9 % | 46.9 | 43.8 | -6.7 % |
| `_119_/_161_/Y` | nor2_1 | rise | 234.4 | 240.5 | +2.6 % | 261.3 | 275.3 | +5.4 % |
| `_119_/_163_/Y` | o21ai_4 | fall | 106.2 | 95.1 | -10.4 % | 67.4 | 57.8 | -14.2 % |
| `_119_/place157/X` | buf_6 | fall | 132.9 | 115.4 | -13.2 % | 31.4 | 25.9 | -17.5 % |
| `_119_/_166_/Y` | a21oi_4 | rise | 146.3 | 92.8 | -36.5 % | 142.8 | 94.2 | -34.0 % |
| `_119_/_167_/Y` | o21ai_2 | fall | 77.6 | 59.8 | -22.9 % | 53.3 | 40.0 | -25.0 % |
| `_119_/rebuffer238/X` | buf_4 | fall | 133.4 | 114.2 | -14.3 % | 27.0 | 22.6 | -16.6 % |
| `_119_/_205_/X` | a21o_4 | fall | 278.6 | 222.4 | -20.2 % | 102.0 | 89.5 | -12.2 % |
| `place139/X` | buf_12 | fall | 160.7 | 129.8 | -19.2 % | 36.6 | 26.6 | -27.2 % |
| `_127_/Y` | mux2i_4 | fall | 182.0 | 140.9 | -22.6 % | 54.6 | 36.6 | -33.0 % |
| `_129_/Y` | o21ai_1 | rise | 255.3 | 257.8 | +1.0 % | 284.0 | 303.2 | +6.8 % |


**Path 5**: `dpath.b_reg.out[4]$_DFFE_PP_` -> `resp_msg[12]`; arrival shipped 2.3147 ns, piecegrid 1.8481 ns (-20.2 %); slack shipped -1.4347, piecegrid -0.9681 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.b_reg.out[4]$_DFFE_PP_/Q` | edfxtp_1 | fall | 422.4 | 310.0 | -26.6 % | 105.6 | 82.9 | -21.5 % |
| `rebuffer228/X` | buf_4 | fall | 156.9 | 134.6 | -14.2 % | 27.1 | 23.3 | -14.0 % |
| `place197/X` | buf_4 | fall | 140.7 | 125.2 | -11.0 % | 39.9 | 35.4 | -11.2 % |
| `_119_/_138_/X` | xor2_1 | rise | 182.5 | 152.2 | -16.6 % | 167.0 | 144.6 | -13.4 % |
| `_119_/_139_/Y` | nand2_2 | fall | 114.5 | 99.0 | -13.6 % | 82.6 | 71.8 | -13.1 % |
| `_119_/_141_/Y` | o21ai_2 | rise | 171.9 | 146.5 | -14.8 % | 158.4 | 133.4 | -15.8 % |
| `_119_/place159/X` | buf_4 | rise | 156.1 | 128.8 | -17.5 % | 53.6 | 45.7 | -14.8 % |
| `_119_/_144_/Y` | a21oi_4 | fall | 53.0 | 45.1 | -14.9 % | 47.6 | 36.3 | -23.7 % |
| `_119_/rebuffer262/X` | buf_4 | fall | 130.9 | 114.1 | -12.8 % | 27.0 | 23.4 | -13.5 % |
| `_119_/_255_/Y` | o221ai_2 | rise | 204.6 | 163.5 | -20.1 % | 219.6 | 178.9 | -18.5 % |
| `_119_/_256_/Y` | xnor2_2 | rise | 160.5 | 120.5 | -24.9 % | 168.3 | 122.6 | -27.1 % |
| `output42/X` | buf_2 | rise | 127.3 | 94.8 | -25.5 % | 25.4 | 20.6 | -18.9 % |


## SPICE as referee

Arrival at the endpoint after the launch pin's 50 % crossing (a launching flip-flop's clock pin: the flop is simulated, its clock-to-Q included): ngspice on the transistor-level path (the kit's plain cell netlists, the path's SPEF R and C; side inputs at the vector of the timing group OpenSTA takes with piecegrid's library: slowest for setup, fastest for hold), and OpenSTA under each library on the same pins and edges. Error = (OpenSTA - ngspice) / ngspice.

| path | from -> to | cells | ngspice (ns) | OpenSTA piecegrid (ns) | OpenSTA shipped (ns) | closer | edge mismatches |
|---|---|---|---|---|---|---|---|
| setup | `dpath.a_reg.out[0]$_DFFE_PP_` -> `resp_msg[11]` | 9 | 1.7076 | 1.7569 (+2.9 %) | 2.2298 (+30.6 %) | piecegrid | none |
| hold | `dpath.a_reg.out[14]$_DFFE_PP_` -> `dpath.b_reg.out[14]$_DFFE_PP_` | 1 | 0.3916 | 0.3730 (-4.8 %) | 0.5506 (+40.6 %) | piecegrid | none |

- setup: starts at dpath.a_reg.out[0]$_DFFE_PP_/CLK (edfxtp_1 simulated): its clock ramps with OpenSTA's slew 0.04802 ns there after a first pulse that stores 0; D moves to 1 1 ns before; DE held high
- setup: 12 side inputs tied, 9 other pins on the path's nets simulated as their cells (inputs low, outputs open), input slew 0.04802 ns
- hold: starts at dpath.a_reg.out[14]$_DFFE_PP_/CLK (edfxtp_1 simulated): its clock ramps with OpenSTA's slew 0.047424 ns there after a first pulse that stores 0; D moves to 1 1 ns before; DE held high
- hold: 2 side inputs tied, 3 other pins on the path's nets simulated as their cells (inputs low, outputs open), input slew 0.047424 ns

setup path, stage by stage (ps; a stage: the wire into a cell and the cell, to its output pin):

| pin | cell | edge | ngspice | piecegrid | shipped | arrival ngspice | arrival piecegrid | arrival shipped |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[0]$_DFFE_PP_/Q` | edfxtp_1 | rise | 256.6 | 256.9 | 402.5 | 256.6 | 256.9 | 402.5 |
| `_119_/_164_/Y` | clkinv_1 | fall | 190.5 | 203.2 | 237.5 | 447.1 | 460.1 | 640.0 |
| `_119_/_160_/X` | maj3_2 | fall | 368.6 | 362.9 | 452.6 | 815.7 | 823.0 | 1092.6 |
| `_119_/_211_/Y` | o211ai_1 | rise | 288.1 | 299.0 | 341.7 | 1103.8 | 1122.0 | 1434.3 |
| `_119_/_228_/Y` | a221oi_2 | fall | 102.6 | 104.2 | 116.1 | 1206.4 | 1226.1 | 1550.4 |
| `_119_/rebuffer234/X` | buf_4 | fall | 152.1 | 149.2 | 167.7 | 1358.5 | 1375.3 | 1718.1 |
| `_119_/rebuffer243/X` | buf_6 | fall | 97.7 | 99.3 | 112.3 | 1456.2 | 1474.6 | 1830.4 |
| `_119_/_252_/Y` | o21ai_4 | rise | 82.1 | 85.5 | 129.9 | 1538.4 | 1560.1 | 1960.3 |
| `_119_/_253_/Y` | xnor2_2 | rise | 95.2 | 101.9 | 141.8 | 1633.6 | 1662.0 | 2102.1 |
| `output41/X` | buf_2 | rise | 74.0 | 94.8 | 127.7 | 1707.6 | 1756.8 | 2229.8 |
| `resp_msg[11]` | port | rise | 0.0 | 0.0 | 0.0 | 1707.6 | 1756.9 | 2229.8 |

hold path, stage by stage (ps; a stage: the wire into a cell and the cell, to its output pin):

| pin | cell | edge | ngspice | piecegrid | shipped | arrival ngspice | arrival piecegrid | arrival shipped |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[14]$_DFFE_PP_/Q` | edfxtp_1 | rise | 244.9 | 236.5 | 389.8 | 244.9 | 236.5 | 389.8 |
| `_186_/X` | mux2_4 | rise | 146.7 | 136.4 | 160.7 | 391.5 | 372.9 | 550.5 |
| `dpath.b_reg.out[14]$_DFFE_PP_/D` | edfxtp_1 | rise | 0.1 | 0.1 | 0.1 | 391.6 | 373.0 | 550.6 |

OpenSTA runs, comparison and referee: 40 s wall.
