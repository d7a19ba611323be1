<!-- piecegrid run: command `python -m piecegrid verify /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --cells nand2_1,a21oi_1,clkinv_8 -j 2 --quiet --report reports/verify-shipped-tt.md`; commit 57383d0; date 2026-12-17T23:49Z -->
piecegrid verify sky130_fd_sc_hd__tt_025C_1v80.lib: 36 tables, 35 over their limit; 816 points against fresh ngspice runs; 210 table points read on the edge of the range piecegrid characterises

| cell | arc | table | median | worst | where (slew ns, load pF) | library | ngspice | limit |  |
|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A->Y negative_unate | cell_rise | 10.51 % | 21.45 % | index (0.01, 0.0005) | 0.024006 ns | 0.019766 ns | 5 % | FAIL |
| nand2_1 | A->Y negative_unate | cell_fall | 4.75 % | 413.53 % | index (1.5, 0.001317) | 0.063289 ns | 0.012325 ns | 5 % | FAIL |
| nand2_1 | A->Y negative_unate | rise_transition | 10.57 % | 27.29 % | index (0.01, 0.0005) | 0.017774 ns | 0.013964 ns | 5 % | FAIL |
| nand2_1 | A->Y negative_unate | fall_transition | 4.49 % | 38.68 % | index (0.01, 0.0005) | 0.014375 ns | 0.010366 ns | 5 % | FAIL |
| nand2_1 | B->Y negative_unate | cell_rise | 9.89 % | 16.19 % | index (0.01, 0.1401) | 0.88651 ns | 1.0578 ns | 5 % | FAIL |
| nand2_1 | B->Y negative_unate | cell_fall | 4.81 % | 616.23 % | index (1.5, 0.0005) | 0.051637 ns | -0.0099861 ns | 5 % | FAIL |
| nand2_1 | B->Y negative_unate | rise_transition | 10.87 % | 17.58 % | index (0.02305, 0.0005) | 0.024196 ns | 0.02058 ns | 5 % | FAIL |
| nand2_1 | B->Y negative_unate | fall_transition | 4.56 % | 38.60 % | index (0.01, 0.0005) | 0.014384 ns | 0.010378 ns | 5 % | FAIL |
| nand2_1 | A->Y | rise_power | 1.13 % | 18.52 % | index (0.6507, 0.0005) | 0.0045563 pJ | 0.0038442 pJ | 10 % | FAIL |
| nand2_1 | A->Y | fall_power | 15.20 % | 380.41 % | index (1.5, 0.001317) | 0.0033845 pJ | 0.00030315 pJ | 10 % | FAIL |
| nand2_1 | B->Y | rise_power | 2.28 % | 20.85 % | index (1.5, 0.001317) | 0.011332 pJ | 0.0093768 pJ | 10 % | FAIL |
| nand2_1 | B->Y | fall_power | 16.47 % | 358.85 % | index (1.5, 0.001317) | 0.002527 pJ | -0.00037968 pJ | 10 % | FAIL |
| a21oi_1 | A1->Y negative_unate | cell_rise | 6.36 % | 39.79 % | index (0.01, 0.0005) | 0.069961 ns | 0.050048 ns | 5 % | FAIL |
| a21oi_1 | A1->Y negative_unate | cell_fall | 5.38 % | 86.64 % | index (1.5, 0.0005) | 0.080651 ns | 0.043213 ns | 5 % | FAIL |
| a21oi_1 | A1->Y negative_unate | rise_transition | 6.86 % | 39.89 % | index (0.01, 0.0005) | 0.046051 ns | 0.03292 ns | 5 % | FAIL |
| a21oi_1 | A1->Y negative_unate | fall_transition | 5.19 % | 44.62 % | index (0.02305, 0.0005) | 0.024295 ns | 0.0168 ns | 5 % | FAIL |
| a21oi_1 | A2->Y negative_unate | cell_rise | 4.85 % | 29.89 % | index (0.01, 0.0005) | 0.087599 ns | 0.067442 ns | 5 % | FAIL |
| a21oi_1 | A2->Y negative_unate | cell_fall | 10.30 % | 99.88 % | index (1.5, 0.0005) | 0.11693 ns | 0.058503 ns | 5 % | FAIL |
| a21oi_1 | A2->Y negative_unate | rise_transition | 5.82 % | 33.87 % | index (0.01, 0.0005) | 0.062061 ns | 0.046359 ns | 5 % | FAIL |
| a21oi_1 | A2->Y negative_unate | fall_transition | 5.57 % | 43.83 % | index (0.02305, 0.0005) | 0.024376 ns | 0.016948 ns | 5 % | FAIL |
| a21oi_1 | B1->Y negative_unate | cell_rise | 4.63 % | 22.30 % | index (0.01, 0.0005) | 0.064962 ns | 0.053116 ns | 5 % | FAIL |
| a21oi_1 | B1->Y negative_unate | cell_fall | 8.92 % | 338.65 % | off index (1.075, 0.0008252) | 0.030222 ns | -0.0036435 ns | 5 % | FAIL |
| a21oi_1 | B1->Y negative_unate | rise_transition | 5.93 % | 33.60 % | index (0.01, 0.0005) | 0.06188 ns | 0.046316 ns | 5 % | FAIL |
| a21oi_1 | B1->Y negative_unate | fall_transition | 7.12 % | 44.88 % | index (0.01, 0.0005) | 0.012774 ns | 0.0082864 ns | 5 % | FAIL |
| a21oi_1 | A1->Y | rise_power | 7.97 % | 21.56 % | index (1.5, 0.0005) | 0.0065593 pJ | 0.008362 pJ | 10 % | FAIL |
| a21oi_1 | A1->Y | fall_power | 51.65 % | 600.70 % | index (1.5, 0.00115) | 0.0048052 pJ | -6.0482e-05 pJ | 10 % | FAIL |
| a21oi_1 | A2->Y | rise_power | 2.14 % | 7.52 % | index (1.5, 0.0005) | 0.010013 pJ | 0.010827 pJ | 10 % | ok |
| a21oi_1 | A2->Y | fall_power | 54.64 % | 660.58 % | index (1.5, 0.0005) | 0.0058509 pJ | 0.00050019 pJ | 10 % | FAIL |
| a21oi_1 | B1->Y | rise_power | 12.79 % | 32.45 % | index (0.01, 0.0005) | 0.0098103 pJ | 0.0074069 pJ | 10 % | FAIL |
| a21oi_1 | B1->Y | fall_power | 22.62 % | 375.86 % | index (1.5, 0.0005) | 0.0022458 pJ | -0.00079868 pJ | 10 % | FAIL |
| clkinv_8 | A->Y negative_unate | cell_rise | 20.26 % | 60.37 % | index (0.01, 0.0005) | 0.017758 ns | 0.011073 ns | 5 % | FAIL |
| clkinv_8 | A->Y negative_unate | cell_fall | 20.49 % | 331.40 % | index (1.5, 0.001873) | 0.025937 ns | -0.011208 ns | 5 % | FAIL |
| clkinv_8 | A->Y negative_unate | rise_transition | 23.24 % | 58.14 % | index (0.01, 0.007016) | 0.016875 ns | 0.010671 ns | 5 % | FAIL |
| clkinv_8 | A->Y negative_unate | fall_transition | 21.67 % | 57.20 % | index (0.01, 0.007016) | 0.015541 ns | 0.0098206 ns | 5 % | FAIL |
| clkinv_8 | A->Y | rise_power | 10.33 % | 31.04 % | index (0.01, 0.0005) | 0.06305 pJ | 0.048113 pJ | 10 % | FAIL |
| clkinv_8 | A->Y | fall_power | 0.58 % | 10.01 % | index (0.01, 0.0005) | -0.022938 pJ | -0.025489 pJ | 10 % | FAIL |

