# Power at tt: piecegrid's own runs against the kit's shipped tables

`python -m piecegrid.power.report --netlists plain,extracted -j 6`; cells: a21oi_1, o2bb2a_2, mux2i_1, fa_1, xnor2_4, nand3b_1, maj3_1, clkinv_8, buf_1, nand2_1.

## plain netlists, tt

### Internal power against the kit's shipped tables (every shipped 7x7 index point, |error| in % with the floor 1/2 x 0.0005 pF x VDD^2)

| cell | points | rise_power median / worst | fall_power median / worst | cycle median / worst | heaviest load, worst edge |
|---|---|---|---|---|---|
| a21oi_1 | 147 | 5.5 / 28.6 | 78.3 / 563.0 | 29.6 / 53.5 | 4.8 |
| o2bb2a_2 | 196 | 17.3 / 35.5 | 16.0 / 451.0 | 26.4 / 37.2 | 2.1 |
| mux2i_1 | 147 | 5.9 / 25.7 | 93.6 / 668.2 | 25.1 / 38.2 | 5.8 |
| fa_1 | 294 | 56.1 / 951.7 | 109.7 / 967.3 | 62.6 / 549.6 | 26.5 |
| xnor2_4 | 98 | 32.3 / 177.2 | 78.9 / 195.7 | 44.4 / 52.7 | 26.4 |
| nand3b_1 | 147 | 1.7 / 10.8 | 64.0 / 301.4 | 32.5 / 40.3 | 2.1 |
| maj3_1 | 147 | 24.4 / 57.4 | 17.6 / 446.4 | 35.5 / 41.0 | 2.3 |
| clkinv_8 | 49 | 9.4 / 23.7 | 0.6 / 11.1 | 34.4 / 96.3 | 0.8 |
| buf_1 | 49 | 10.1 / 43.8 | 36.1 / 556.0 | 35.1 / 38.7 | 2.4 |
| nand2_1 | 98 | 1.6 / 17.3 | 18.4 / 361.2 | 31.0 / 59.2 | 1.8 |
| pooled | | 9.2 / 951.7 | 38.5 / 967.3 | 33.9 / 549.6 | 26.5 |

### Input pin internal power (pins with a side vector under which no output switches)

| cell | pin | quiet side vectors | rise_power ours / shipped (pJ) | fall_power ours / shipped (pJ) |
|---|---|---|---|---|
| a21oi_1 | A1 | !A2&!B1, !A2&B1, A2&B1 | -0.00258 / -0.00367 | 0.00277 / 0.00463 |
| a21oi_1 | A2 | !A1&!B1, !A1&B1, A1&B1 | -0.00260 / -0.00404 | 0.00260 / 0.00404 |
| a21oi_1 | B1 | A1&A2 | -0.00000 / -0.00173 | 0.00000 / 0.00190 |
| o2bb2a_2 | A1_N | !A2_N&!B1&!B2, !A2_N&!B1&B2, !A2_N&B1&!B2, !A2_N&B1&B2, A2_N&!B1&!B2 | -0.00128 / -0.00302 | 0.00273 / 0.00302 |
| o2bb2a_2 | A2_N | !A1_N&!B1&!B2, !A1_N&!B1&B2, !A1_N&B1&!B2, !A1_N&B1&B2, A1_N&!B1&!B2 | -0.00125 / -0.00269 | 0.00268 / 0.00332 |
| o2bb2a_2 | B1 | !A1_N&!A2_N&B2, !A1_N&A2_N&B2, A1_N&!A2_N&B2, A1_N&A2_N&!B2, A1_N&A2_N&B2 | -0.00161 / -0.00272 | 0.00162 / 0.00281 |
| o2bb2a_2 | B2 | !A1_N&!A2_N&B1, !A1_N&A2_N&B1, A1_N&!A2_N&B1, A1_N&A2_N&!B1, A1_N&A2_N&B1 | -0.00067 / -0.00166 | 0.00067 / 0.00222 |
| mux2i_1 | A0 | !A1&S, A1&S | -0.00112 / -0.00252 | 0.00142 / 0.00463 |
| mux2i_1 | A1 | !A0&!S, A0&!S | -0.00118 / -0.00310 | 0.00148 / 0.00492 |
| mux2i_1 | S | !A0&!A1, A0&A1 | -0.00159 / -0.00082 | 0.01078 / 0.01566 |
| nand3b_1 | A_N | !B&!C, !B&C, B&!C | 0.00249 / 0.00447 | 0.00394 / 0.00694 |
| nand3b_1 | B | !A_N&!C, A_N&!C, A_N&C | -0.00274 / -0.00424 | 0.00288 / 0.00457 |
| nand3b_1 | C | !A_N&!B, A_N&!B, A_N&B | -0.00274 / -0.00399 | 0.00274 / 0.00400 |
| maj3_1 | A | !B&!C, B&C | -0.00221 / -0.00398 | 0.00224 / 0.00400 |
| maj3_1 | B | !A&!C, A&C | -0.00116 / -0.00342 | 0.00153 / 0.00450 |
| maj3_1 | C | !A&!B, A&B | -0.00168 / -0.00498 | 0.00188 / 0.00551 |
| nand2_1 | A | !B | -0.00269 / -0.00388 | 0.00327 / 0.00483 |
| nand2_1 | B | !A | -0.00274 / -0.00413 | 0.00274 / 0.00413 |

