<!-- written by: .venv/bin/python -m piecegrid.sequential.evidence --cells dfxtp_1,dfrtp_1,dfstp_2,dlxtp_1 [--netlist build/extracted_seq/extracted_c.spice] -j 2
     (the extracted netlist from: piecegrid extract --cells dfxtp_1,dfrtp_1,dfstp_2,dlxtp_1 --method c --out build/extracted_seq); 2026-12-17.
     'ngspice points simulated in this run' counts only points the cache did not already hold. -->
# Magic-extracted (C only, the library method): flip-flops and latches against the kit's shipped tt tables at the shipped index points

delay/transition: |shipped - ours| / max(|ours|, 0.01 ns); setup, hold, min_pulse_width: |shipped - ours| in ps, ours found by bisection to 1 ps; pin and internal power: |shipped - ours| / max(|ours|, 1/2 x 0.0005 pF x VDD^2); leakage per state: |shipped - ours| / ours.

Constraint criterion: a capture passes when Q reaches the captured value with CLK->Q at most 10 % above its value with D far from the edge, and stays; the constraint is the smallest D-to-CLK offset (50 % crossings) that passes, by bisection to 1 ps (the passing end written); where the right outcome is the stored value kept (an enable falling before the edge or rising after it, with D != Q), Q must never cross 50 % and end at its rail; a latch's setup_falling: Q follows D with D->Q at most 10 % above its value with D far from the enable's closing edge, and holds it after; its hold_falling: Q keeps the old value (never crosses 50 %).

| cell | arc type | points | median | worst |
|---|---|---|---|---|
| dfxtp_1 | delay | 98 | 3.2 % | 10.7 % |
| dfxtp_1 | transition | 98 | 7.5 % | 13.4 % |
| dfxtp_1 | setup | 18 | 20.8 ps | 70.9 ps |
| dfxtp_1 | hold | 18 | 10.5 ps | 33.1 ps |
| dfxtp_1 | min_pulse_width | 6 | 0.0 ps | 16.8 ps |
| dfxtp_1 | clock pin power | 14 | 4.7 % | 7.8 % |
| dfxtp_1 | D pin power | 14 | 74.6 % | 110.5 % |
| dfxtp_1 | Q internal power | 98 | 5.4 % | 179.2 % |
| dfxtp_1 | leakage | 8 | 45.2 % | 55.5 % |
| dfrtp_1 | delay | 98 | 5.9 % | 16.9 % |
| dfrtp_1 | transition | 98 | 11.2 % | 19.4 % |
| dfrtp_1 | setup | 18 | 20.3 ps | 66.8 ps |
| dfrtp_1 | hold | 18 | 11.6 ps | 35.0 ps |
| dfrtp_1 | min_pulse_width | 6 | 0.0 ps | 15.1 ps |
| dfrtp_1 | async delay | 49 | 1.1 % | 3.8 % |
| dfrtp_1 | async transition | 49 | 4.1 % | 9.0 % |
| dfrtp_1 | recovery | 9 | 54.2 ps | 94.3 ps |
| dfrtp_1 | removal | 9 | 25.3 ps | 56.4 ps |
| dfrtp_1 | async min_pulse_width | 3 | 0.0 ps | 118.1 ps |
| dfrtp_1 | clock pin power | 14 | 5.6 % | 8.4 % |
| dfrtp_1 | D pin power | 14 | 76.3 % | 117.2 % |
| dfrtp_1 | Q internal power | 98 | 5.9 % | 288.5 % |
| dfrtp_1 | leakage | 12 | 22.7 % | 74.7 % |
| dfstp_2 | delay | 98 | 2.9 % | 7.2 % |
| dfstp_2 | transition | 98 | 5.8 % | 10.4 % |
| dfstp_2 | setup | 18 | 26.4 ps | 109.1 ps |
| dfstp_2 | hold | 18 | 20.6 ps | 86.7 ps |
| dfstp_2 | min_pulse_width | 6 | 0.0 ps | 12.5 ps |
| dfstp_2 | async delay | 49 | 5.1 % | 8.5 % |
| dfstp_2 | async transition | 49 | 8.7 % | 9.4 % |
| dfstp_2 | recovery | 9 | 11.4 ps | 13.2 ps |
| dfstp_2 | removal | 9 | 12.9 ps | 15.1 ps |
| dfstp_2 | async min_pulse_width | 3 | 0.0 ps | 19.4 ps |
| dfstp_2 | clock pin power | 14 | 4.5 % | 9.9 % |
| dfstp_2 | D pin power | 14 | 60.6 % | 114.3 % |
| dfstp_2 | Q internal power | 98 | 3.5 % | 62.2 % |
| dfstp_2 | leakage | 12 | 42.0 % | 61.7 % |
| dlxtp_1 | delay | 98 | 4.1 % | 10.6 % |
| dlxtp_1 | transition | 98 | 7.5 % | 12.3 % |
| dlxtp_1 | D->Q delay | 98 | 6.6 % | 11.1 % |
| dlxtp_1 | D->Q transition | 98 | 7.1 % | 12.5 % |
| dlxtp_1 | setup | 18 | 16.7 ps | 61.8 ps |
| dlxtp_1 | hold | 18 | 18.5 ps | 80.5 ps |
| dlxtp_1 | min_pulse_width | 3 | 0.0 ps | 6.2 ps |
| dlxtp_1 | clock pin power | 14 | 2.7 % | 7.9 % |
| dlxtp_1 | D pin power | 14 | 39.9 % | 167.7 % |
| dlxtp_1 | Q internal power | 98 | 8.8 % | 409.2 % |
| dlxtp_1 | leakage | 6 | 26.3 % | 32.1 % |

