<!-- piecegrid run: command `PIECEGRID_TEST_CACHE=/tmp/pgcache pytest tests/test_reference.py`; commit 0be6a68 (with uncommitted changes); date 2026-12-18T00:59Z -->
# Entry types against the independent reference (issue 19)

Libraries: sample `piecegrid_tt_5x5_log_log.lib`; flop `piecegrid_tt_extracted_3x3_log_log.lib`; latch `piecegrid_tt_extracted_3x3_log_log.lib` (the test session's fixtures: `sample` on the kit's plain netlists, `flop` and `latch` on their Magic-extracted netlists, which the reference simulates). Reference: tests/reference/ -- our own ngspice benches and our own reading of each Liberty convention (its docstrings say which, and where each is defined). Errors are |written - measured| / max(|measured|, floor): on 5x5 tables at points OFF the index (the written table read bilinearly by our own code), on 3-point tables at index points. ngspice: 17 processes, 488 s of process time, 255 s wall.

| entry type | cells | points | median | worst | tolerance | verdict |
| --- | --- | --- | --- | --- | --- | --- |
| function | fa_1, nand2_1 | 3 | exact | exact | exact | agrees |
| timing_sense | dfxtp_1, dlxtp_1, fa_1, nand2_1 | 11 | exact | exact | exact | agrees |
| cell_rise/cell_fall | fa_1, nand2_1 | 66 | 0.85 % | 4.96 % | 10 % (floor 0.005) | agrees |
| rise/fall_transition | fa_1, nand2_1 | 66 | 0.63 % | 5.65 % | 10 % (floor 0.005) | agrees |
| internal_power output | nand2_1 | 12 | 0.15 % | 0.41 % | 3 % (floor 0.005) | agrees |
| internal_power input | dfxtp_1, dlxtp_1, nand2_1 | 34 | 0.33 % | 1.52 % | 3 % (floor 0.003) | agrees |
| leakage_power | dfxtp_1, dlxtp_1, fa_1, nand2_1 | 26 | 0.00 % | 0.02 % | 2 % (floor 1e-05) | agrees |
| cell_leakage_power | dfxtp_1, dlxtp_1, fa_1, nand2_1 | 4 | 0.00 % | 0.00 % | 2 % (floor 1e-05) | agrees |
| max_capacitance | dfxtp_1, dlxtp_1, nand2_1 | 3 | 0.00 % | 0.02 % | 2 % (floor 0.001) | agrees |
| max_transition | fa_1, nand2_1 | 13 | 0.44 % | 1.74 % | 4 % (floor 0.005) | agrees |
| cell_rise/cell_fall (when) | fa_1 | 108 | 1.02 % | 3.14 % | 10 % (floor 0.005) | agrees |
| rise/fall_transition (when) | fa_1 | 108 | 0.60 % | 4.27 % | 10 % (floor 0.005) | agrees |
| rise/fall_capacitance | dfxtp_1, dlxtp_1, fa_1, nand2_1 | 18 | 0.51 % | 1.75 % | 3 % (floor 0.0005) | agrees |
| capacitance | dfxtp_1, dlxtp_1, fa_1, nand2_1 | 9 | 0.45 % | 1.06 % | 3 % (floor 0.0005) | agrees |
| flop CLK->Q cell_rise/cell_fall | dfxtp_1 | 6 | 0.03 % | 0.59 % | 4 % (floor 0.005) | agrees |
| flop CLK->Q rise/fall_transition | dfxtp_1 | 6 | 0.13 % | 0.72 % | 4 % (floor 0.005) | agrees |
| ff group | dfxtp_1 | 2 | exact | exact | exact | agrees |
| internal_power Q<-CLK (flop) | dfxtp_1 | 6 | 0.70 % | 1.14 % | 3 % (floor 0.01) | agrees |
| latch GATE->Q cell_rise/cell_fall | dlxtp_1 | 6 | 0.02 % | 0.09 % | 4 % (floor 0.005) | agrees |
| latch GATE->Q rise/fall_transition | dlxtp_1 | 6 | 0.07 % | 0.34 % | 4 % (floor 0.005) | agrees |
| latch D->Q cell_rise/cell_fall | dlxtp_1 | 6 | 0.00 % | 0.04 % | 4 % (floor 0.005) | agrees |
| latch D->Q rise/fall_transition | dlxtp_1 | 6 | 0.08 % | 0.79 % | 4 % (floor 0.005) | agrees |
| latch group | dlxtp_1 | 2 | exact | exact | exact | agrees |
| internal_power Q<-GATE (latch) | dlxtp_1 | 6 | 0.20 % | 0.35 % | 3 % (floor 0.01) | agrees |
| internal_power Q<-D (latch) | dlxtp_1 | 6 | 0.08 % | 1.07 % | 3 % (floor 0.01) | agrees |
| setup_rising | dfxtp_1 | 4 | 0.20 % | 0.57 % | 12 % (floor 0.08) | agrees |
| hold_rising | dfxtp_1 | 4 | 0.51 % | 0.88 % | 12 % (floor 0.08) | agrees |
| min_pulse_width | dfxtp_1, dlxtp_1 | 6 | 0.01 % | 0.20 % | 3 % (floor 0.05) | agrees |
| setup_falling | dlxtp_1 | 4 | 1.17 % | 2.06 % | 12 % (floor 0.08) | agrees |
| hold_falling | dlxtp_1 | 4 | 1.05 % | 3.14 % | 12 % (floor 0.08) | agrees |

## Tolerances and their reasons