### Leakage per state (VDD x (I(VPWR) + I(VPB)), gmin 1e-18 S)

| cell | states | ours / shipped: median, min, max | cell_leakage_power ours / shipped (nW) | share from VPB |
|---|---|---|---|---|
| a21oi_1 | 8 | 0.88, 0.10, 9.51 | 0.00154 / 0.00165 | 90 % |
| o2bb2a_2 | 16 | 2.21, 1.20, 4.55 | 0.00650 / 0.00310 | 94 % |
| mux2i_1 | 8 | 0.87, 0.32, 2.35 | 0.00374 / 0.00589 | 92 % |
| fa_1 | 8 | 1.00, 0.47, 8.11 | 0.00888 / 0.00730 | 95 % |
| xnor2_4 | 4 | 1.45, 0.57, 2.37 | 0.01488 / 0.00912 | 92 % |
| nand3b_1 | 8 | 2.62, 0.39, 5.05 | 0.00321 / 0.00140 | 95 % |
| maj3_1 | 8 | 3.37, 0.83, 26.06 | 0.00622 / 0.00209 | 97 % |
| clkinv_8 | 2 | 1.80, 0.13, 3.46 | 0.01664 / 0.00689 | 98 % |
| buf_1 | 2 | 2.36, 2.36, 2.36 | 0.00278 / 0.00118 | 95 % |
| nand2_1 | 4 | 0.87, 0.69, 1.95 | 0.00148 / 0.00212 | 91 % |
| pooled | 68 | 1.24, 0.10, 26.06 | | |

### 5x5_log_log library against fresh off-grid runs (6 points per related_pin/output pair, every side vector)

piecegrid_tt_5x5_log_log.lib: read by OpenSTA with no error or warning.

