# gcd at tt: the shipped library against piecegrid's

Design: `6_final.v` + `6_final.spef` + `6_final.sdc`; 471 instances of 67 cell kinds. OpenSTA read both library sets with no warning and linked every instance (472 with the hierarchy).

piecegrid's library `piecegrid_gcd_tt_extracted.lib`: of the netlists of extracted_c.spice (tt, 1.8 V, 25 C). Units, thresholds and slew derate are read from sky130_fd_sc_hd__tt_025C_1v80.lib and matched. Grid 7x7: index_1 log, index_2 log. Setup, hold and min_pulse_width: a capture passes when Q reaches the captured value with CLK->Q at most 10 % above its value with D far from the edge, and stays; the constraint is the smallest D-to-CLK offset (50 % crossings) that passes, by bisection to 1 ps (the passing end written); where the right outcome is the stored value kept (an enable falling before the edge or rising after it, with D != Q), Q must never cross 50 % and end at its rail; a latch's setup_falling: Q follows D with D->Q at most 10 % above its value with D far from the enable's closing edge, and holds it after; its hold_falling: Q keeps the old value (never crosses 50 %). ngspice: 36872 points, 6317 s of ngspice process time (6812 simulated in this run, 3 jobs).

|  | shipped | piecegrid | piecegrid - shipped |
|---|---|---|---|
| worst setup slack (ns) | -1.6696 | -1.7131 | -0.0436 |
| setup TNS (ns) | -75.1807 | -79.3581 | -4.1774 |
| worst hold slack (ns) | 0.5821 | 0.6505 | +0.0684 |

Per endpoint (piecegrid - shipped):

- setup (85 endpoints), arrival piecegrid - shipped: median -28.3 ps (-1.70 %), worst -122.4 ps at `dpath.b_reg.out[11]$_DFFE_PP_/DE`; relative worst -4.66 % at `dpath.b_reg.out[4]$_DFFE_PP_/DE`
- setup, slack piecegrid - shipped: median -62.1 ps, worst -175.0 ps at `dpath.a_reg.out[15]$_DFFE_PP_/D`
- hold (85 endpoints), arrival piecegrid - shipped: median +7.0 ps (+0.60 %), worst -121.2 ps at `dpath.b_reg.out[11]$_DFFE_PP_/DE`; relative worst +15.57 % at `dpath.a_reg.out[10]$_DFFE_PP_/D`
- hold, slack piecegrid - shipped: median +9.2 ps, worst -100.7 ps at `dpath.b_reg.out[14]$_DFFE_PP_/DE`

Histogram: `build/gcd/extracted/plots/endpoints_setup.png` (setup arrival and slack).

## The 5 worst setup paths under piecegrid's library, stage by stage