* cell_rise/cell_fall: 10 % (floor 0.005): the grid's own loss: bilinear interpolation of OUR OWN ngspice values at the four surrounding index points misses our own value half-way by up to 5.0 % (nand2_1 cell_fall, A rising with B = 1, at 0.0655 ns, 0.0041 pF; fa_1: 2.4 %), measured on the sample's 5x5 index at the checked points (every arc and side vector of nand2_1 and fa_1); ngspice noise <= 0.09 % (tmax 5 ps against 0.5 ps, reltol 1e-4 against 1e-5); set at the 8.0 % a21oi_1 lost on the same index before, not moved
* cell_rise/cell_fall (when): 10 % (floor 0.005): the grid's own loss: bilinear interpolation of OUR OWN ngspice values at the four surrounding index points misses our own value half-way by up to 5.0 % (nand2_1 cell_fall, A rising with B = 1, at 0.0655 ns, 0.0041 pF; fa_1: 2.4 %), measured on the sample's 5x5 index at the checked points (every arc and side vector of nand2_1 and fa_1); ngspice noise <= 0.09 % (tmax 5 ps against 0.5 ps, reltol 1e-4 against 1e-5); set at the 8.0 % a21oi_1 lost on the same index before, not moved
* rise/fall_transition: 10 % (floor 0.005): the grid's own loss: bilinear interpolation of OUR OWN ngspice values at the four surrounding index points misses our own value half-way by up to 5.8 % (nand2_1 rise_transition, A falling with B = 1, at 0.0655 ns, 0.0041 pF; fa_1: 3.9 %), measured on the sample's 5x5 index at the checked points (every arc and side vector of nand2_1 and fa_1); ngspice noise <= 0.32 % (tmax 5 ps against 0.5 ps, reltol 1e-4 against 1e-5); set at the 8.0 % a21oi_1 lost on the same index before, not moved
* rise/fall_transition (when): 10 % (floor 0.005): the grid's own loss: bilinear interpolation of OUR OWN ngspice values at the four surrounding index points misses our own value half-way by up to 5.8 % (nand2_1 rise_transition, A falling with B = 1, at 0.0655 ns, 0.0041 pF; fa_1: 3.9 %), measured on the sample's 5x5 index at the checked points (every arc and side vector of nand2_1 and fa_1); ngspice noise <= 0.32 % (tmax 5 ps against 0.5 ps, reltol 1e-4 against 1e-5); set at the 8.0 % a21oi_1 lost on the same index before, not moved
* flop CLK->Q cell_rise/cell_fall: 4 % (floor 0.005): at index points of the 3x3 table: no grid loss; noise (tmax 10 ps against 2 ps) <= 0.3 %; set, before the tables were 3x3, at the 5-point grid's own loss (<= 1.6 % delay, <= 1.0 % transition) plus noise, and not moved
* flop CLK->Q rise/fall_transition: 4 % (floor 0.005): at index points of the 3x3 table: no grid loss; noise (tmax 10 ps against 2 ps) <= 0.3 %; set, before the tables were 3x3, at the 5-point grid's own loss (<= 1.6 % delay, <= 1.0 % transition) plus noise, and not moved
* latch GATE->Q cell_rise/cell_fall: 4 % (floor 0.005): at index points of the 3x3 table: no grid loss; noise (tmax 10 ps against 2 ps) <= 0.3 %; set, before the tables were 3x3, at the 5-point grid's own loss (<= 1.6 % delay, <= 1.0 % transition) plus noise, and not moved
* latch GATE->Q rise/fall_transition: 4 % (floor 0.005): at index points of the 3x3 table: no grid loss; noise (tmax 10 ps against 2 ps) <= 0.3 %; set, before the tables were 3x3, at the 5-point grid's own loss (<= 1.6 % delay, <= 1.0 % transition) plus noise, and not moved
* latch D->Q cell_rise/cell_fall: 4 % (floor 0.005): at index points of the 3x3 table: no grid loss; noise (tmax 10 ps against 2 ps) <= 0.3 %; set, before the tables were 3x3, at the 5-point grid's own loss (<= 1.6 % delay, <= 1.0 % transition) plus noise, and not moved
* latch D->Q rise/fall_transition: 4 % (floor 0.005): at index points of the 3x3 table: no grid loss; noise (tmax 10 ps against 2 ps) <= 0.3 %; set, before the tables were 3x3, at the 5-point grid's own loss (<= 1.6 % delay, <= 1.0 % transition) plus noise, and not moved
* internal_power output: 3 % (floor 0.005): energy is near-linear in load, so the grid loses little (<= 0.6 % off seen); noise <= 0.05 %; floor 0.005 pJ where the table crosses zero (about 1 % of C V^2 / 2 at the largest load)
* internal_power Q<-CLK (flop): 3 % (floor 0.01): at index points of the 3x3 table: no grid loss; noise <= 0.1 %; floor 0.01 pJ, the size of the clock (gate, D) pin's own energy that is subtracted, where the table crosses zero
* internal_power Q<-GATE (latch): 3 % (floor 0.01): at index points of the 3x3 table: no grid loss; noise <= 0.1 %; floor 0.01 pJ, the size of the clock (gate, D) pin's own energy that is subtracted, where the table crosses zero
* internal_power Q<-D (latch): 3 % (floor 0.01): at index points of the 3x3 table: no grid loss; noise <= 0.1 %; floor 0.01 pJ, the size of the clock (gate, D) pin's own energy that is subtracted, where the table crosses zero
* internal_power input: 3 % (floor 0.003): the pin's 7-point table read at other slews: <= 1.6 % seen (a D pin's fall_power at 0.01 ns), noise <= 0.15 %; floor 0.003 pJ, the size of a pin's own energy
* rise/fall_capacitance: 3 % (floor 0.0005): the equivalent capacitance (pincap.py: the delay-matching linear capacitor, the largest over side vectors) through CI's two drives, each behind a wire capacitor so the pin sees 55-125 ps, the slews of a routed net (piecegrid takes its value at a 0.1 ns ramp): the two drives' values stay within 1.9 % of their mean (seen on the bare drives, 2026-12-17); ngspice noise (tmax 4 ps against 0.5 ps) <= 0.13 %; the linear loads' curve read between 0.5 fF steps: <= 0.35 % (seen at 1 fF steps). 3 %, this entry's tolerance before, not moved. The slew matters: the bare drives (pin slews 15-60 ps) gave dfxtp_1 D rise 1.49 fF where the wired ones give 1.59 fF (+6.5 %). Not in it: the transition-matching capacitor, which differs from the delay-matching one by -12.1 to +22.7 % (no single capacitor matches both; pincap.py says why the delay)
* capacitance: 3 % (floor 0.0005): as rise/fall_capacitance (their mean)
* leakage_power: 2 % (floor 1e-05): gmin 1e-17 S against 1e-19 S moves a state by <= 0.6 % (converged); floor 1e-5 nW
* cell_leakage_power: 2 % (floor 1e-05): as leakage_power (their mean)
* max_capacitance: 2 % (floor 0.001): a line through our transitions at 0.9 and 1.1 x the written value: the transition is near-linear in load there (<= 0.1 % off seen)
* max_transition: 4 % (floor 0.005): the value: exact (the kit's default_max_transition); the tables at the limit (max_transition, 0.9 x max_capacitance), next to the index corner: <= 1.8 % seen
* setup_rising: 12 % (floor 0.08): at index points of the kit's 3-point constraint index (0.01, 0.5, 1.5 ns): no grid loss; searches to +-0.45 ps (ours, 11 halvings) and 1 ps (the product's); set, before, at 7.3 ps seen on a 5-point index with interpolation, and not moved: 12 % of max(|value|, 0.08 ns), at least 9.6 ps
* hold_rising: 12 % (floor 0.08): at index points of the kit's 3-point constraint index (0.01, 0.5, 1.5 ns): no grid loss; searches to +-0.45 ps (ours, 11 halvings) and 1 ps (the product's); set, before, at 7.3 ps seen on a 5-point index with interpolation, and not moved: 12 % of max(|value|, 0.08 ns), at least 9.6 ps
* setup_falling: 12 % (floor 0.08): at index points of the kit's 3-point constraint index (0.01, 0.5, 1.5 ns): no grid loss; searches to +-0.45 ps (ours, 11 halvings) and 1 ps (the product's); set, before, at 7.3 ps seen on a 5-point index with interpolation, and not moved: 12 % of max(|value|, 0.08 ns), at least 9.6 ps
* hold_falling: 12 % (floor 0.08): at index points of the kit's 3-point constraint index (0.01, 0.5, 1.5 ns): no grid loss; searches to +-0.45 ps (ours, 11 halvings) and 1 ps (the product's); set, before, at 7.3 ps seen on a 5-point index with interpolation, and not moved: 12 % of max(|value|, 0.08 ns), at least 9.6 ps
* min_pulse_width: 3 % (floor 0.05): at index points (0.01 and 0.5 ns; at 0.5 ns the clock's full ramp, 0.8333 ns, is the floor both searches start from): searches +-0.45 ps (ours) and 1 ps (the product's)

