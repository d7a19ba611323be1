<!-- written by: .venv/bin/python -m piecegrid.sequential.evidence [--netlist build/extracted_seq/extracted_c.spice] -j 2
     (the extracted netlist from: piecegrid extract --cells dfxtp_1 --method c --out build/extracted_seq); 2026-12-16.
     'ngspice points simulated in this run' counts only points the cache did not already hold. -->
# Magic-extracted (C only, the library method): flip-flops against the kit's shipped tt tables at the shipped index points

delay/transition: |shipped - ours| / max(|ours|, 0.01 ns); setup, hold, min_pulse_width: |shipped - ours| in ps, ours found by bisection to 1 ps.

Constraint criterion: a capture passes when Q reaches the captured value with CLK->Q at most 10 % above its value with D far from the edge, and stays; the constraint is the smallest D-to-CLK offset (50 % crossings) that passes, by bisection to 1 ps (the passing end written).

| cell | arc type | points | median | worst |
|---|---|---|---|---|
| dfxtp_1 | delay | 98 | 3.2 % | 10.7 % |
| dfxtp_1 | transition | 98 | 7.5 % | 13.4 % |
| dfxtp_1 | setup | 18 | 28.7 ps | 107.0 ps |
| dfxtp_1 | hold | 18 | 11.9 ps | 48.4 ps |
| dfxtp_1 | min_pulse_width | 6 | 0.0 ps | 12.5 ps |

| cell | table | median | worst |
|---|---|---|---|
| dfxtp_1 | delay cell_rise | 3.0 % | 10.7 % |
| dfxtp_1 | delay cell_fall | 3.6 % | 7.6 % |
| dfxtp_1 | transition rise_transition | 12.7 % | 13.4 % |
| dfxtp_1 | transition fall_transition | 4.3 % | 6.9 % |
| dfxtp_1 | setup rise_constraint | 22.3 ps | 107.0 ps |
| dfxtp_1 | setup fall_constraint | 43.0 ps | 70.9 ps |
| dfxtp_1 | hold rise_constraint | 10.5 ps | 32.4 ps |
| dfxtp_1 | hold fall_constraint | 13.4 ps | 48.4 ps |
| dfxtp_1 | min_pulse_width rise_constraint | 0.0 ps | 2.6 ps |
| dfxtp_1 | min_pulse_width fall_constraint | 0.0 ps | 12.5 ps |

| cell | pin | ours (pF) | shipped (pF) | diff |
|---|---|---|---|---|
| dfxtp_1 | CLK | 0.00204 | 0.00179 | +13.5 % |
| dfxtp_1 | D | 0.00183 | 0.00168 | +9.0 % |
| dfxtp_1 | Q max_capacitance | 0.14153 | 0.16206 | -12.7 % |


## Off-grid: the written tables (CLK->Q 7x7, constraints 3x3) against fresh runs at points > 1 % from every index

(library - ngspice; the same measures as above)

| cell | arc type | points | median | worst |
|---|---|---|---|---|
| dfxtp_1 | delay | 32 | 0.3 % | 0.8 % |
| dfxtp_1 | transition | 32 | 0.0 % | 0.3 % |
| dfxtp_1 | setup | 8 | 7.7 ps | 51.2 ps |
| dfxtp_1 | hold | 8 | 5.3 ps | 17.7 ps |

ngspice points simulated in this run: 279, 111 s wall

# kit plain netlist: flip-flops against the kit's shipped tt tables at the shipped index points

delay/transition: |shipped - ours| / max(|ours|, 0.01 ns); setup, hold, min_pulse_width: |shipped - ours| in ps, ours found by bisection to 1 ps.

Constraint criterion: a capture passes when Q reaches the captured value with CLK->Q at most 10 % above its value with D far from the edge, and stays; the constraint is the smallest D-to-CLK offset (50 % crossings) that passes, by bisection to 1 ps (the passing end written).

| cell | arc type | points | median | worst |
|---|---|---|---|---|
| dfxtp_1 | delay | 98 | 50.6 % | 98.2 % |
| dfxtp_1 | transition | 98 | 12.1 % | 60.1 % |
| dfxtp_1 | setup | 18 | 39.9 ps | 101.4 ps |
| dfxtp_1 | hold | 18 | 41.3 ps | 108.2 ps |
| dfxtp_1 | min_pulse_width | 6 | 0.0 ps | 115.4 ps |

| cell | table | median | worst |
|---|---|---|---|
| dfxtp_1 | delay cell_rise | 39.7 % | 82.5 % |
| dfxtp_1 | delay cell_fall | 61.0 % | 98.2 % |
| dfxtp_1 | transition rise_transition | 11.9 % | 60.1 % |
| dfxtp_1 | transition fall_transition | 18.1 % | 58.5 % |
| dfxtp_1 | setup rise_constraint | 47.2 ps | 101.4 ps |
| dfxtp_1 | setup fall_constraint | 32.7 ps | 101.1 ps |
| dfxtp_1 | hold rise_constraint | 43.1 ps | 100.5 ps |
| dfxtp_1 | hold fall_constraint | 39.4 ps | 108.2 ps |
| dfxtp_1 | min_pulse_width rise_constraint | 0.0 ps | 69.0 ps |
| dfxtp_1 | min_pulse_width fall_constraint | 0.0 ps | 115.4 ps |

| cell | pin | ours (pF) | shipped (pF) | diff |
|---|---|---|---|---|
| dfxtp_1 | CLK | 0.00133 | 0.00179 | -25.8 % |
| dfxtp_1 | D | 0.00109 | 0.00168 | -35.0 % |
| dfxtp_1 | Q max_capacitance | 0.14238 | 0.16206 | -12.1 % |


## Off-grid: the written tables (CLK->Q 7x7, constraints 3x3) against fresh runs at points > 1 % from every index

(library - ngspice; the same measures as above)

| cell | arc type | points | median | worst |
|---|---|---|---|---|
| dfxtp_1 | delay | 32 | 0.4 % | 1.0 % |
| dfxtp_1 | transition | 32 | 0.0 % | 0.5 % |
| dfxtp_1 | setup | 8 | 5.1 ps | 11.9 ps |
| dfxtp_1 | hold | 8 | 3.8 ps | 7.6 ps |

ngspice points simulated in this run: 233, 70 s wall