| cell | table | median | worst |
|---|---|---|---|
| dfxtp_1 | delay cell_rise | 3.0 % | 10.7 % |
| dfxtp_1 | delay cell_fall | 3.6 % | 7.6 % |
| dfxtp_1 | transition rise_transition | 12.7 % | 13.4 % |
| dfxtp_1 | transition fall_transition | 4.3 % | 6.9 % |
| dfxtp_1 | clock pin power rise_power | 6.1 % | 7.8 % |
| dfxtp_1 | clock pin power fall_power | 3.9 % | 5.3 % |
| dfxtp_1 | D pin power rise_power | 107.8 % | 110.5 % |
| dfxtp_1 | D pin power fall_power | 53.1 % | 54.0 % |
| dfxtp_1 | Q internal power rise_power | 3.7 % | 12.2 % |
| dfxtp_1 | Q internal power fall_power | 21.6 % | 179.2 % |
| dfxtp_1 | leakage state | 45.2 % | 55.5 % |
| dfrtp_1 | delay cell_rise | 6.9 % | 16.9 % |
| dfrtp_1 | delay cell_fall | 3.7 % | 7.7 % |
| dfrtp_1 | transition rise_transition | 17.7 % | 19.4 % |
| dfrtp_1 | transition fall_transition | 5.7 % | 9.0 % |
| dfrtp_1 | clock pin power rise_power | 6.9 % | 8.4 % |
| dfrtp_1 | clock pin power fall_power | 4.8 % | 6.0 % |
| dfrtp_1 | D pin power rise_power | 114.0 % | 117.2 % |
| dfrtp_1 | D pin power fall_power | 51.5 % | 52.4 % |
| dfrtp_1 | Q internal power rise_power | 1.7 % | 9.0 % |
| dfrtp_1 | Q internal power fall_power | 71.1 % | 288.5 % |
| dfrtp_1 | leakage state | 22.7 % | 74.7 % |
| dfstp_2 | delay cell_rise | 2.3 % | 7.2 % |
| dfstp_2 | delay cell_fall | 4.5 % | 6.8 % |
| dfstp_2 | transition rise_transition | 8.1 % | 9.4 % |
| dfstp_2 | transition fall_transition | 2.7 % | 10.4 % |
| dfstp_2 | clock pin power rise_power | 8.5 % | 9.9 % |
| dfstp_2 | clock pin power fall_power | 0.9 % | 4.0 % |
| dfstp_2 | D pin power rise_power | 105.2 % | 114.3 % |
| dfstp_2 | D pin power fall_power | 52.7 % | 54.0 % |
| dfstp_2 | Q internal power rise_power | 1.6 % | 8.1 % |
| dfstp_2 | Q internal power fall_power | 14.3 % | 62.2 % |
| dfstp_2 | leakage state | 42.0 % | 61.7 % |
| dlxtp_1 | delay cell_rise | 4.2 % | 10.6 % |
| dlxtp_1 | delay cell_fall | 3.3 % | 7.1 % |
| dlxtp_1 | transition rise_transition | 11.8 % | 12.3 % |
| dlxtp_1 | transition fall_transition | 3.9 % | 6.5 % |
| dlxtp_1 | clock pin power rise_power | 4.6 % | 7.9 % |
| dlxtp_1 | clock pin power fall_power | 2.1 % | 3.5 % |
| dlxtp_1 | D pin power rise_power | 81.6 % | 167.7 % |
| dlxtp_1 | D pin power fall_power | 14.8 % | 16.9 % |
| dlxtp_1 | Q internal power rise_power | 5.1 % | 12.5 % |
| dlxtp_1 | Q internal power fall_power | 63.6 % | 409.2 % |
| dlxtp_1 | leakage state | 26.3 % | 32.1 % |
| dlxtp_1 | D->Q delay cell_rise | 6.6 % | 11.1 % |
| dlxtp_1 | D->Q delay cell_fall | 6.5 % | 10.6 % |
| dlxtp_1 | D->Q transition rise_transition | 11.8 % | 12.5 % |
| dlxtp_1 | D->Q transition fall_transition | 3.7 % | 6.8 % |
| dfxtp_1 | setup rise_constraint | 17.4 ps | 37.7 ps |
| dfxtp_1 | setup fall_constraint | 33.1 ps | 70.9 ps |
| dfxtp_1 | hold rise_constraint | 10.5 ps | 32.4 ps |
| dfxtp_1 | hold fall_constraint | 10.5 ps | 33.1 ps |
| dfxtp_1 | min_pulse_width rise_constraint | 0.0 ps | 2.6 ps |
| dfxtp_1 | min_pulse_width fall_constraint | 0.0 ps | 16.8 ps |
| dfrtp_1 | setup rise_constraint | 19.8 ps | 46.4 ps |
| dfrtp_1 | setup fall_constraint | 32.7 ps | 66.8 ps |
| dfrtp_1 | hold rise_constraint | 11.9 ps | 35.0 ps |
| dfrtp_1 | hold fall_constraint | 11.2 ps | 29.7 ps |
| dfrtp_1 | min_pulse_width rise_constraint | 0.0 ps | 7.8 ps |
| dfrtp_1 | min_pulse_width fall_constraint | 0.0 ps | 15.1 ps |
| dfstp_2 | setup rise_constraint | 16.5 ps | 48.7 ps |
| dfstp_2 | setup fall_constraint | 34.9 ps | 109.1 ps |
| dfstp_2 | hold rise_constraint | 13.3 ps | 39.2 ps |
| dfstp_2 | hold fall_constraint | 24.2 ps | 86.7 ps |
| dfstp_2 | min_pulse_width rise_constraint | 0.0 ps | 2.9 ps |
| dfstp_2 | min_pulse_width fall_constraint | 0.0 ps | 12.5 ps |
| dlxtp_1 | setup rise_constraint | 16.2 ps | 53.0 ps |
| dlxtp_1 | setup fall_constraint | 18.0 ps | 61.8 ps |
| dlxtp_1 | hold rise_constraint | 19.6 ps | 80.5 ps |
| dlxtp_1 | hold fall_constraint | 17.4 ps | 61.8 ps |
| dlxtp_1 | min_pulse_width rise_constraint | 0.0 ps | 6.2 ps |
| dfrtp_1 | async delay cell_fall | 1.1 % | 3.8 % |
| dfrtp_1 | async transition fall_transition | 4.1 % | 9.0 % |
| dfrtp_1 | recovery rise_constraint | 54.2 ps | 94.3 ps |
| dfrtp_1 | removal rise_constraint | 25.3 ps | 56.4 ps |
| dfrtp_1 | async min_pulse_width fall_constraint | 0.0 ps | 118.1 ps |
| dfstp_2 | async delay cell_rise | 5.1 % | 8.5 % |
| dfstp_2 | async transition rise_transition | 8.7 % | 9.4 % |
| dfstp_2 | recovery rise_constraint | 11.4 ps | 13.2 ps |
| dfstp_2 | removal rise_constraint | 12.9 ps | 15.1 ps |
| dfstp_2 | async min_pulse_width fall_constraint | 0.0 ps | 19.4 ps |

