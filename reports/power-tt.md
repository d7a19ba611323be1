# Power at tt: piecegrid's own runs against the kit's shipped tables

`python -m piecegrid.power.report --netlists plain,extracted -j 2`; cells: a21oi_1, o2bb2a_2, mux2i_1, fa_1, xnor2_4, nand3b_1, maj3_1, clkinv_8, buf_1, nand2_1.

## plain netlists, tt

### Internal power against the kit's shipped tables (every shipped 7x7 index point, |error| in % with the floor 1/2 x 0.0005 pF x VDD^2)

| cell | points | rise_power median / worst | fall_power median / worst | cycle median / worst | heaviest load, worst edge |
|---|---|---|---|---|---|
| a21oi_1 | 147 | 3.8 / 26.1 | 78.3 / 562.4 | 33.7 / 53.5 | 4.8 |
| o2bb2a_2 | 196 | 17.3 / 35.5 | 16.0 / 450.7 | 26.5 / 37.2 | 2.1 |
| mux2i_1 | 147 | 5.4 / 24.2 | 97.6 / 667.9 | 27.4 / 40.0 | 5.8 |
| fa_1 | 294 | 55.1 / 951.4 | 109.5 / 971.8 | 62.6 / 537.1 | 26.6 |
| xnor2_4 | 98 | 31.9 / 169.1 | 77.2 / 192.2 | 45.8 / 51.3 | 26.6 |
| nand3b_1 | 147 | 1.7 / 11.6 | 63.9 / 298.6 | 32.4 / 40.2 | 2.1 |
| maj3_1 | 147 | 24.3 / 57.4 | 20.3 / 477.8 | 36.5 / 41.5 | 2.4 |
| clkinv_8 | 49 | 9.4 / 23.7 | 0.6 / 11.1 | 34.2 / 94.8 | 0.8 |
| buf_1 | 49 | 10.1 / 43.8 | 36.1 / 556.1 | 35.1 / 38.7 | 2.4 |
| nand2_1 | 98 | 1.6 / 17.2 | 18.4 / 360.8 | 30.9 / 58.4 | 1.8 |
| pooled | | 8.8 / 951.4 | 39.9 / 971.8 | 34.5 / 537.1 | 26.6 |

### Input pin internal power (pins with a side vector under which no output switches)

| cell | pin | quiet side vectors | rise_power ours / shipped (pJ) | fall_power ours / shipped (pJ) |
|---|---|---|---|---|
| a21oi_1 | A1 | !A2&!B1, !A2&B1, A2&B1 | -0.00259 / -0.00367 | 0.00277 / 0.00463 |
| a21oi_1 | A2 | !A1&!B1, !A1&B1, A1&B1 | -0.00260 / -0.00404 | 0.00259 / 0.00404 |
| a21oi_1 | B1 | A1&A2 | -0.00000 / -0.00173 | 0.00000 / 0.00190 |
| o2bb2a_2 | A1_N | !A2_N&!B1&!B2, !A2_N&!B1&B2, !A2_N&B1&!B2, !A2_N&B1&B2, A2_N&!B1&!B2 | -0.00128 / -0.00302 | 0.00272 / 0.00302 |
| o2bb2a_2 | A2_N | !A1_N&!B1&!B2, !A1_N&!B1&B2, !A1_N&B1&!B2, !A1_N&B1&B2, A1_N&!B1&!B2 | -0.00125 / -0.00269 | 0.00268 / 0.00332 |
| o2bb2a_2 | B1 | !A1_N&!A2_N&B2, !A1_N&A2_N&B2, A1_N&!A2_N&B2, A1_N&A2_N&!B2, A1_N&A2_N&B2 | -0.00161 / -0.00272 | 0.00162 / 0.00281 |
| o2bb2a_2 | B2 | !A1_N&!A2_N&B1, !A1_N&A2_N&B1, A1_N&!A2_N&B1, A1_N&A2_N&!B1, A1_N&A2_N&B1 | -0.00067 / -0.00166 | 0.00067 / 0.00222 |
| mux2i_1 | A0 | !A1&S, A1&S | -0.00112 / -0.00252 | 0.00142 / 0.00463 |
| mux2i_1 | A1 | !A0&!S, A0&!S | -0.00118 / -0.00310 | 0.00148 / 0.00492 |
| mux2i_1 | S | !A0&!A1, A0&A1 | -0.00159 / -0.00082 | 0.01077 / 0.01566 |
| nand3b_1 | A_N | !B&!C, !B&C, B&!C | 0.00249 / 0.00447 | 0.00394 / 0.00694 |
| nand3b_1 | B | !A_N&!C, A_N&!C, A_N&C | -0.00274 / -0.00424 | 0.00287 / 0.00457 |
| nand3b_1 | C | !A_N&!B, A_N&!B, A_N&B | -0.00274 / -0.00399 | 0.00273 / 0.00400 |
| maj3_1 | A | !B&!C, B&C | -0.00221 / -0.00398 | 0.00223 / 0.00400 |
| maj3_1 | B | !A&!C, A&C | -0.00116 / -0.00342 | 0.00153 / 0.00450 |
| maj3_1 | C | !A&!B, A&B | -0.00169 / -0.00498 | 0.00188 / 0.00551 |
| nand2_1 | A | !B | -0.00269 / -0.00388 | 0.00326 / 0.00483 |
| nand2_1 | B | !A | -0.00275 / -0.00413 | 0.00274 / 0.00413 |