Cell stages only (each row: the cell's delay to that output pin and the output slew); the same pins and edges under the shipped library.


**Path 1**: `dpath.a_reg.out[0]$_DFFE_PP_` -> `dpath.a_reg.out[15]$_DFFE_PP_`; arrival shipped 2.6751 ns, piecegrid 2.7632 ns (+3.3 %); slack shipped -1.5381, piecegrid -1.7131 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[0]$_DFFE_PP_/Q` | edfxtp_1 | rise | 402.5 | 435.3 | +8.1 % | 142.9 | 166.8 | +16.7 % |
| `_119_/_164_/Y` | clkinv_1 | fall | 236.5 | 233.1 | -1.4 % | 228.5 | 218.2 | -4.5 % |
| `_119_/_160_/X` | maj3_2 | fall | 451.0 | 466.1 | +3.4 % | 119.1 | 134.4 | +12.8 % |
| `_119_/_211_/Y` | o211ai_1 | rise | 340.1 | 380.2 | +11.8 % | 330.0 | 375.0 | +13.6 % |
| `_119_/_228_/Y` | a221oi_2 | fall | 115.4 | 132.2 | +14.5 % | 87.3 | 96.5 | +10.6 % |
| `_119_/rebuffer234/X` | buf_4 | fall | 167.6 | 183.8 | +9.7 % | 40.5 | 43.4 | +7.3 % |
| `_119_/_130_/Y` | o311ai_4 | rise | 237.5 | 212.9 | -10.4 % | 246.7 | 215.5 | -12.7 % |
| `_119_/_131_/Y` | xnor2_2 | fall | 91.8 | 87.8 | -4.4 % | 56.2 | 52.1 | -7.4 % |
| `rebuffer298/X` | buf_4 | fall | 130.0 | 139.1 | +7.1 % | 24.2 | 27.5 | +13.9 % |
| `_202_/Y` | mux2i_1 | rise | 137.6 | 148.0 | +7.5 % | 137.1 | 160.3 | +16.9 % |
| `_204_/Y` | o21ai_1 | fall | 74.5 | 82.9 | +11.3 % | 57.2 | 56.3 | -1.7 % |


**Path 2**: `dpath.a_reg.out[0]$_DFFE_PP_` -> `dpath.a_reg.out[0]$_DFFE_PP_`; arrival shipped 2.7798 ns, piecegrid 2.7326 ns (-1.7 %); slack shipped -1.6696, piecegrid -1.7079 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[0]$_DFFE_PP_/Q` | edfxtp_1 | rise | 402.5 | 435.3 | +8.1 % | 142.9 | 166.8 | +16.7 % |
| `_119_/_164_/Y` | clkinv_1 | fall | 236.5 | 233.1 | -1.4 % | 228.5 | 218.2 | -4.5 % |
| `_119_/_160_/X` | maj3_2 | fall | 451.0 | 466.1 | +3.4 % | 119.1 | 134.4 | +12.8 % |
| `_119_/_163_/Y` | o21ai_4 | rise | 178.8 | 165.7 | -7.3 % | 146.4 | 123.5 | -15.7 % |
| `_119_/place157/X` | buf_6 | rise | 134.2 | 123.6 | -7.9 % | 48.7 | 44.8 | -7.9 % |
| `_119_/_166_/Y` | a21oi_4 | fall | 55.5 | 55.9 | +0.7 % | 64.9 | 70.5 | +8.5 % |
| `_119_/_167_/Y` | o21ai_2 | rise | 142.9 | 151.6 | +6.1 % | 129.7 | 135.7 | +4.6 % |
| `_119_/rebuffer238/X` | buf_4 | rise | 128.9 | 128.3 | -0.5 % | 31.3 | 31.1 | -0.6 % |
| `_119_/_205_/X` | a21o_4 | rise | 227.4 | 232.8 | +2.4 % | 192.8 | 194.4 | +0.8 % |
| `place139/X` | buf_12 | rise | 154.1 | 141.9 | -7.9 % | 59.6 | 49.1 | -17.5 % |
| `_127_/Y` | mux2i_4 | rise | 233.5 | 194.6 | -16.6 % | 155.5 | 121.9 | -21.6 % |
| `_129_/Y` | o21ai_1 | fall | 138.7 | 136.5 | -1.6 % | 128.0 | 125.7 | -1.8 % |


**Path 3**: `dpath.a_reg.out[0]$_DFFE_PP_` -> `resp_msg[11]`; arrival shipped 2.5138 ns, piecegrid 2.5813 ns (+2.7 %); slack shipped -1.6338, piecegrid -1.7013 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[0]$_DFFE_PP_/Q` | edfxtp_1 | rise | 402.5 | 435.3 | +8.1 % | 142.9 | 166.8 | +16.7 % |
| `_119_/_164_/Y` | clkinv_1 | fall | 236.5 | 233.1 | -1.4 % | 228.5 | 218.2 | -4.5 % |
| `_119_/_160_/X` | maj3_2 | fall | 451.0 | 466.1 | +3.4 % | 119.1 | 134.4 | +12.8 % |
| `_119_/_211_/Y` | o211ai_1 | rise | 340.1 | 380.2 | +11.8 % | 330.0 | 375.0 | +13.6 % |
| `_119_/_228_/Y` | a221oi_2 | fall | 115.4 | 132.2 | +14.5 % | 87.3 | 96.5 | +10.6 % |
| `_119_/rebuffer234/X` | buf_4 | fall | 167.6 | 183.8 | +9.7 % | 40.5 | 43.4 | +7.3 % |
| `_119_/rebuffer243/X` | buf_6 | fall | 111.7 | 116.0 | +3.8 % | 24.5 | 25.3 | +3.2 % |
| `_119_/_252_/Y` | o21ai_4 | rise | 129.6 | 110.7 | -14.6 % | 128.8 | 107.5 | -16.6 % |
| `_119_/_253_/Y` | xnor2_2 | rise | 141.5 | 139.0 | -1.7 % | 172.6 | 161.2 | -6.6 % |
| `output41/X` | buf_2 | rise | 127.3 | 122.9 | -3.4 % | 24.6 | 26.1 | +6.0 % |


**Path 4**: `dpath.a_reg.out[0]$_DFFE_PP_` -> `resp_msg[15]`; arrival shipped 2.5038 ns, piecegrid 2.5617 ns (+2.3 %); slack shipped -1.6238, piecegrid -1.6817 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[0]$_DFFE_PP_/Q` | edfxtp_1 | rise | 402.5 | 435.3 | +8.1 % | 142.9 | 166.8 | +16.7 % |
| `_119_/_164_/Y` | clkinv_1 | fall | 236.5 | 233.1 | -1.4 % | 228.5 | 218.2 | -4.5 % |
| `_119_/_160_/X` | maj3_2 | fall | 451.0 | 466.1 | +3.4 % | 119.1 | 134.4 | +12.8 % |
| `_119_/_211_/Y` | o211ai_1 | rise | 340.1 | 380.2 | +11.8 % | 330.0 | 375.0 | +13.6 % |
| `_119_/_228_/Y` | a221oi_2 | fall | 115.4 | 132.2 | +14.5 % | 87.3 | 96.5 | +10.6 % |
| `_119_/rebuffer234/X` | buf_4 | fall | 167.6 | 183.8 | +9.7 % | 40.5 | 43.4 | +7.3 % |
| `_119_/_130_/Y` | o311ai_4 | rise | 237.5 | 212.9 | -10.4 % | 246.7 | 215.5 | -12.7 % |
| `_119_/_131_/Y` | xnor2_2 | rise | 146.5 | 143.7 | -1.9 % | 130.1 | 120.4 | -7.4 % |
| `output45/X` | buf_2 | rise | 116.4 | 112.8 | -3.1 % | 23.2 | 24.9 | +7.5 % |


**Path 5**: `dpath.a_reg.out[0]$_DFFE_PP_` -> `dpath.a_reg.out[3]$_DFFE_PP_`; arrival shipped 2.7077 ns, piecegrid 2.7234 ns (+0.6 %); slack shipped -1.5790, piecegrid -1.6809 ns

| pin | cell | edge | delay shipped (ps) | delay piecegrid (ps) | diff | slew shipped (ps) | slew piecegrid (ps) | diff |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[0]$_DFFE_PP_/Q` | edfxtp_1 | rise | 402.5 | 435.3 | +8.1 % | 142.9 | 166.8 | +16.7 % |
| `_119_/_164_/Y` | clkinv_1 | fall | 236.5 | 233.1 | -1.4 % | 228.5 | 218.2 | -4.5 % |
| `_119_/_160_/X` | maj3_2 | fall | 451.0 | 466.1 | +3.4 % | 119.1 | 134.4 | +12.8 % |
| `_119_/_163_/Y` | o21ai_4 | rise | 178.8 | 165.7 | -7.3 % | 146.4 | 123.5 | -15.7 % |
| `_119_/place157/X` | buf_6 | rise | 134.2 | 123.6 | -7.9 % | 48.7 | 44.8 | -7.9 % |
| `_119_/_166_/Y` | a21oi_4 | fall | 55.5 | 55.9 | +0.7 % | 64.9 | 70.5 | +8.5 % |
| `_119_/_167_/Y` | o21ai_2 | rise | 142.9 | 151.6 | +6.1 % | 129.7 | 135.7 | +4.6 % |
| `_119_/rebuffer238/X` | buf_4 | rise | 128.9 | 128.3 | -0.5 % | 31.3 | 31.1 | -0.6 % |
| `_119_/_205_/X` | a21o_4 | rise | 227.4 | 232.8 | +2.4 % | 192.8 | 194.4 | +0.8 % |
| `place141/X` | buf_6 | rise | 135.0 | 131.6 | -2.5 % | 39.7 | 37.3 | -5.9 % |
| `_136_/Y` | mux2i_1 | rise | 215.5 | 218.1 | +1.2 % | 176.8 | 202.4 | +14.4 % |
| `_138_/Y` | o21ai_1 | fall | 104.6 | 115.1 | +10.0 % | 79.8 | 77.8 | -2.4 % |


## SPICE as referee

Arrival at the endpoint after the launch pin's 50 % crossing (a launching flip-flop's clock pin: the flop is simulated, its clock-to-Q included): ngspice on the transistor-level path (the cells of extracted_c.spice, the path's SPEF R and C; side inputs at the vector of the timing group OpenSTA takes with piecegrid's library: slowest for setup, fastest for hold), and OpenSTA under each library on the same pins and edges. Error = (OpenSTA - ngspice) / ngspice.

| path | from -> to | cells | ngspice (ns) | OpenSTA piecegrid (ns) | OpenSTA shipped (ns) | closer | edge mismatches |
|---|---|---|---|---|---|---|---|
| setup | `dpath.a_reg.out[0]$_DFFE_PP_` -> `dpath.a_reg.out[15]$_DFFE_PP_` | 10 | 2.4889 | 2.5081 (+0.8 %) | 2.3910 (-3.9 %) | piecegrid | none |
| hold | `reset` -> `ctrl.state.out[0]$_DFF_P_` | 2 | 0.6334 | 0.6576 (+3.8 %) | 0.7187 (+13.5 %) | piecegrid | none |

- setup: starts at dpath.a_reg.out[0]$_DFFE_PP_/CLK (edfxtp_1 simulated): its clock ramps with OpenSTA's slew 0.062157 ns there after a first pulse that stores 0; D moves to 1 1 ns before; DE held high
- setup: 18 side inputs tied, 10 other pins on the path's nets simulated as their cells (inputs low, outputs open), input slew 0.062157 ns
- hold: OpenSTA's slew at reset is 0 ns (an ideal edge): the deck ramps in 1 ps
- hold: 4 side inputs tied, 2 other pins on the path's nets simulated as their cells (inputs low, outputs open), input slew 0 ns

setup path, stage by stage (ps; a stage: the wire into a cell and the cell, to its output pin):

| pin | cell | edge | ngspice | piecegrid | shipped | arrival ngspice | arrival piecegrid | arrival shipped |
|---|---|---|---|---|---|---|---|---|
| `dpath.a_reg.out[0]$_DFFE_PP_/Q` | edfxtp_1 | rise | 433.8 | 435.3 | 402.5 | 433.8 | 435.3 | 402.5 |
| `_119_/_164_/Y` | clkinv_1 | fall | 221.6 | 234.1 | 237.5 | 655.4 | 669.3 | 640.0 |
| `_119_/_160_/X` | maj3_2 | fall | 472.4 | 467.8 | 452.6 | 1127.8 | 1137.2 | 1092.6 |
| `_119_/_211_/Y` | o211ai_1 | rise | 362.7 | 381.9 | 341.7 | 1490.4 | 1519.0 | 1434.3 |
| `_119_/_228_/Y` | a221oi_2 | fall | 133.3 | 132.8 | 116.1 | 1623.7 | 1651.9 | 1550.4 |
| `_119_/rebuffer234/X` | buf_4 | fall | 188.2 | 183.9 | 167.7 | 1811.9 | 1835.8 | 1718.1 |
| `_119_/_130_/Y` | o311ai_4 | rise | 217.6 | 213.7 | 238.3 | 2029.5 | 2049.5 | 1956.4 |
| `_119_/_131_/Y` | xnor2_2 | fall | 81.6 | 88.1 | 92.1 | 2111.1 | 2137.6 | 2048.5 |
| `rebuffer298/X` | buf_4 | fall | 143.4 | 139.2 | 130.0 | 2254.6 | 2276.9 | 2178.6 |
| `_202_/Y` | mux2i_1 | rise | 149.4 | 148.1 | 137.7 | 2403.9 | 2424.9 | 2316.3 |
| `_204_/Y` | o21ai_1 | fall | 84.8 | 83.0 | 74.6 | 2488.8 | 2508.0 | 2390.9 |
| `dpath.a_reg.out[15]$_DFFE_PP_/D` | edfxtp_1 | fall | 0.1 | 0.1 | 0.1 | 2488.9 | 2508.1 | 2391.0 |

hold path, stage by stage (ps; a stage: the wire into a cell and the cell, to its output pin):

| pin | cell | edge | ngspice | piecegrid | shipped | arrival ngspice | arrival piecegrid | arrival shipped |
|---|---|---|---|---|---|---|---|---|
| `input36/X` | clkdlybuf4s50_1 | fall | 450.5 | 472.9 | 441.8 | 450.5 | 472.9 | 441.8 |
| `_188_/X` | a221o_1 | fall | 182.7 | 184.5 | 276.8 | 633.3 | 657.4 | 718.6 |
| `ctrl.state.out[0]$_DFF_P_/D` | dfxtp_4 | fall | 0.1 | 0.1 | 0.1 | 633.4 | 657.6 | 718.7 |

OpenSTA runs, comparison and referee: 155 s wall.