| cell | pin | ours (pF) | shipped (pF) | diff |
|---|---|---|---|---|
| dfxtp_1 | CLK | 0.00204 | 0.00179 | +13.5 % |
| dfxtp_1 | D | 0.00183 | 0.00168 | +9.0 % |
| dfxtp_1 | Q max_capacitance | 0.14153 | 0.16206 | -12.7 % |
| dfrtp_1 | CLK | 0.00207 | 0.00179 | +15.8 % |
| dfrtp_1 | D | 0.00215 | 0.00198 | +8.9 % |
| dfrtp_1 | RESET_B | 0.00379 | 0.00360 | +5.3 % |
| dfrtp_1 | Q max_capacitance | 0.14144 | 0.17488 | -19.1 % |
| dfstp_2 | CLK | 0.00206 | 0.00179 | +15.0 % |
| dfstp_2 | D | 0.00248 | 0.00236 | +4.9 % |
| dfstp_2 | SET_B | 0.00387 | 0.00336 | +15.1 % |
| dfstp_2 | Q max_capacitance | 0.28375 | 0.31129 | -8.8 % |
| dlxtp_1 | GATE | 0.00198 | 0.00175 | +13.2 % |
| dlxtp_1 | D | 0.00204 | 0.00177 | +15.2 % |
| dlxtp_1 | Q max_capacitance | 0.14156 | 0.16023 | -11.7 % |