### Leakage per state (VDD x (I(VPWR) + I(VPB)), gmin 1e-18 S)

| cell | states | ours / shipped: median, min, max | cell_leakage_power ours / shipped (nW) | share from VPB |
|---|---|---|---|---|
| a21oi_1 | 8 | 0.88, 0.10, 9.51 | 0.00154 / 0.00165 | 90 % |
| o2bb2a_2 | 16 | 2.21, 1.20, 4.55 | 0.00650 / 0.00310 | 94 % |
| mux2i_1 | 8 | 0.87, 0.32, 2.35 | 0.00374 / 0.00589 | 92 % |
| fa_1 | 8 | 1.00, 0.47, 8.11 | 0.00888 / 0.00730 | 95 % |
| xnor2_4 | 4 | 1.46, 0.57, 2.37 | 0.01488 / 0.00912 | 92 % |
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
| a21oi_1 | 1 of 6 | sky130_fd_sc_hd__a21oi_1 A2->Y fall_power: library -0.00029636 pJ vs ngspice -0.00038519 pJ at (0.677172 ns, 0.000588646 pF): 11.0 % > 10 % |
| o2bb2a_2 | 0 of 8 | sky130_fd_sc_hd__o2bb2a_2 B2->X rise_power: library 0.011216 pJ vs ngspice 0.011133 pJ at (0.677172 ns, 0.000616706 pF): 0.7 % <= 10 % |
| mux2i_1 | 0 of 6 | sky130_fd_sc_hd__mux2i_1 A1->Y fall_power: library -0.0013639 pJ vs ngspice -0.0014401 pJ at (0.677172 ns, 0.000588434 pF): 5.3 % <= 10 % |
| fa_1 | 0 of 12 | sky130_fd_sc_hd__fa_1 B->COUT fall_power: library -0.0025166 pJ vs ngspice -0.0025411 pJ at (0.0587754 ns, 0.00803168 pF): 1.0 % <= 10 % |
| xnor2_4 | 1 of 4 | sky130_fd_sc_hd__xnor2_4 B->Y fall_power: library 0.0022315 pJ vs ngspice 0.0020159 pJ at (0.0587754 ns, 0.0111687 pF): 10.7 % > 10 % |
| nand3b_1 | 0 of 6 | sky130_fd_sc_hd__nand3b_1 C->Y fall_power: library 0.0018678 pJ vs ngspice 0.0017574 pJ at (0.677172 ns, 0.000602309 pF): 6.3 % <= 10 % |
| maj3_1 | 0 of 6 | sky130_fd_sc_hd__maj3_1 B->X fall_power: library -0.0023993 pJ vs ngspice -0.002474 pJ at (0.0587754 ns, 0.0080319 pF): 3.0 % <= 10 % |
| clkinv_8 | 0 of 2 | sky130_fd_sc_hd__clkinv_8 A->Y fall_power: library -0.020865 pJ vs ngspice -0.021343 pJ at (0.677172 ns, 0.000654219 pF): 2.2 % <= 10 % |
| buf_1 | 0 of 2 | sky130_fd_sc_hd__buf_1 A->X rise_power: library 0.0034746 pJ vs ngspice 0.0034063 pJ at (0.677172 ns, 0.000598175 pF): 2.0 % <= 10 % |
| nand2_1 | 1 of 4 | sky130_fd_sc_hd__nand2_1 B->Y fall_power: library -0.00010582 pJ vs ngspice -0.00022055 pJ at (0.677172 ns, 0.000602438 pF): 14.2 % > 10 % |

ngspice points simulated for this set: 0, 3 s wall

## extracted netlists, tt

### Internal power against the kit's shipped tables (every shipped 7x7 index point, |error| in % with the floor 1/2 x 0.0005 pF x VDD^2)