| cell | groups over 10 % | worst |
|---|---|---|
| a21oi_1 | 1 of 6 | sky130_fd_sc_hd__a21oi_1 A2->Y fall_power: library -0.0002998 pJ vs ngspice -0.00038824 pJ at (0.677172 ns, 0.000588646 pF): 10.9 % > 10 % |
| o2bb2a_2 | 0 of 8 | sky130_fd_sc_hd__o2bb2a_2 B2->X rise_power: library 0.011215 pJ vs ngspice 0.011131 pJ at (0.677172 ns, 0.000616705 pF): 0.8 % <= 10 % |
| mux2i_1 | 0 of 6 | sky130_fd_sc_hd__mux2i_1 S->Y fall_power: library -3.9567e-05 pJ vs ngspice -8.4081e-05 pJ at (0.677172 ns, 0.000588402 pF): 5.5 % <= 10 % |
| fa_1 | 0 of 12 | sky130_fd_sc_hd__fa_1 B->COUT fall_power: library -0.0024694 pJ vs ngspice -0.0024913 pJ at (0.0587754 ns, 0.00803171 pF): 0.9 % <= 10 % |
| xnor2_4 | 1 of 4 | sky130_fd_sc_hd__xnor2_4 B->Y fall_power: library 0.0015636 pJ vs ngspice 0.0013336 pJ at (0.0587754 ns, 0.0111686 pF): 17.2 % > 10 % |
| nand3b_1 | 0 of 6 | sky130_fd_sc_hd__nand3b_1 C->Y fall_power: library 0.0018649 pJ vs ngspice 0.0017553 pJ at (0.677172 ns, 0.000602309 pF): 6.2 % <= 10 % |
| maj3_1 | 0 of 6 | sky130_fd_sc_hd__maj3_1 B->X fall_power: library -0.0021221 pJ vs ngspice -0.0021966 pJ at (0.0587754 ns, 0.0080319 pF): 3.4 % <= 10 % |
| clkinv_8 | 0 of 2 | sky130_fd_sc_hd__clkinv_8 A->Y fall_power: library -0.020861 pJ vs ngspice -0.021339 pJ at (0.677172 ns, 0.000654218 pF): 2.2 % <= 10 % |
| buf_1 | 0 of 2 | sky130_fd_sc_hd__buf_1 A->X rise_power: library 0.0034746 pJ vs ngspice 0.0034063 pJ at (0.677172 ns, 0.000598175 pF): 2.0 % <= 10 % |
| nand2_1 | 1 of 4 | sky130_fd_sc_hd__nand2_1 B->Y fall_power: library -0.00010931 pJ vs ngspice -0.0002225 pJ at (0.677172 ns, 0.000602437 pF): 14.0 % > 10 % |

ngspice points simulated for this set: 5539, 151 s wall

## extracted netlists, tt

### Internal power against the kit's shipped tables (every shipped 7x7 index point, |error| in % with the floor 1/2 x 0.0005 pF x VDD^2)

| cell | points | rise_power median / worst | fall_power median / worst | cycle median / worst | heaviest load, worst edge |
|---|---|---|---|---|---|
| a21oi_1 | 147 | 10.9 / 88.9 | 65.1 / 510.8 | 12.5 / 27.0 | 5.9 |
| o2bb2a_2 | 196 | 1.0 / 13.8 | 7.6 / 116.2 | 5.9 / 28.5 | 1.3 |
| mux2i_1 | 147 | 30.2 / 77.1 | 89.1 / 644.8 | 4.2 / 27.8 | 6.1 |
| fa_1 | 294 | 96.8 / 1435.4 | 90.9 / 967.0 | 40.9 / 969.5 | 22.3 |
| xnor2_4 | 98 | 71.9 / 316.1 | 61.9 / 153.4 | 17.9 / 25.7 | 21.5 |
| nand3b_1 | 147 | 22.8 / 111.4 | 32.6 / 154.9 | 15.6 / 93.3 | 3.6 |
| maj3_1 | 147 | 10.0 / 28.6 | 32.7 / 508.7 | 3.5 / 16.8 | 1.0 |
| clkinv_8 | 49 | 2.4 / 7.5 | 1.5 / 20.8 | 10.8 / 200.9 | 1.6 |
| buf_1 | 49 | 3.8 / 13.2 | 5.7 / 70.1 | 8.8 / 37.6 | 2.1 |
| nand2_1 | 98 | 11.6 / 69.7 | 12.7 / 321.9 | 14.3 / 142.3 | 2.8 |
| pooled | | 12.7 / 1435.4 | 38.5 / 967.0 | 11.7 / 969.5 | 22.3 |

### Input pin internal power (pins with a side vector under which no output switches)