## Off-grid: the written tables (CLK->Q 7x7, constraints 3x3) against fresh runs at points > 1 % from every index

CLK->Q and Q's internal power at 16 scattered points a cell, setup and hold at 4; a latch's D->Q and a clear/preset arc on a 4x4 tensor of off-grid values, recovery and removal on 2x2, the pulse widths at 2 slews (1-D tables read linearly).

(library - ngspice; the same measures as above)

| cell | arc type | points | median | worst |
|---|---|---|---|---|
| dfxtp_1 | delay | 32 | 0.3 % | 0.8 % |
| dfxtp_1 | transition | 32 | 0.0 % | 0.3 % |
| dfxtp_1 | setup | 8 | 4.4 ps | 8.5 ps |
| dfxtp_1 | hold | 8 | 4.1 ps | 7.3 ps |
| dfxtp_1 | min_pulse_width | 4 | 38.9 ps | 61.3 ps |
| dfxtp_1 | Q internal power | 32 | 0.0 % | 3.7 % |
| dfrtp_1 | delay | 32 | 0.3 % | 0.8 % |
| dfrtp_1 | transition | 32 | 0.1 % | 0.6 % |
| dfrtp_1 | setup | 8 | 4.4 ps | 7.7 ps |
| dfrtp_1 | hold | 8 | 4.3 ps | 8.0 ps |
| dfrtp_1 | min_pulse_width | 4 | 39.3 ps | 62.7 ps |
| dfrtp_1 | async delay | 16 | 0.1 % | 0.2 % |
| dfrtp_1 | async transition | 16 | 0.2 % | 0.5 % |
| dfrtp_1 | recovery | 4 | 3.9 ps | 5.7 ps |
| dfrtp_1 | removal | 4 | 1.7 ps | 4.7 ps |
| dfrtp_1 | async min_pulse_width | 2 | 5.7 ps | 9.6 ps |
| dfrtp_1 | Q internal power | 32 | 0.0 % | 10.1 % |
| dfstp_2 | delay | 32 | 0.3 % | 0.8 % |
| dfstp_2 | transition | 32 | 0.1 % | 1.2 % |
| dfstp_2 | setup | 8 | 3.4 ps | 9.1 ps |
| dfstp_2 | hold | 8 | 3.6 ps | 7.7 ps |
| dfstp_2 | min_pulse_width | 4 | 33.6 ps | 50.4 ps |
| dfstp_2 | async delay | 16 | 0.0 % | 0.1 % |
| dfstp_2 | async transition | 16 | 0.0 % | 0.2 % |
| dfstp_2 | recovery | 4 | 2.4 ps | 5.1 ps |
| dfstp_2 | removal | 4 | 2.0 ps | 4.4 ps |
| dfstp_2 | async min_pulse_width | 2 | 2.6 ps | 4.1 ps |
| dfstp_2 | Q internal power | 32 | 0.0 % | 0.9 % |
| dlxtp_1 | delay | 32 | 0.3 % | 0.8 % |
| dlxtp_1 | transition | 32 | 0.0 % | 0.4 % |
| dlxtp_1 | D->Q delay | 32 | 0.0 % | 0.4 % |
| dlxtp_1 | D->Q transition | 32 | 0.1 % | 0.3 % |
| dlxtp_1 | setup | 8 | 4.6 ps | 8.6 ps |
| dlxtp_1 | hold | 8 | 4.8 ps | 9.1 ps |
| dlxtp_1 | min_pulse_width | 2 | 46.8 ps | 65.4 ps |
| dlxtp_1 | Q internal power | 32 | 0.0 % | 3.5 % |