## Pin capacitance through a driver (this run; the figures behind the capacitance checks)

The equivalent capacitance (tests/reference/pincap.py): the linear capacitor that gives a kit driver the same delay (input 50 % -> net 50 %) as the real pin, in fF; per drive (driver cell, the ideal ramp at its input and a wire capacitor on the net, so the pin sees 55-125 ps), per side vector or state (the value is the largest); and the capacitor that gives the same 20-80 % transition instead, which is NOT the same: no single capacitor matches both.

* nand2_1 A rise: equivalent (delay-matching, worst side) 1.8949 fF; per drive buf_1 at 0.05 ns 1.8938, buf_2 at 0.5 ns 1.8960; per side vector / state B=1 1.8949; the transition-matching capacitor 1.7981 fF (-5.1 %); pin slews 123-124 ps
* nand2_1 A fall: equivalent (delay-matching, worst side) 1.6203 fF; per drive buf_1 at 0.05 ns 1.6146, buf_2 at 0.5 ns 1.6260; per side vector / state B=1 1.6203; the transition-matching capacitor 1.8327 fF (+13.1 %); pin slews 53-67 ps
* nand2_1 B rise: equivalent (delay-matching, worst side) 1.9518 fF; per drive buf_1 at 0.05 ns 1.9509, buf_2 at 0.5 ns 1.9526; per side vector / state A=1 1.9518; the transition-matching capacitor 1.9973 fF (+2.3 %); pin slews 125-125 ps
* nand2_1 B fall: equivalent (delay-matching, worst side) 1.6363 fF; per drive buf_1 at 0.05 ns 1.6329, buf_2 at 0.5 ns 1.6396; per side vector / state A=1 1.6363; the transition-matching capacitor 1.8147 fF (+10.9 %); pin slews 53-67 ps
* fa_1 A rise: equivalent (delay-matching, worst side) 3.8514 fF; per drive buf_1 at 0.05 ns 3.8350, buf_2 at 0.5 ns 3.8234; per side vector / state B=0, CIN=0 3.7981, B=0, CIN=1 3.8219, B=1, CIN=0 3.8514, B=1, CIN=1 3.8455; the transition-matching capacitor 4.0367 fF (+5.4 %); pin slews 136-153 ps
* fa_1 A fall: equivalent (delay-matching, worst side) 3.6547 fF; per drive buf_1 at 0.05 ns 3.6345, buf_2 at 0.5 ns 3.6470; per side vector / state B=0, CIN=0 3.6532, B=0, CIN=1 3.6547, B=1, CIN=0 3.6345, B=1, CIN=1 3.6206; the transition-matching capacitor 3.9106 fF (+7.4 %); pin slews 64-71 ps
* fa_1 B rise: equivalent (delay-matching, worst side) 3.6681 fF; per drive buf_1 at 0.05 ns 3.4739, buf_2 at 0.5 ns 3.4680; per side vector / state A=0, CIN=0 3.5834, A=0, CIN=1 3.6681, A=1, CIN=0 3.3756, A=1, CIN=1 3.2566; the transition-matching capacitor 3.7414 fF (+7.8 %); pin slews 133-151 ps
* fa_1 B fall: equivalent (delay-matching, worst side) 3.5487 fF; per drive buf_1 at 0.05 ns 3.3236, buf_2 at 0.5 ns 3.3395; per side vector / state A=0, CIN=0 3.0535, A=0, CIN=1 3.2091, A=1, CIN=0 3.5487, A=1, CIN=1 3.5148; the transition-matching capacitor 3.5560 fF (+6.7 %); pin slews 62-70 ps
* fa_1 CIN rise: equivalent (delay-matching, worst side) 2.6495 fF; per drive buf_1 at 0.05 ns 2.5029, buf_2 at 0.5 ns 2.5044; per side vector / state A=0, B=0 2.6495, A=0, B=1 2.4817, A=1, B=0 2.4623, A=1, B=1 2.4211; the transition-matching capacitor 2.7567 fF (+10.1 %); pin slews 129-136 ps
* fa_1 CIN fall: equivalent (delay-matching, worst side) 2.6070 fF; per drive buf_1 at 0.05 ns 2.4037, buf_2 at 0.5 ns 2.4226; per side vector / state A=0, B=0 2.3323, A=0, B=1 2.3509, A=1, B=0 2.3623, A=1, B=1 2.6070; the transition-matching capacitor 2.5800 fF (+6.9 %); pin slews 57-69 ps
* dfxtp_1 CLK rise: equivalent (delay-matching, worst side) 1.7084 fF; per drive buf_1 at 0.05 ns 1.7062, buf_2 at 0.5 ns 1.7106; per side vector / state D=Q=0 1.7084; the transition-matching capacitor 1.9669 fF (+15.1 %); pin slews 125-125 ps
* dfxtp_1 CLK fall: equivalent (delay-matching, worst side) 1.5391 fF; per drive buf_1 at 0.05 ns 1.5374, buf_2 at 0.5 ns 1.5408; per side vector / state D=Q=0 1.5391; the transition-matching capacitor 1.6786 fF (+9.1 %); pin slews 52-67 ps
* dfxtp_1 D rise: equivalent (delay-matching, worst side) 1.5869 fF; per drive buf_1 at 0.05 ns 1.5812, buf_2 at 0.5 ns 1.5867; per side vector / state CLK=0, Q=0 1.5869, CLK=1, Q=0 1.5810; the transition-matching capacitor 2.0233 fF (+27.7 %); pin slews 125-127 ps
* dfxtp_1 D fall: equivalent (delay-matching, worst side) 1.5245 fF; per drive buf_1 at 0.05 ns 1.5186, buf_2 at 0.5 ns 1.5232; per side vector / state CLK=0, Q=0 1.5245, CLK=1, Q=0 1.5173; the transition-matching capacitor 1.5942 fF (+4.8 %); pin slews 52-67 ps
* dlxtp_1 GATE rise: equivalent (delay-matching, worst side) 1.6781 fF; per drive buf_1 at 0.05 ns 1.6752, buf_2 at 0.5 ns 1.6810; per side vector / state D=Q=0 1.6781; the transition-matching capacitor 2.0268 fF (+20.8 %); pin slews 125-126 ps
* dlxtp_1 GATE fall: equivalent (delay-matching, worst side) 1.5075 fF; per drive buf_1 at 0.05 ns 1.5045, buf_2 at 0.5 ns 1.5106; per side vector / state D=Q=0 1.5075; the transition-matching capacitor 1.6587 fF (+10.0 %); pin slews 52-67 ps
* dlxtp_1 D rise: equivalent (delay-matching, worst side) 1.7055 fF; per drive buf_1 at 0.05 ns 1.7030, buf_2 at 0.5 ns 1.7079; per side vector / state GATE=0, Q=0 1.7055, GATE=1, Q=0 1.7055; the transition-matching capacitor 2.3268 fF (+36.4 %); pin slews 127-130 ps
* dlxtp_1 D fall: equivalent (delay-matching, worst side) 1.5319 fF; per drive buf_1 at 0.05 ns 1.5280, buf_2 at 0.5 ns 1.5358; per side vector / state GATE=0, Q=0 1.5319, GATE=1, Q=0 1.5319; the transition-matching capacitor 1.7033 fF (+11.2 %); pin slews 53-67 ps