Not checked: pin capacitance, max_capacitance, max_transition, leakage and an input pin's own internal_power; of a flip-flop or latch: pulse widths, clear/preset arcs and constraints, an enable's constraints, a latch's D->Q, power, and points off the index.

## Note (written after the run, from the table above and from `verify-shipped-tt-extracted.md`)

`verify-shipped-tt-extracted.md` is the same command with `--netlist build/extracted-verify/extracted_c.spice`:
Magic extractions (capacitance only, LVS clean) of the same three cells, made by
`python -m piecegrid extract --cells nand2_1,a21oi_1,clkinv_8 --method c --out build/extracted-verify`
(2026-12-17, before the verify run it feeds, at 57383d0; that verify run: 91 s wall on 2 cores, 816 points).

What it says about the kit's shipped tt tables of nand2_1, a21oi_1 and clkinv_8:

* None of their delay or transition tables is within 5 % of piecegrid's runs at every point, on the kit's
  plain netlists (35 of 36 tables over their limit; the one within is a21oi_1 A2->Y rise_power, worst
  7.52 %) or on the Magic-extracted ones (34 of 36; within: a21oi_1 B1->Y and clkinv_8 A->Y rise_power).
* The medians per table are much smaller than the worsts: delay and transition 4.5 to 23.2 % on plain
  netlists (clkinv_8 the furthest, 20.3 to 23.2 %; nand2_1 and a21oi_1 4.5 to 10.9 %), 1.9 to 17.1 % on
  extracted ones (nand2_1's rise tables 15.0 to 17.1 %, the shipped values below ngspice's; clkinv_8
  8.5 to 11.3 %; a21oi_1 1.9 to 9.2 %). Every median is within the mission's 25 % for plain netlists; on
  extracted netlists nand2_1's four rise tables and clkinv_8's rise_transition are over 10 %.
* The worsts sit at the tables' edges: the fastest input (0.01 ns) at the lightest load (0.0005 pF),
  where the shipped delay and transition are above the plain runs (clkinv_8 cell_rise 0.0178 against
  0.0111 ns), and the slowest input (1.5 ns) at light loads, where the delay of a falling output is close
  to zero or negative and the relative error, with its 0.01 ns floor, reaches 100 to 616 % (nand2_1 B->Y
  cell_fall 0.0516 ns shipped, -0.0100 ns plain, 0.0361 ns extracted). The fall_power tables fail the same
  way: their energies are small and cross zero in the runs.
* 210 table points lay past the range piecegrid characterises (loads above the max_capacitance its runs
  find on the plain netlists): they were simulated at that edge and the shipped table read there.

This compares the shipped tables with piecegrid's own decks and conventions (50 % delay, 20-80 %
transition from the kit's header; the default group against the largest side vector; internal power as
the README's "Power" section defines it); it says where the two disagree, not which is right.