ngspice points simulated in this run: 149, 31 s wall

# kit plain netlist: flip-flops and latches against the kit's shipped tt tables at the shipped index points

delay/transition: |shipped - ours| / max(|ours|, 0.01 ns); setup, hold, min_pulse_width: |shipped - ours| in ps, ours found by bisection to 1 ps; pin and internal power: |shipped - ours| / max(|ours|, 1/2 x 0.0005 pF x VDD^2); leakage per state: |shipped - ours| / ours.

Constraint criterion: a capture passes when Q reaches the captured value with CLK->Q at most 10 % above its value with D far from the edge, and stays; the constraint is the smallest D-to-CLK offset (50 % crossings) that passes, by bisection to 1 ps (the passing end written); where the right outcome is the stored value kept (an enable falling before the edge or rising after it, with D != Q), Q must never cross 50 % and end at its rail; a latch's setup_falling: Q follows D with D->Q at most 10 % above its value with D far from the enable's closing edge, and holds it after; its hold_falling: Q keeps the old value (never crosses 50 %).

| cell | arc type | points | median | worst |
|---|---|---|---|---|
| dfxtp_1 | delay | 98 | 50.6 % | 98.2 % |
| dfxtp_1 | transition | 98 | 12.1 % | 60.1 % |
| dfxtp_1 | setup | 18 | 39.9 ps | 101.4 ps |
| dfxtp_1 | hold | 18 | 41.7 ps | 108.2 ps |
| dfxtp_1 | min_pulse_width | 6 | 0.0 ps | 115.4 ps |
| dfxtp_1 | clock pin power | 14 | 134.9 % | 189.5 % |
| dfxtp_1 | D pin power | 14 | 56.6 % | 120.7 % |
| dfxtp_1 | Q internal power | 98 | 30.9 % | 295.0 % |
| dfxtp_1 | leakage | 8 | 46.1 % | 56.1 % |
| dfrtp_1 | delay | 98 | 56.8 % | 96.9 % |
| dfrtp_1 | transition | 98 | 18.5 % | 49.6 % |
| dfrtp_1 | setup | 18 | 39.4 ps | 97.4 ps |
| dfrtp_1 | hold | 18 | 42.7 ps | 113.9 ps |
| dfrtp_1 | min_pulse_width | 6 | 0.0 ps | 113.7 ps |
| dfrtp_1 | async delay | 49 | 22.3 % | 51.6 % |
| dfrtp_1 | async transition | 49 | 26.1 % | 61.6 % |
| dfrtp_1 | recovery | 9 | 240.3 ps | 353.4 ps |
| dfrtp_1 | removal | 9 | 178.3 ps | 262.9 ps |
| dfrtp_1 | async min_pulse_width | 3 | 0.0 ps | 6.8 ps |
| dfrtp_1 | clock pin power | 14 | 137.2 % | 166.4 % |
| dfrtp_1 | D pin power | 14 | 55.9 % | 132.0 % |
| dfrtp_1 | Q internal power | 98 | 39.8 % | 739.5 % |
| dfrtp_1 | leakage | 12 | 23.7 % | 75.0 % |
| dfstp_2 | delay | 98 | 48.8 % | 84.9 % |
| dfstp_2 | transition | 98 | 11.3 % | 54.2 % |
| dfstp_2 | setup | 18 | 35.6 ps | 138.6 ps |
| dfstp_2 | hold | 18 | 55.3 ps | 142.7 ps |
| dfstp_2 | min_pulse_width | 6 | 0.0 ps | 126.0 ps |
| dfstp_2 | async delay | 49 | 23.8 % | 42.4 % |
| dfstp_2 | async transition | 49 | 8.4 % | 41.9 % |
| dfstp_2 | recovery | 9 | 109.4 ps | 214.7 ps |
| dfstp_2 | removal | 9 | 115.9 ps | 219.9 ps |
| dfstp_2 | async min_pulse_width | 3 | 0.0 ps | 61.7 ps |
| dfstp_2 | clock pin power | 14 | 127.0 % | 162.0 % |
| dfstp_2 | D pin power | 14 | 31.7 % | 138.8 % |
| dfstp_2 | Q internal power | 98 | 35.7 % | 959.7 % |
| dfstp_2 | leakage | 12 | 43.0 % | 62.1 % |
| dlxtp_1 | delay | 98 | 41.7 % | 95.0 % |
| dlxtp_1 | transition | 98 | 11.2 % | 58.0 % |
| dlxtp_1 | D->Q delay | 98 | 25.5 % | 67.5 % |
| dlxtp_1 | D->Q transition | 98 | 11.1 % | 59.7 % |
| dlxtp_1 | setup | 18 | 23.4 ps | 134.9 ps |
| dlxtp_1 | hold | 18 | 35.4 ps | 133.6 ps |
| dlxtp_1 | min_pulse_width | 3 | 0.0 ps | 55.3 ps |
| dlxtp_1 | clock pin power | 14 | 110.3 % | 161.8 % |
| dlxtp_1 | D pin power | 14 | 65.5 % | 241.7 % |
| dlxtp_1 | Q internal power | 98 | 32.2 % | 417.6 % |
| dlxtp_1 | leakage | 6 | 27.4 % | 30.9 % |