## Pin capacitance: which charge window gives it (a study, run by hand; not run in CI)

`python -m tests.reference.pincap_study` (run on 2026-12-17 at 540ba3e with uncommitted changes, on the libraries of the sample, flop and latch fixtures, 2 ngspice processes): four drives (buf_1, buf_2; input ramps 0.05 and 0.5 ns), the delay- and transition-matching capacitors, and the charge an ideal ramp of the slew the driver gave draws over each window, against the delay-matching one.

* nand2_1 A rise: delay-matching C 1.860 fF (four drives within 0.5 % of it), transition-matching 1.634 fF (-12.1 %); windows against the delay-matching C, per drive: 20-80 % -7.6 to -7.2 %, 0-50 % -0.4 to +0.1 %, whole ramp -10.8 to -10.4 %, whole edge +10.3 to +11.2 % (pin slews 19-34 ps)
* nand2_1 A fall: delay-matching C 1.613 fF (four drives within 1.5 % of it), transition-matching 1.975 fF (+22.4 %); windows against the delay-matching C, per drive: 20-80 % +7.7 to +10.5 %, 0-50 % -2.4 to -0.5 %, whole ramp +4.1 to +6.4 %, whole edge +25.7 to +29.4 % (pin slews 17-31 ps)
* nand2_1 B rise: delay-matching C 1.862 fF (four drives within 0.9 % of it), transition-matching 2.004 fF (+7.6 %); windows against the delay-matching C, per drive: 20-80 % +4.6 to +5.6 %, 0-50 % -1.0 to +0.0 %, whole ramp -0.4 to +0.6 %, whole edge +7.8 to +9.5 % (pin slews 20-38 ps)
* nand2_1 B fall: delay-matching C 1.635 fF (four drives within 1.1 % of it), transition-matching 1.925 fF (+17.7 %); windows against the delay-matching C, per drive: 20-80 % +6.2 to +8.2 %, 0-50 % -1.9 to -0.5 %, whole ramp +3.1 to +4.6 %, whole edge +21.0 to +23.6 % (pin slews 17-31 ps)
* fa_1 A rise: delay-matching C 3.704 fF (four drives within 1.5 % of it), transition-matching 4.105 fF (+10.8 %); windows against the delay-matching C, per drive: 20-80 % +7.2 to +9.1 %, 0-50 % -0.9 to -0.0 %, whole ramp +2.8 to +4.5 %, whole edge +4.4 to +6.9 % (pin slews 31-62 ps)
* fa_1 A fall: delay-matching C 3.621 fF (four drives within 0.7 % of it), transition-matching 3.958 fF (+9.3 %); windows against the delay-matching C, per drive: 20-80 % +4.0 to +4.7 %, 0-50 % -1.2 to -0.3 %, whole ramp +1.7 to +2.4 %, whole edge +6.4 to +7.8 % (pin slews 24-37 ps)
* fa_1 CIN rise: delay-matching C 2.424 fF (four drives within 1.3 % of it), transition-matching 2.686 fF (+10.8 %); windows against the delay-matching C, per drive: 20-80 % +6.0 to +7.4 %, 0-50 % -1.2 to +0.1 %, whole ramp +2.3 to +3.7 %, whole edge +5.9 to +8.1 % (pin slews 24-46 ps)
* fa_1 CIN fall: delay-matching C 2.383 fF (four drives within 1.3 % of it), transition-matching 2.679 fF (+12.4 %); windows against the delay-matching C, per drive: 20-80 % +4.4 to +6.4 %, 0-50 % -1.7 to -0.3 %, whole ramp +0.9 to +2.8 %, whole edge +8.1 to +10.8 % (pin slews 21-33 ps)
* dfxtp_1 CLK rise: delay-matching C 1.663 fF (four drives within 0.8 % of it), transition-matching 1.718 fF (+3.3 %); windows against the delay-matching C, per drive: 20-80 % +1.5 to +2.2 %, 0-50 % -0.4 to +0.3 %, whole ramp -0.6 to +1.1 %, whole edge +21.8 to +23.6 % (pin slews 19-35 ps)
* dfxtp_1 CLK fall: delay-matching C 1.533 fF (four drives within 1.2 % of it), transition-matching 1.742 fF (+13.6 %); windows against the delay-matching C, per drive: 20-80 % +4.5 to +6.0 %, 0-50 % -1.7 to -0.3 %, whole ramp +2.7 to +3.7 %, whole edge +31.5 to +34.5 % (pin slews 16-30 ps)
* dfxtp_1 D rise: delay-matching C 1.494 fF (four drives within 1.9 % of it), transition-matching 1.834 fF (+22.7 %); windows against the delay-matching C, per drive: 20-80 % +10.7 to +13.1 %, 0-50 % -1.1 to +0.9 %, whole ramp +10.1 to +14.4 %, whole edge +20.7 to +24.8 % (pin slews 19-37 ps)
* dfxtp_1 D fall: delay-matching C 1.504 fF (four drives within 1.1 % of it), transition-matching 1.594 fF (+6.0 %); windows against the delay-matching C, per drive: 20-80 % +2.1 to +3.0 %, 0-50 % -1.0 to -0.4 %, whole ramp +0.6 to +1.2 %, whole edge +20.5 to +23.0 % (pin slews 15-30 ps)
* dlxtp_1 GATE rise: delay-matching C 1.616 fF (four drives within 1.0 % of it), transition-matching 1.725 fF (+6.8 %); windows against the delay-matching C, per drive: 20-80 % +3.1 to +4.3 %, 0-50 % -0.6 to +0.4 %, whole ramp +1.2 to +3.6 %, whole edge +21.7 to +24.0 % (pin slews 19-35 ps)
* dlxtp_1 GATE fall: delay-matching C 1.498 fF (four drives within 1.3 % of it), transition-matching 1.712 fF (+14.3 %); windows against the delay-matching C, per drive: 20-80 % +4.9 to +6.3 %, 0-50 % -1.8 to -0.3 %, whole ramp +3.1 to +4.1 %, whole edge +30.8 to +34.2 % (pin slews 16-30 ps)
* dlxtp_1 D rise: delay-matching C 1.602 fF (four drives within 1.6 % of it), transition-matching 1.849 fF (+15.4 %); windows against the delay-matching C, per drive: 20-80 % +6.9 to +9.4 %, 0-50 % -0.8 to +0.9 %, whole ramp +5.7 to +10.0 %, whole edge +26.0 to +29.7 % (pin slews 19-37 ps)
* dlxtp_1 D fall: delay-matching C 1.512 fF (four drives within 1.5 % of it), transition-matching 1.736 fF (+14.8 %); windows against the delay-matching C, per drive: 20-80 % +5.3 to +6.5 %, 0-50 % -1.7 to -0.5 %, whole ramp +3.9 to +5.1 %, whole edge +33.3 to +37.3 % (pin slews 16-30 ps)
* ngspice: 13 processes, 578 s