| cell | points | rise_power median / worst | fall_power median / worst | cycle median / worst | heaviest load, worst edge |
|---|---|---|---|---|---|
| a21oi_1 | 147 | 9.4 / 78.7 | 65.1 / 510.3 | 5.1 / 26.9 | 5.3 |
| o2bb2a_2 | 196 | 1.0 / 13.8 | 7.2 / 106.3 | 5.7 / 29.6 | 1.3 |
| mux2i_1 | 147 | 28.7 / 69.2 | 92.8 / 644.6 | 4.9 / 25.2 | 5.8 |
| fa_1 | 294 | 95.4 / 1435.1 | 92.4 / 943.7 | 41.0 / 954.6 | 22.4 |
| xnor2_4 | 98 | 72.0 / 302.9 | 61.0 / 155.6 | 19.4 / 23.3 | 21.8 |
| nand3b_1 | 147 | 22.9 / 112.1 | 32.6 / 154.6 | 16.0 / 94.7 | 3.7 |
| maj3_1 | 147 | 10.0 / 28.5 | 28.8 / 444.5 | 3.6 / 15.8 | 0.9 |
| clkinv_8 | 49 | 2.3 / 7.5 | 1.5 / 20.9 | 10.8 / 199.4 | 1.6 |
| buf_1 | 49 | 3.8 / 13.2 | 5.7 / 69.5 | 8.8 / 38.1 | 2.1 |
| nand2_1 | 98 | 11.6 / 69.8 | 12.7 / 321.4 | 14.4 / 141.5 | 2.8 |
| pooled | | 12.7 / 1435.1 | 36.6 / 943.7 | 10.0 / 954.6 | 22.4 |

### Input pin internal power (pins with a side vector under which no output switches)

| cell | pin | quiet side vectors | rise_power ours / shipped (pJ) | fall_power ours / shipped (pJ) |
|---|---|---|---|---|
| a21oi_1 | A1 | !A2&!B1, !A2&B1, A2&B1 | -0.00267 / -0.00367 | 0.00301 / 0.00463 |
| a21oi_1 | A2 | !A1&!B1, !A1&B1, A1&B1 | -0.00274 / -0.00404 | 0.00273 / 0.00404 |
| a21oi_1 | B1 | A1&A2 | -0.00007 / -0.00173 | 0.00007 / 0.00190 |
| o2bb2a_2 | A1_N | !A2_N&!B1&!B2, !A2_N&!B1&B2, !A2_N&B1&!B2, !A2_N&B1&B2, A2_N&!B1&!B2 | -0.00133 / -0.00302 | 0.00374 / 0.00302 |
| o2bb2a_2 | A2_N | !A1_N&!B1&!B2, !A1_N&!B1&B2, !A1_N&B1&!B2, !A1_N&B1&B2, A1_N&!B1&!B2 | -0.00128 / -0.00269 | 0.00389 / 0.00332 |
| o2bb2a_2 | B1 | !A1_N&!A2_N&B2, !A1_N&A2_N&B2, A1_N&!A2_N&B2, A1_N&A2_N&!B2, A1_N&A2_N&B2 | -0.00174 / -0.00272 | 0.00174 / 0.00281 |
| o2bb2a_2 | B2 | !A1_N&!A2_N&B1, !A1_N&A2_N&B1, A1_N&!A2_N&B1, A1_N&A2_N&!B1, A1_N&A2_N&B1 | -0.00129 / -0.00166 | 0.00129 / 0.00222 |
| mux2i_1 | A0 | !A1&S, A1&S | -0.00043 / -0.00252 | 0.00147 / 0.00463 |
| mux2i_1 | A1 | !A0&!S, A0&!S | -0.00113 / -0.00310 | 0.00212 / 0.00492 |
| mux2i_1 | S | !A0&!A1, A0&A1 | -0.00136 / -0.00082 | 0.01549 / 0.01566 |
| nand3b_1 | A_N | !B&!C, !B&C, B&!C | 0.00305 / 0.00447 | 0.00706 / 0.00694 |
| nand3b_1 | B | !A_N&!C, A_N&!C, A_N&C | -0.00303 / -0.00424 | 0.00325 / 0.00457 |
| nand3b_1 | C | !A_N&!B, A_N&!B, A_N&B | -0.00294 / -0.00399 | 0.00293 / 0.00400 |
| maj3_1 | A | !B&!C, B&C | -0.00285 / -0.00398 | 0.00284 / 0.00400 |
| maj3_1 | B | !A&!C, A&C | -0.00127 / -0.00342 | 0.00187 / 0.00450 |
| maj3_1 | C | !A&!B, A&B | -0.00224 / -0.00498 | 0.00254 / 0.00551 |
| nand2_1 | A | !B | -0.00271 / -0.00388 | 0.00370 / 0.00483 |
| nand2_1 | B | !A | -0.00307 / -0.00413 | 0.00306 / 0.00413 |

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

ngspice points simulated for this set: 0, 2 s wall

(Regenerated from the cache after the short-swing correction of internal.py, hence 0 points above. The
first run simulated 5539 points for the plain set in 1840 s wall and 3884 for the extracted set in
786 s wall, `-j 2` on two cores shared with another job.)