| cell | table | median | worst |
|---|---|---|---|
| dfxtp_1 | delay cell_rise | 39.7 % | 82.5 % |
| dfxtp_1 | delay cell_fall | 61.0 % | 98.2 % |
| dfxtp_1 | transition rise_transition | 11.9 % | 60.1 % |
| dfxtp_1 | transition fall_transition | 18.1 % | 58.5 % |
| dfxtp_1 | clock pin power rise_power | 174.9 % | 189.5 % |
| dfxtp_1 | clock pin power fall_power | 111.7 % | 118.4 % |
| dfxtp_1 | D pin power rise_power | 115.4 % | 120.7 % |
| dfxtp_1 | D pin power fall_power | 20.4 % | 21.6 % |
| dfxtp_1 | Q internal power rise_power | 19.3 % | 45.1 % |
| dfxtp_1 | Q internal power fall_power | 130.1 % | 295.0 % |
| dfxtp_1 | leakage state | 46.1 % | 56.1 % |
| dfrtp_1 | delay cell_rise | 45.7 % | 90.6 % |
| dfrtp_1 | delay cell_fall | 61.0 % | 96.9 % |
| dfrtp_1 | transition rise_transition | 18.2 % | 47.6 % |
| dfrtp_1 | transition fall_transition | 24.9 % | 49.6 % |
| dfrtp_1 | clock pin power rise_power | 154.5 % | 166.4 % |
| dfrtp_1 | clock pin power fall_power | 131.5 % | 137.6 % |
| dfrtp_1 | D pin power rise_power | 126.4 % | 132.0 % |
| dfrtp_1 | D pin power fall_power | 10.1 % | 11.5 % |
| dfrtp_1 | Q internal power rise_power | 27.7 % | 72.7 % |
| dfrtp_1 | Q internal power fall_power | 161.1 % | 739.5 % |
| dfrtp_1 | leakage state | 23.7 % | 75.0 % |
| dfstp_2 | delay cell_rise | 44.9 % | 70.1 % |
| dfstp_2 | delay cell_fall | 53.7 % | 84.9 % |
| dfstp_2 | transition rise_transition | 8.8 % | 54.2 % |
| dfstp_2 | transition fall_transition | 14.6 % | 34.0 % |
| dfstp_2 | clock pin power rise_power | 150.0 % | 162.0 % |
| dfstp_2 | clock pin power fall_power | 118.5 % | 123.6 % |
| dfstp_2 | D pin power rise_power | 114.0 % | 138.8 % |
| dfstp_2 | D pin power fall_power | 17.3 % | 19.2 % |
| dfstp_2 | Q internal power rise_power | 23.8 % | 55.0 % |
| dfstp_2 | Q internal power fall_power | 81.6 % | 959.7 % |
| dfstp_2 | leakage state | 43.0 % | 62.1 % |
| dlxtp_1 | delay cell_rise | 34.1 % | 71.8 % |
| dlxtp_1 | delay cell_fall | 52.2 % | 95.0 % |
| dlxtp_1 | transition rise_transition | 11.0 % | 57.9 % |
| dlxtp_1 | transition fall_transition | 17.8 % | 58.0 % |
| dlxtp_1 | clock pin power rise_power | 141.8 % | 161.8 % |
| dlxtp_1 | clock pin power fall_power | 105.6 % | 111.0 % |
| dlxtp_1 | D pin power rise_power | 214.7 % | 241.7 % |
| dlxtp_1 | D pin power fall_power | 48.2 % | 50.8 % |
| dlxtp_1 | Q internal power rise_power | 20.3 % | 48.4 % |
| dlxtp_1 | Q internal power fall_power | 153.8 % | 417.6 % |
| dlxtp_1 | leakage state | 27.4 % | 30.9 % |
| dlxtp_1 | D->Q delay cell_rise | 30.2 % | 67.5 % |
| dlxtp_1 | D->Q delay cell_fall | 22.6 % | 40.4 % |
| dlxtp_1 | D->Q transition rise_transition | 11.0 % | 59.7 % |
| dlxtp_1 | D->Q transition fall_transition | 17.6 % | 57.1 % |
| dfxtp_1 | setup rise_constraint | 47.2 ps | 101.4 ps |
| dfxtp_1 | setup fall_constraint | 32.7 ps | 101.1 ps |
| dfxtp_1 | hold rise_constraint | 43.1 ps | 100.5 ps |
| dfxtp_1 | hold fall_constraint | 40.2 ps | 108.2 ps |
| dfxtp_1 | min_pulse_width rise_constraint | 0.0 ps | 69.0 ps |
| dfxtp_1 | min_pulse_width fall_constraint | 0.0 ps | 115.4 ps |
| dfrtp_1 | setup rise_constraint | 46.1 ps | 92.0 ps |
| dfrtp_1 | setup fall_constraint | 32.7 ps | 97.4 ps |
| dfrtp_1 | hold rise_constraint | 42.6 ps | 104.5 ps |
| dfrtp_1 | hold fall_constraint | 45.5 ps | 113.9 ps |
| dfrtp_1 | min_pulse_width rise_constraint | 0.0 ps | 74.3 ps |
| dfrtp_1 | min_pulse_width fall_constraint | 0.0 ps | 113.7 ps |
| dfstp_2 | setup rise_constraint | 38.7 ps | 138.6 ps |
| dfstp_2 | setup fall_constraint | 32.6 ps | 121.9 ps |
| dfstp_2 | hold rise_constraint | 52.3 ps | 133.2 ps |
| dfstp_2 | hold fall_constraint | 56.7 ps | 142.7 ps |
| dfstp_2 | min_pulse_width rise_constraint | 0.0 ps | 126.0 ps |
| dfstp_2 | min_pulse_width fall_constraint | 0.0 ps | 104.3 ps |
| dlxtp_1 | setup rise_constraint | 79.8 ps | 134.9 ps |
| dlxtp_1 | setup fall_constraint | 8.9 ps | 24.9 ps |
| dlxtp_1 | hold rise_constraint | 82.8 ps | 133.6 ps |
| dlxtp_1 | hold fall_constraint | 8.4 ps | 32.2 ps |
| dlxtp_1 | min_pulse_width rise_constraint | 0.0 ps | 55.3 ps |
| dfrtp_1 | async delay cell_fall | 22.3 % | 51.6 % |
| dfrtp_1 | async transition fall_transition | 26.1 % | 61.6 % |
| dfrtp_1 | recovery rise_constraint | 240.3 ps | 353.4 ps |
| dfrtp_1 | removal rise_constraint | 178.3 ps | 262.9 ps |
| dfrtp_1 | async min_pulse_width fall_constraint | 0.0 ps | 6.8 ps |
| dfstp_2 | async delay cell_rise | 23.8 % | 42.4 % |
| dfstp_2 | async transition rise_transition | 8.4 % | 41.9 % |
| dfstp_2 | recovery rise_constraint | 109.4 ps | 214.7 ps |
| dfstp_2 | removal rise_constraint | 115.9 ps | 219.9 ps |
| dfstp_2 | async min_pulse_width fall_constraint | 0.0 ps | 61.7 ps |