## Planted errors (copies of the library, edited as text)

* planted timing sense swapped on function: flagged 3 of 3 checks
* planted timing sense swapped on timing_sense: flagged 8 of 11 checks; 3 not flagged (the edit leaves what they read meaning the same: fa_1 SUM<-A; fa_1 SUM<-B; fa_1 SUM<-CIN)
* planted factor 2 on cell_rise/cell_fall: flagged 66 of 66 checks
* planted rise/fall swapped on cell_rise/cell_fall: flagged 56 of 66 checks; 10 not flagged (within tolerance after the edit), e.g. fa_1 cell_rise COUT<-A at (0.2291 ns, 0.07006 pF): measured 0.6618, planted copy 0.6046 (8.6 %); fa_1 cell_fall COUT<-A at (0.2291 ns, 0.07006 pF): measured 0.6097, planted copy 0.6561 (7.6 %); fa_1 cell_rise SUM<-A (positive_unate) at (0.2291 ns, 0.07006 pF): measured 0.6657, planted copy 0.6766 (1.6 %)
* planted min for max on cell_rise/cell_fall: flagged 20 of 66 checks; 46 not flagged (within tolerance after the edit), e.g. nand2_1 cell_rise Y<-A at (0.01871 ns, 0.01693 pF): measured 0.148, planted copy 0.1477 (0.2 %); nand2_1 cell_rise Y<-A at (0.06547 ns, 0.004138 pF): measured 0.07276, planted copy 0.07197 (1.1 %); nand2_1 cell_rise Y<-A at (0.2291 ns, 0.06926 pF): measured 0.6308, planted copy 0.6306 (0.0 %)
* planted factor 2 on rise/fall_transition: flagged 66 of 66 checks
* planted rise/fall swapped on rise/fall_transition: flagged 54 of 66 checks; 12 not flagged (within tolerance after the edit), e.g. fa_1 rise_transition COUT<-A at (0.06547 ns, 0.004158 pF): measured 0.05514, planted copy 0.05616 (1.8 %); fa_1 fall_transition COUT<-A at (0.06547 ns, 0.004158 pF): measured 0.05753, planted copy 0.05548 (3.6 %); fa_1 rise_transition SUM<-A (positive_unate) at (0.06547 ns, 0.004158 pF): measured 0.05783, planted copy 0.06239 (7.9 %)
* planted min for max on rise/fall_transition: flagged 7 of 66 checks; 59 not flagged (within tolerance after the edit), e.g. nand2_1 rise_transition Y<-A at (0.01871 ns, 0.01693 pF): measured 0.1863, planted copy 0.1863 (0.0 %); nand2_1 rise_transition Y<-A at (0.06547 ns, 0.004138 pF): measured 0.05291, planted copy 0.0559 (5.6 %); nand2_1 rise_transition Y<-A at (0.2291 ns, 0.06926 pF): measured 0.7352, planted copy 0.7368 (0.2 %)
* planted factor 2 on cell_rise/cell_fall (when): flagged 108 of 108 checks
* planted rise/fall swapped on cell_rise/cell_fall (when): flagged 96 of 108 checks; 12 not flagged (within tolerance after the edit), e.g. fa_1 cell_rise COUT<-A when !B&CIN at (0.2291 ns, 0.07006 pF): measured 0.6618, planted copy 0.6046 (8.6 %); fa_1 cell_rise COUT<-A when B&!CIN at (0.2291 ns, 0.07006 pF): measured 0.6609, planted copy 0.6014 (9.0 %); fa_1 cell_fall COUT<-A when !B&CIN at (0.2291 ns, 0.07006 pF): measured 0.6097, planted copy 0.6561 (7.6 %)
* planted factor 2 on rise/fall_transition (when): flagged 108 of 108 checks
* planted rise/fall swapped on rise/fall_transition (when): flagged 93 of 108 checks; 15 not flagged (within tolerance after the edit), e.g. fa_1 rise_transition COUT<-A when !B&CIN at (0.06547 ns, 0.004158 pF): measured 0.05502, planted copy 0.05616 (2.1 %); fa_1 rise_transition COUT<-A when B&!CIN at (0.06547 ns, 0.004158 pF): measured 0.05514, planted copy 0.05552 (0.7 %); fa_1 fall_transition COUT<-A when !B&CIN at (0.06547 ns, 0.004158 pF): measured 0.05753, planted copy 0.05537 (3.7 %)
* planted factor 2 on internal_power output: flagged 12 of 12 checks
* planted rise/fall swapped on internal_power output: flagged 12 of 12 checks
* planted factor 2 on internal_power input: flagged 34 of 34 checks
* planted rise/fall swapped on internal_power input: flagged 34 of 34 checks
* planted factor 2 on rise/fall_capacitance: flagged 18 of 18 checks
* planted rise/fall swapped on rise/fall_capacitance: flagged 15 of 18 checks; 3 not flagged (within tolerance after the edit), e.g. fa_1 B fall_capacitance: measured 0.003549, planted copy 0.003618 (1.9 %); fa_1 CIN rise_capacitance: measured 0.002649, planted copy 0.002617 (1.2 %); fa_1 CIN fall_capacitance: measured 0.002607, planted copy 0.002627 (0.8 %)
* planted factor 2 on capacitance: flagged 9 of 9 checks
* planted factor 2 on leakage_power: flagged 26 of 26 checks
* planted factor 2 on cell_leakage_power: flagged 4 of 4 checks
* planted factor 2 on max_capacitance: flagged 3 of 3 checks
* planted min for max on max_capacitance: flagged 3 of 3 checks
* planted factor 2 on max_transition: flagged 5 of 13 checks; 8 not flagged (within tolerance after the edit), e.g. nand2_1 Y<-A cell_fall at the limit (1.5 ns, 0.1261 pF): measured 1.223, planted copy 1.202 (1.7 %); nand2_1 Y<-A fall_transition at the limit (1.5 ns, 0.1261 pF): measured 1.017, planted copy 1.022 (0.5 %); nand2_1 Y<-A cell_rise at the limit (1.5 ns, 0.1261 pF): measured 1.644, planted copy 1.637 (0.4 %)
* planted min for max on max_transition: flagged 5 of 13 checks; 8 not flagged (within tolerance after the edit), e.g. nand2_1 Y<-A cell_fall at the limit (1.5 ns, 0.1261 pF): measured 1.223, planted copy 1.202 (1.7 %); nand2_1 Y<-A fall_transition at the limit (1.5 ns, 0.1261 pF): measured 1.017, planted copy 1.022 (0.5 %); nand2_1 Y<-A cell_rise at the limit (1.5 ns, 0.1261 pF): measured 1.644, planted copy 1.637 (0.4 %)
* planted factor 2 on flop CLK->Q cell_rise/cell_fall: flagged 6 of 6 checks
* planted rise/fall swapped on flop CLK->Q cell_rise/cell_fall: flagged 2 of 6 checks; 4 not flagged (within tolerance after the edit), e.g. dfxtp_1 cell_fall CLK->Q at (0.01 ns, 0.008412 pF): measured 0.3239, planted copy 0.334 (3.1 %); dfxtp_1 cell_fall CLK->Q at (1.5 ns, 0.0005 pF): measured 0.4992, planted copy 0.4939 (1.1 %); dfxtp_1 cell_rise CLK->Q at (0.01 ns, 0.008412 pF): measured 0.3343, planted copy 0.3237 (3.1 %)
* planted factor 2 on flop CLK->Q rise/fall_transition: flagged 6 of 6 checks
* planted rise/fall swapped on flop CLK->Q rise/fall_transition: flagged 6 of 6 checks
* planted factor 2 on internal_power Q<-CLK (flop): flagged 6 of 6 checks
* planted rise/fall swapped on internal_power Q<-CLK (flop): flagged 6 of 6 checks
* planted rise/fall swapped on ff group: flagged 1 of 2 checks; 1 not flagged (the edit leaves what they read meaning the same: dfxtp_1 next_state: Q takes D (value at D=0,1))
* planted timing sense swapped on ff group: flagged 1 of 2 checks; 1 not flagged (the edit leaves what they read meaning the same: dfxtp_1 clocked_on: loads while/when CLK goes 1, holds at 0 (value at CLK=0,1))
* planted factor 2 on setup_rising: flagged 2 of 4 checks; 2 not flagged (within tolerance after the edit), e.g. dfxtp_1 fall_constraint at (CLK 0.5 ns, D 0.01 ns): measured 0.007275, planted copy 0.0147 (9.3 %); dfxtp_1 rise_constraint at (CLK 0.5 ns, D 0.01 ns): measured -0.0006348, planted copy -0.001416 (1.0 %)
* planted rise/fall swapped on setup_rising: flagged 2 of 4 checks; 2 not flagged (within tolerance after the edit), e.g. dfxtp_1 fall_constraint at (CLK 0.5 ns, D 0.01 ns): measured 0.007275, planted copy -0.000708 (10.0 %); dfxtp_1 rise_constraint at (CLK 0.5 ns, D 0.01 ns): measured -0.0006348, planted copy 0.007349 (10.0 %)
* planted min for max on setup_rising: flagged 1 of 4 checks; 3 not flagged (within tolerance after the edit), e.g. dfxtp_1 rise_constraint at (CLK 0.01 ns, D 0.5 ns): measured 0.1795, planted copy 0.1806 (0.6 %); dfxtp_1 fall_constraint at (CLK 0.5 ns, D 0.01 ns): measured 0.007275, planted copy -0.000708 (10.0 %); dfxtp_1 rise_constraint at (CLK 0.5 ns, D 0.01 ns): measured -0.0006348, planted copy -0.000708 (0.1 %)
* planted factor 2 on hold_rising: flagged 4 of 4 checks
* planted rise/fall swapped on hold_rising: flagged 4 of 4 checks
* planted min for max on hold_rising: flagged 2 of 4 checks; 2 not flagged (within tolerance after the edit), e.g. dfxtp_1 fall_constraint at (CLK 0.01 ns, D 0.5 ns): measured -0.2419, planted copy -0.2416 (0.1 %); dfxtp_1 rise_constraint at (CLK 0.5 ns, D 0.01 ns): measured 0.02437, planted copy 0.02507 (0.9 %)
* planted factor 2 on min_pulse_width: flagged 6 of 6 checks
* planted rise/fall swapped on min_pulse_width: flagged 4 of 6 checks; 2 not flagged (within tolerance after the edit), e.g. dfxtp_1 high pulse (rise_constraint) at 0.5 ns: measured 0.8333, planted copy 0.8333 (0.0 %); dfxtp_1 low pulse (fall_constraint) at 0.5 ns: measured 0.8333, planted copy 0.8333 (0.0 %)
* planted min for max on min_pulse_width: flagged 1 of 6 checks; 5 not flagged (within tolerance after the edit), e.g. dfxtp_1 high pulse (rise_constraint) at 0.01 ns: measured 0.1661, planted copy 0.1661 (0.0 %); dfxtp_1 high pulse (rise_constraint) at 0.5 ns: measured 0.8333, planted copy 0.8333 (0.0 %); dfxtp_1 low pulse (fall_constraint) at 0.5 ns: measured 0.8333, planted copy 0.8333 (0.0 %)
* planted factor 2 on latch GATE->Q cell_rise/cell_fall: flagged 6 of 6 checks
* planted rise/fall swapped on latch GATE->Q cell_rise/cell_fall: flagged 6 of 6 checks
* planted factor 2 on latch GATE->Q rise/fall_transition: flagged 6 of 6 checks
* planted rise/fall swapped on latch GATE->Q rise/fall_transition: flagged 6 of 6 checks
* planted factor 2 on latch D->Q cell_rise/cell_fall: flagged 6 of 6 checks
* planted rise/fall swapped on latch D->Q cell_rise/cell_fall: flagged 6 of 6 checks
* planted factor 2 on latch D->Q rise/fall_transition: flagged 6 of 6 checks
* planted rise/fall swapped on latch D->Q rise/fall_transition: flagged 6 of 6 checks
* planted factor 2 on internal_power Q<-GATE (latch): flagged 6 of 6 checks
* planted rise/fall swapped on internal_power Q<-GATE (latch): flagged 6 of 6 checks
* planted factor 2 on internal_power Q<-D (latch): flagged 6 of 6 checks
* planted rise/fall swapped on internal_power Q<-D (latch): flagged 6 of 6 checks
* planted rise/fall swapped on latch group: flagged 1 of 2 checks; 1 not flagged (the edit leaves what they read meaning the same: dlxtp_1 data_in: Q takes D (value at D=0,1))
* planted timing sense swapped on latch group: flagged 1 of 2 checks; 1 not flagged (the edit leaves what they read meaning the same: dlxtp_1 enable: loads while/when GATE goes 1, holds at 0 (value at GATE=0,1))
* planted factor 2 on setup_falling: flagged 4 of 4 checks
* planted rise/fall swapped on setup_falling: flagged 4 of 4 checks
* planted min for max on setup_falling: flagged 2 of 4 checks; 2 not flagged (within tolerance after the edit), e.g. dlxtp_1 fall_constraint at (GATE 0.01 ns, D 0.5 ns): measured 0.2085, planted copy 0.2063 (1.1 %); dlxtp_1 fall_constraint at (GATE 0.5 ns, D 0.01 ns): measured -0.1527, planted copy -0.1546 (1.2 %)
* planted factor 2 on hold_falling: flagged 4 of 4 checks
* planted rise/fall swapped on hold_falling: flagged 4 of 4 checks
* planted min for max on hold_falling: flagged 2 of 4 checks; 2 not flagged (within tolerance after the edit), e.g. dlxtp_1 rise_constraint at (GATE 0.01 ns, D 0.5 ns): measured -0.2692, planted copy -0.2714 (0.8 %); dlxtp_1 rise_constraint at (GATE 0.5 ns, D 0.01 ns): measured -0.07231, planted copy -0.07483 (3.1 %)

## Not covered

* dfrtp_1's clear arc (RESET_B->Q), recovery_rising and removal_rising: not measured by this reference (time); nothing here checks them.
* fa_1's output internal_power: not checked (one input edge switches both outputs; how the cell's energy is split between the two outputs' tables is open, and the reference has no reading of its own). fa_1 writes no input-pin internal_power (no side vector holds both outputs), so none is checked; input-pin power is checked on nand2_1, dfxtp_1 and dlxtp_1.
* fa_1's max_capacitance (COUT, SUM): not run (its 48 arcs at the limit cost more ngspice time than the CI budget has); max_capacitance is checked on nand2_1, dfxtp_1 and dlxtp_1.
* clkinv_8 and buf_1 (sample library) and the flop library's extracted nand2_1, clkinv_8, buf_1: not checked by this reference.
* a21oi_1: not in any fixture's library, so no longer run here (fa_1 carries the `when` groups).
* output max_transition (written 1.5 ns): not checked (the reference's limit is the kit's default_max_transition, used for max_capacitance).
* sdf_cond, area, pg_pin groups, driver waveforms: not measured quantities; not checked.
