<!-- piecegrid run: command `python -m piecegrid verify /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --cells nand2_1,a21oi_1,clkinv_8 -j 2 --quiet --netlist build/extracted-verify/extracted_c.spice --report reports/verify-shipped-tt-extracted.md`; commit 57383d0; date 2026-12-17T23:50Z -->
piecegrid verify sky130_fd_sc_hd__tt_025C_1v80.lib: 36 tables, 34 over their limit; 816 points against fresh ngspice runs; 210 table points read on the edge of the range piecegrid characterises

| cell | arc | table | median | worst | where (slew ns, load pF) | library | ngspice | limit |  |
|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A->Y negative_unate | cell_rise | 15.38 % | 24.62 % | index (1.5, 0.0005) | 0.23209 ns | 0.30788 ns | 5 % | FAIL |
| nand2_1 | A->Y negative_unate | cell_fall | 5.72 % | 76.90 % | index (1.5, 0.0005) | 0.033214 ns | 0.018775 ns | 5 % | FAIL |
| nand2_1 | A->Y negative_unate | rise_transition | 16.25 % | 25.74 % | index (0.01, 0.0005) | 0.017774 ns | 0.023937 ns | 5 % | FAIL |
| nand2_1 | A->Y negative_unate | fall_transition | 6.66 % | 16.58 % | index (0.01, 0.0005) | 0.014375 ns | 0.017232 ns | 5 % | FAIL |
| nand2_1 | B->Y negative_unate | cell_rise | 15.00 % | 21.67 % | index (1.5, 0.0005) | 0.28723 ns | 0.36668 ns | 5 % | FAIL |
| nand2_1 | B->Y negative_unate | cell_fall | 4.31 % | 43.23 % | index (1.5, 0.0005) | 0.051637 ns | 0.036053 ns | 5 % | FAIL |
| nand2_1 | B->Y negative_unate | rise_transition | 17.10 % | 23.55 % | index (0.01, 0.0005) | 0.02419 ns | 0.031641 ns | 5 % | FAIL |
| nand2_1 | B->Y negative_unate | fall_transition | 6.23 % | 16.56 % | index (0.01, 0.0005) | 0.014384 ns | 0.017238 ns | 5 % | FAIL |
| nand2_1 | A->Y | rise_power | 10.75 % | 41.17 % | index (0.05313, 0.0005) | 0.0032277 pJ | 0.0054865 pJ | 10 % | FAIL |
| nand2_1 | A->Y | fall_power | 11.63 % | 354.27 % | index (1.5, 0.001317) | 0.0033845 pJ | 0.00051489 pJ | 10 % | FAIL |
| nand2_1 | B->Y | rise_power | 8.31 % | 26.79 % | index (0.05313, 0.0005) | 0.0064834 pJ | 0.0088559 pJ | 10 % | FAIL |
| nand2_1 | B->Y | fall_power | 11.09 % | 292.41 % | index (1.5, 0.001317) | 0.002527 pJ | 0.00015847 pJ | 10 % | FAIL |
| a21oi_1 | A1->Y negative_unate | cell_rise | 6.31 % | 8.77 % | index (0.01, 0.06851) | 1.0107 ns | 1.1079 ns | 5 % | FAIL |
| a21oi_1 | A1->Y negative_unate | cell_fall | 5.70 % | 14.29 % | off index (1.075, 0.0008252) | 0.095743 ns | 0.11171 ns | 5 % | FAIL |
| a21oi_1 | A1->Y negative_unate | rise_transition | 9.22 % | 11.56 % | index (0.02305, 0.0005) | 0.046097 ns | 0.052121 ns | 5 % | FAIL |
| a21oi_1 | A1->Y negative_unate | fall_transition | 4.83 % | 6.70 % | index (0.02305, 0.0005) | 0.024295 ns | 0.02604 ns | 5 % | FAIL |
| a21oi_1 | A2->Y negative_unate | cell_rise | 6.68 % | 14.28 % | index (1.5, 0.0005) | 0.39653 ns | 0.46259 ns | 5 % | FAIL |
| a21oi_1 | A2->Y negative_unate | cell_fall | 1.90 % | 9.86 % | index (1.5, 0.0005) | 0.11693 ns | 0.10644 ns | 5 % | FAIL |
| a21oi_1 | A2->Y negative_unate | rise_transition | 7.56 % | 8.95 % | index (0.05313, 0.0005) | 0.062082 ns | 0.068181 ns | 5 % | FAIL |
| a21oi_1 | A2->Y negative_unate | fall_transition | 4.78 % | 6.48 % | index (0.01, 0.0005) | 0.024527 ns | 0.026226 ns | 5 % | FAIL |
| a21oi_1 | B1->Y negative_unate | cell_rise | 7.94 % | 13.82 % | off index (1.075, 0.0008252) | 0.32305 ns | 0.37485 ns | 5 % | FAIL |
| a21oi_1 | B1->Y negative_unate | cell_fall | 1.95 % | 124.20 % | index (1.5, 0.0005) | 0.0032486 ns | -0.0091716 ns | 5 % | FAIL |
| a21oi_1 | B1->Y negative_unate | rise_transition | 7.58 % | 9.47 % | index (0.05313, 0.0005) | 0.061248 ns | 0.067655 ns | 5 % | FAIL |
| a21oi_1 | B1->Y negative_unate | fall_transition | 2.04 % | 5.48 % | off index (0.4665, 0.0532) | 0.29214 ns | 0.27695 ns | 5 % | FAIL |
| a21oi_1 | A1->Y | rise_power | 26.21 % | 46.43 % | index (0.6507, 0.0005) | 0.0063119 pJ | 0.011782 pJ | 10 % | FAIL |
| a21oi_1 | A1->Y | fall_power | 48.93 % | 578.08 % | index (1.5, 0.00115) | 0.0048052 pJ | 0.00012274 pJ | 10 % | FAIL |
| a21oi_1 | A2->Y | rise_power | 20.82 % | 34.35 % | index (0.6507, 0.0005) | 0.009758 pJ | 0.014864 pJ | 10 % | FAIL |
| a21oi_1 | A2->Y | fall_power | 51.73 % | 610.65 % | index (1.5, 0.00115) | 0.0046933 pJ | -0.00025295 pJ | 10 % | FAIL |
| a21oi_1 | B1->Y | rise_power | 2.58 % | 5.60 % | index (1.5, 0.00609) | 0.021354 pJ | 0.020222 pJ | 10 % | ok |
| a21oi_1 | B1->Y | fall_power | 19.74 % | 375.91 % | index (1.5, 0.0005) | 0.0022458 pJ | -0.00079904 pJ | 10 % | FAIL |
| clkinv_8 | A->Y negative_unate | cell_rise | 8.61 % | 19.93 % | index (0.01, 0.3688) | 0.29197 ns | 0.24345 ns | 5 % | FAIL |
| clkinv_8 | A->Y negative_unate | cell_fall | 8.45 % | 16.20 % | index (0.01, 0.007016) | 0.025303 ns | 0.021775 ns | 5 % | FAIL |
| clkinv_8 | A->Y negative_unate | rise_transition | 11.25 % | 24.91 % | off index (1.075, 0.8752) | 1.007 ns | 0.80619 ns | 5 % | FAIL |
| clkinv_8 | A->Y negative_unate | fall_transition | 8.94 % | 22.69 % | off index (1.075, 0.8752) | 0.98308 ns | 0.8013 ns | 5 % | FAIL |
| clkinv_8 | A->Y | rise_power | 2.08 % | 6.97 % | index (0.6507, 0.0005) | 0.065048 pJ | 0.06992 pJ | 10 % | ok |
| clkinv_8 | A->Y | fall_power | 1.13 % | 17.25 % | index (1.5, 0.001873) | -0.0087452 pJ | -0.010568 pJ | 10 % | FAIL |

Not checked: pin capacitance, max_capacitance, max_transition, leakage and an input pin's own internal_power; of a flip-flop or latch: pulse widths, clear/preset arcs and constraints, an enable's constraints, a latch's D->Q, power, and points off the index.