| cell | pin | ours (pF) | shipped (pF) | diff |
|---|---|---|---|---|
| dfxtp_1 | CLK | 0.00133 | 0.00179 | -25.8 % |
| dfxtp_1 | D | 0.00109 | 0.00168 | -35.0 % |
| dfxtp_1 | Q max_capacitance | 0.14238 | 0.16206 | -12.1 % |
| dfrtp_1 | CLK | 0.00133 | 0.00179 | -25.5 % |
| dfrtp_1 | D | 0.00109 | 0.00198 | -44.8 % |
| dfrtp_1 | RESET_B | 0.00191 | 0.00360 | -46.9 % |
| dfrtp_1 | Q max_capacitance | 0.14227 | 0.17488 | -18.6 % |
| dfstp_2 | CLK | 0.00133 | 0.00179 | -25.7 % |
| dfstp_2 | D | 0.00187 | 0.00236 | -20.6 % |
| dfstp_2 | SET_B | 0.00202 | 0.00336 | -40.0 % |
| dfstp_2 | Q max_capacitance | 0.28470 | 0.31129 | -8.5 % |
| dlxtp_1 | GATE | 0.00133 | 0.00175 | -23.9 % |
| dlxtp_1 | D | 0.00133 | 0.00177 | -25.0 % |
| dlxtp_1 | Q max_capacitance | 0.14238 | 0.16023 | -11.1 % |


