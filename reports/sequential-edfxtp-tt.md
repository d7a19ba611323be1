# edfxtp_1 against the kit's shipped tt tables (`python -m piecegrid.sequential.evidence --cells edfxtp_1 [--netlist build/extracted_edf/extracted_c.spice]`, 2026-12-17)

Magic-extracted (`piecegrid extract --cells edfxtp_1 --method c`: 34 devices, 154 capacitors, LVS clean), then the kit's plain netlist. DE's tables: each point the larger of its two sides (Q=0, D=1 and Q=1, D=0).

## build/extracted_edf/extracted_c.spice: flip-flops against the kit's shipped tt tables at the shipped index points

delay/transition: |shipped - ours| / max(|ours|, 0.01 ns); setup, hold, min_pulse_width: |shipped - ours| in ps, ours found by bisection to 1 ps.

Constraint criterion: a capture passes when Q reaches the captured value with CLK->Q at most 10 % above its value with D far from the edge, and stays; the constraint is the smallest D-to-CLK offset (50 % crossings) that passes, by bisection to 1 ps (the passing end written); where the right outcome is the stored value kept (an enable falling before the edge or rising after it, with D != Q), Q must never cross 50 % and end at its rail.

| cell | arc type | points | median | worst |
|---|---|---|---|---|
| edfxtp_1 | delay | 98 | 4.5 % | 15.1 % |
| edfxtp_1 | transition | 98 | 7.4 % | 17.6 % |
| edfxtp_1 | setup | 18 | 47.5 ps | 162.6 ps |
| edfxtp_1 | hold | 18 | 34.4 ps | 123.4 ps |
| edfxtp_1 | min_pulse_width | 6 | 0.0 ps | 216.2 ps |
| edfxtp_1 | enable setup | 18 | 50.5 ps | 113.8 ps |
| edfxtp_1 | enable hold | 18 | 23.3 ps | 97.7 ps |

| cell | table | median | worst |
|---|---|---|---|
| edfxtp_1 | delay cell_rise | 7.9 % | 15.1 % |
| edfxtp_1 | delay cell_fall | 3.4 % | 4.6 % |
| edfxtp_1 | transition rise_transition | 12.2 % | 17.6 % |
| edfxtp_1 | transition fall_transition | 5.6 % | 9.5 % |
| edfxtp_1 | setup rise_constraint | 6.6 ps | 29.6 ps |
| edfxtp_1 | setup fall_constraint | 100.1 ps | 162.6 ps |
| edfxtp_1 | hold rise_constraint | 12.8 ps | 33.3 ps |
| edfxtp_1 | hold fall_constraint | 63.4 ps | 123.4 ps |
| edfxtp_1 | enable setup rise_constraint | 63.5 ps | 113.8 ps |
| edfxtp_1 | enable setup fall_constraint | 8.6 ps | 94.4 ps |
| edfxtp_1 | enable hold rise_constraint | 17.0 ps | 97.7 ps |
| edfxtp_1 | enable hold fall_constraint | 23.8 ps | 85.3 ps |
| edfxtp_1 | min_pulse_width rise_constraint | 0.0 ps | 216.2 ps |
| edfxtp_1 | min_pulse_width fall_constraint | 0.0 ps | 69.5 ps |

| cell | pin | ours (pF) | shipped (pF) | diff |
|---|---|---|---|---|
| edfxtp_1 | CLK | 0.00204 | 0.00176 | +15.9 % |
| edfxtp_1 | D | 0.00199 | 0.00180 | +10.2 % |
| edfxtp_1 | DE | 0.00360 | 0.00329 | +9.4 % |
| edfxtp_1 | Q max_capacitance | 0.14134 | 0.17121 | -17.4 % |


## Off-grid: the written tables (CLK->Q 7x7, constraints 3x3) against fresh runs at points > 1 % from every index

(library - ngspice; the same measures as above)