| cell | pin | quiet side vectors | rise_power ours / shipped (pJ) | fall_power ours / shipped (pJ) |
|---|---|---|---|---|
| a21oi_1 | A1 | !A2&!B1, !A2&B1, A2&B1 | -0.00267 / -0.00367 | 0.00301 / 0.00463 |
| a21oi_1 | A2 | !A1&!B1, !A1&B1, A1&B1 | -0.00274 / -0.00404 | 0.00274 / 0.00404 |
| a21oi_1 | B1 | A1&A2 | -0.00007 / -0.00173 | 0.00007 / 0.00190 |
| o2bb2a_2 | A1_N | !A2_N&!B1&!B2, !A2_N&!B1&B2, !A2_N&B1&!B2, !A2_N&B1&B2, A2_N&!B1&!B2 | -0.00133 / -0.00302 | 0.00374 / 0.00302 |
| o2bb2a_2 | A2_N | !A1_N&!B1&!B2, !A1_N&!B1&B2, !A1_N&B1&!B2, !A1_N&B1&B2, A1_N&!B1&!B2 | -0.00128 / -0.00269 | 0.00389 / 0.00332 |
| o2bb2a_2 | B1 | !A1_N&!A2_N&B2, !A1_N&A2_N&B2, A1_N&!A2_N&B2, A1_N&A2_N&!B2, A1_N&A2_N&B2 | -0.00174 / -0.00272 | 0.00174 / 0.00281 |
| o2bb2a_2 | B2 | !A1_N&!A2_N&B1, !A1_N&A2_N&B1, A1_N&!A2_N&B1, A1_N&A2_N&!B1, A1_N&A2_N&B1 | -0.00129 / -0.00166 | 0.00129 / 0.00222 |
| mux2i_1 | A0 | !A1&S, A1&S | -0.00043 / -0.00252 | 0.00147 / 0.00463 |
| mux2i_1 | A1 | !A0&!S, A0&!S | -0.00113 / -0.00310 | 0.00212 / 0.00492 |
| mux2i_1 | S | !A0&!A1, A0&A1 | -0.00135 / -0.00082 | 0.01550 / 0.01566 |
| nand3b_1 | A_N | !B&!C, !B&C, B&!C | 0.00306 / 0.00447 | 0.00707 / 0.00694 |
| nand3b_1 | B | !A_N&!C, A_N&!C, A_N&C | -0.00303 / -0.00424 | 0.00326 / 0.00457 |
| nand3b_1 | C | !A_N&!B, A_N&!B, A_N&B | -0.00294 / -0.00399 | 0.00294 / 0.00400 |
| maj3_1 | A | !B&!C, B&C | -0.00284 / -0.00398 | 0.00284 / 0.00400 |
| maj3_1 | B | !A&!C, A&C | -0.00127 / -0.00342 | 0.00187 / 0.00450 |
| maj3_1 | C | !A&!B, A&B | -0.00224 / -0.00498 | 0.00254 / 0.00551 |
| nand2_1 | A | !B | -0.00271 / -0.00388 | 0.00371 / 0.00483 |
| nand2_1 | B | !A | -0.00306 / -0.00413 | 0.00306 / 0.00413 |

### Leakage per state (VDD x (I(VPWR) + I(VPB)), gmin 1e-18 S)

| cell | states | ours / shipped: median, min, max | cell_leakage_power ours / shipped (nW) | share from VPB |
|---|---|---|---|---|
| a21oi_1 | 8 | 0.80, 0.08, 9.43 | 0.00150 / 0.00165 | 91 % |
| o2bb2a_2 | 16 | 2.19, 1.17, 4.46 | 0.00639 / 0.00310 | 95 % |
| mux2i_1 | 8 | 0.81, 0.31, 2.33 | 0.00366 / 0.00589 | 93 % |
| fa_1 | 8 | 0.98, 0.45, 8.01 | 0.00870 / 0.00730 | 96 % |
| xnor2_4 | 4 | 1.43, 0.43, 2.35 | 0.01455 / 0.00912 | 94 % |
| nand3b_1 | 8 | 2.60, 0.18, 4.98 | 0.00314 / 0.00140 | 97 % |
| maj3_1 | 8 | 3.27, 0.79, 25.90 | 0.00611 / 0.00209 | 98 % |
| clkinv_8 | 2 | 1.77, 0.10, 3.44 | 0.01646 / 0.00689 | 98 % |
| buf_1 | 2 | 2.33, 2.33, 2.33 | 0.00275 / 0.00118 | 95 % |
| nand2_1 | 4 | 0.70, 0.58, 0.73 | 0.00145 / 0.00212 | 93 % |
| pooled | 68 | 1.17, 0.08, 25.90 | | |

ngspice points simulated for this set: 3881, 124 s wall