## Off-grid: the written tables (CLK->Q 7x7, constraints 3x3) against fresh runs at points > 1 % from every index

CLK->Q and Q's internal power at 16 scattered points a cell, setup and hold at 4; a latch's D->Q and a clear/preset arc on a 4x4 tensor of off-grid values, recovery and removal on 2x2, the pulse widths at 2 slews (1-D tables read linearly).

(library - ngspice; the same measures as above)

| cell | arc type | points | median | worst |
|---|---|---|---|---|
| dfxtp_1 | delay | 32 | 0.4 % | 1.0 % |
| dfxtp_1 | transition | 32 | 0.0 % | 0.5 % |
| dfxtp_1 | setup | 8 | 5.1 ps | 11.9 ps |
| dfxtp_1 | hold | 8 | 4.2 ps | 7.6 ps |
| dfxtp_1 | min_pulse_width | 4 | 39.9 ps | 71.8 ps |
| dfxtp_1 | Q internal power | 32 | 0.0 % | 5.0 % |
| dfrtp_1 | delay | 32 | 0.4 % | 0.9 % |
| dfrtp_1 | transition | 32 | 0.1 % | 0.8 % |
| dfrtp_1 | setup | 8 | 5.5 ps | 11.8 ps |
| dfrtp_1 | hold | 8 | 4.2 ps | 7.9 ps |
| dfrtp_1 | min_pulse_width | 4 | 41.6 ps | 57.2 ps |
| dfrtp_1 | async delay | 16 | 0.1 % | 0.5 % |
| dfrtp_1 | async transition | 16 | 0.6 % | 0.7 % |
| dfrtp_1 | recovery | 4 | 7.5 ps | 10.4 ps |
| dfrtp_1 | removal | 4 | 4.1 ps | 7.3 ps |
| dfrtp_1 | async min_pulse_width | 2 | 6.8 ps | 11.4 ps |
| dfrtp_1 | Q internal power | 32 | 0.0 % | 6.5 % |
| dfstp_2 | delay | 32 | 0.3 % | 0.8 % |
| dfstp_2 | transition | 32 | 0.0 % | 1.1 % |
| dfstp_2 | setup | 8 | 3.3 ps | 10.9 ps |
| dfstp_2 | hold | 8 | 3.1 ps | 6.5 ps |
| dfstp_2 | min_pulse_width | 4 | 37.7 ps | 63.7 ps |
| dfstp_2 | async delay | 16 | 0.0 % | 0.1 % |
| dfstp_2 | async transition | 16 | 0.0 % | 0.3 % |
| dfstp_2 | recovery | 4 | 5.0 ps | 9.4 ps |
| dfstp_2 | removal | 4 | 4.9 ps | 8.9 ps |
| dfstp_2 | async min_pulse_width | 2 | 3.8 ps | 6.1 ps |
| dfstp_2 | Q internal power | 32 | 0.0 % | 7.4 % |
| dlxtp_1 | delay | 32 | 0.4 % | 0.9 % |
| dlxtp_1 | transition | 32 | 0.0 % | 0.4 % |
| dlxtp_1 | D->Q delay | 32 | 0.2 % | 0.5 % |
| dlxtp_1 | D->Q transition | 32 | 0.2 % | 0.4 % |
| dlxtp_1 | setup | 8 | 4.0 ps | 10.7 ps |
| dlxtp_1 | hold | 8 | 4.5 ps | 9.8 ps |
| dlxtp_1 | min_pulse_width | 2 | 53.1 ps | 74.5 ps |
| dlxtp_1 | Q internal power | 32 | 0.0 % | 3.4 % |

ngspice points simulated in this run: 139, 34 s wall