| cell | arc type | points | median | worst |
|---|---|---|---|---|
| edfxtp_1 | delay | 32 | 0.4 % | 1.0 % |
| edfxtp_1 | transition | 32 | 0.2 % | 1.0 % |
| edfxtp_1 | setup | 8 | 5.9 ps | 13.7 ps |
| edfxtp_1 | hold | 8 | 6.6 ps | 10.5 ps |

ngspice points simulated in this run: 1216, 152 s wall

## kit plain netlist: flip-flops against the kit's shipped tt tables at the shipped index points

delay/transition: |shipped - ours| / max(|ours|, 0.01 ns); setup, hold, min_pulse_width: |shipped - ours| in ps, ours found by bisection to 1 ps.

Constraint criterion: a capture passes when Q reaches the captured value with CLK->Q at most 10 % above its value with D far from the edge, and stays; the constraint is the smallest D-to-CLK offset (50 % crossings) that passes, by bisection to 1 ps (the passing end written); where the right outcome is the stored value kept (an enable falling before the edge or rising after it, with D != Q), Q must never cross 50 % and end at its rail.

| cell | arc type | points | median | worst |
|---|---|---|---|---|
| edfxtp_1 | delay | 98 | 39.6 % | 115.9 % |
| edfxtp_1 | transition | 98 | 18.2 % | 62.3 % |
| edfxtp_1 | setup | 18 | 66.0 ps | 167.8 ps |
| edfxtp_1 | hold | 18 | 61.1 ps | 173.4 ps |
| edfxtp_1 | min_pulse_width | 6 | 0.0 ps | 303.1 ps |
| edfxtp_1 | enable setup | 18 | 74.4 ps | 171.4 ps |
| edfxtp_1 | enable hold | 18 | 50.3 ps | 188.0 ps |

| cell | table | median | worst |
|---|---|---|---|
| edfxtp_1 | delay cell_rise | 61.1 % | 115.9 % |
| edfxtp_1 | delay cell_fall | 36.0 % | 75.3 % |
| edfxtp_1 | transition rise_transition | 16.2 % | 62.3 % |
| edfxtp_1 | transition fall_transition | 25.7 % | 40.8 % |
| edfxtp_1 | setup rise_constraint | 63.6 ps | 167.8 ps |
| edfxtp_1 | setup fall_constraint | 68.3 ps | 117.6 ps |
| edfxtp_1 | hold rise_constraint | 64.1 ps | 173.4 ps |
| edfxtp_1 | hold fall_constraint | 58.1 ps | 118.8 ps |
| edfxtp_1 | enable setup rise_constraint | 73.8 ps | 167.4 ps |
| edfxtp_1 | enable setup fall_constraint | 90.0 ps | 171.4 ps |
| edfxtp_1 | enable hold rise_constraint | 57.9 ps | 188.0 ps |
| edfxtp_1 | enable hold fall_constraint | 36.5 ps | 98.3 ps |
| edfxtp_1 | min_pulse_width rise_constraint | 0.0 ps | 303.1 ps |
| edfxtp_1 | min_pulse_width fall_constraint | 0.0 ps | 165.2 ps |

| cell | pin | ours (pF) | shipped (pF) | diff |
|---|---|---|---|---|
| edfxtp_1 | CLK | 0.00133 | 0.00176 | -24.2 % |
| edfxtp_1 | D | 0.00133 | 0.00180 | -26.2 % |
| edfxtp_1 | DE | 0.00261 | 0.00329 | -20.5 % |
| edfxtp_1 | Q max_capacitance | 0.14227 | 0.17121 | -16.9 % |


## Off-grid: the written tables (CLK->Q 7x7, constraints 3x3) against fresh runs at points > 1 % from every index

(library - ngspice; the same measures as above)

| cell | arc type | points | median | worst |
|---|---|---|---|---|
| edfxtp_1 | delay | 32 | 0.4 % | 1.0 % |
| edfxtp_1 | transition | 32 | 0.2 % | 1.5 % |
| edfxtp_1 | setup | 8 | 6.1 ps | 16.2 ps |
| edfxtp_1 | hold | 8 | 5.2 ps | 7.6 ps |

ngspice points simulated in this run: 1216, 188 s wall
