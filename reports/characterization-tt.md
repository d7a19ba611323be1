<!-- piecegrid run: command `make study JOBS=6 (run as: python -m piecegrid study -j 6 --corners tt,ss,ff --netlists plain,extracted)`; commit 09a8209; date 2026-12-17T22:54Z -->
# What piecegrid measured at tt

ngspice points behind these results: 55940, 5.02 h of ngspice process time; simulated in this run: 0 in 0 processes, the rest from the cache; wall time 2131.5 s.

Header from sky130_fd_sc_hd__tt_025C_1v80.lib: time 1ns, capacitance 1 pf, delay at 50/50 %, transition 20-80 %, slew_derate_from_library 1, max_transition 1.5.

Shipped values are the kit's tt Liberty, shown only for comparison.

## Outputs

max_capacitance: the load at which the worst output transition (input slew 0.01 ns or max_transition) reaches max_transition.

| cell | output | function (from DC runs) | max_capacitance | shipped | diff | arcs |
|---|---|---|---|---|---|---|
| a21oi_1 | Y | `(!A1&!B1) | (!A2&!B1)` | 0.06955 | 0.07417 | -6.2 % | 5 |
| o2bb2a_2 | X | `(!A1_N&B2) | (!A2_N&B2) | (!A1_N&B1) | (!A2_N&B1)` | 0.2843 | 0.2948 | -3.6 % | 12 |
| mux2i_1 | Y | `(!A0&!A1) | (!A0&!S) | (!A1&S)` | 0.06869 | 0.06867 | +0.0 % | 6 |
| fa_1 | COUT | `(B&CIN) | (A&CIN) | (A&B)` | 0.1419 | 0.1566 | -9.3 % | 6 |
| fa_1 | SUM | `(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)` | 0.1419 | 0.1557 | -8.8 % | 12 |
| xnor2_4 | Y | `(!A&!B) | (A&B)` | 0.2776 | 0.2115 | +31.3 % | 4 |
| nand3b_1 | Y | `!B | !C | A_N` | 0.1392 | 0.1437 | -3.2 % | 3 |
| maj3_1 | X | `(B&C) | (A&C) | (A&B)` | 0.1419 | 0.1557 | -8.8 % | 6 |
| clkinv_8 | Y | `!A` | 1.695 | 1.382 | +22.7 % | 1 |
| buf_1 | X | `A` | 0.113 | 0.13 | -13.1 % | 1 |
| nand2_1 | Y | `!A | !B` | 0.1401 | 0.1666 | -15.9 % | 2 |


## Input pins

Charge drawn from the input source over each edge / VDD, at input_net_transition 0.1 ns and 0.005 pF on the output; worst side vector kept; capacitance = max(rise, fall).

| cell | pin | rise_capacitance | fall_capacitance | capacitance | shipped | diff | worst vector (rise) |
|---|---|---|---|---|---|---|---|
| a21oi_1 | A1 | 0.002021 | 0.002035 | 0.002035 | 0.002352 | -13.5 % | A2&!B1 |
| a21oi_1 | A2 | 0.001986 | 0.001972 | 0.001986 | 0.002321 | -14.4 % | A1&!B1 |
| a21oi_1 | B1 | 0.002056 | 0.002056 | 0.002056 | 0.002323 | -11.5 % | !A1&!A2 |
| o2bb2a_2 | A1_N | 0.001306 | 0.00129 | 0.001306 | 0.001665 | -21.5 % | A2_N&!B1&B2 |
| o2bb2a_2 | A2_N | 0.001331 | 0.001331 | 0.001331 | 0.001754 | -24.1 % | A1_N&B1&B2 |
| o2bb2a_2 | B1 | 0.001284 | 0.001273 | 0.001284 | 0.001722 | -25.4 % | !A1_N&!A2_N&!B2 |
| o2bb2a_2 | B2 | 0.001306 | 0.00128 | 0.001306 | 0.001881 | -30.6 % | !A1_N&!A2_N&!B1 |
| mux2i_1 | A0 | 0.002057 | 0.002056 | 0.002057 | 0.002207 | -6.8 % | A1&!S |
| mux2i_1 | A1 | 0.002057 | 0.002056 | 0.002057 | 0.00226 | -9.0 % | A0&S |
| mux2i_1 | S | 0.004045 | 0.004032 | 0.004045 | 0.004653 | -13.1 % | !A0&A1 |
| fa_1 | A | 0.003915 | 0.003901 | 0.003915 | 0.006729 | -41.8 % | !B&!CIN |
| fa_1 | B | 0.003716 | 0.003726 | 0.003726 | 0.006026 | -38.2 % | !A&CIN |
| fa_1 | CIN | 0.002822 | 0.002803 | 0.002822 | 0.004523 | -37.6 % | !A&!B |
| xnor2_4 | A | 0.01528 | 0.01526 | 0.01528 | 0.01677 | -8.9 % | B |
| xnor2_4 | B | 0.01378 | 0.0138 | 0.0138 | 0.01593 | -13.4 % | !A |
| nand3b_1 | A_N | 0.00109 | 0.00109 | 0.00109 | 0.001377 | -20.9 % | B&C |
| nand3b_1 | B | 0.002021 | 0.001996 | 0.002021 | 0.002325 | -13.1 % | !A_N&C |
| nand3b_1 | C | 0.002017 | 0.00199 | 0.002017 | 0.00233 | -13.4 % | !A_N&B |
| maj3_1 | A | 0.001997 | 0.001978 | 0.001997 | 0.002745 | -27.3 % | B&!C |
| maj3_1 | B | 0.002168 | 0.002155 | 0.002168 | 0.002538 | -14.6 % | A&!C |
| maj3_1 | C | 0.002114 | 0.002087 | 0.002114 | 0.003052 | -30.7 % | !A&B |
| clkinv_8 | A | 0.01798 | 0.01798 | 0.01798 | 0.02021 | -11.0 % | - |
| buf_1 | A | 0.001641 | 0.001641 | 0.001641 | 0.002103 | -22.0 % | - |
| nand2_1 | A | 0.002057 | 0.002057 | 0.002057 | 0.002315 | -11.2 % | B |
| nand2_1 | B | 0.002021 | 0.001996 | 0.002021 | 0.002324 | -13.0 % | A |


## Worst side vectors (default timing group)

Largest mean delay over the table; where grids disagree all winners are listed.

| cell | arc | side vectors | worst |
|---|---|---|---|
| a21oi_1 | B1->Y negative_unate | 3 | A1&!A2 |
| o2bb2a_2 | A1_N->X negative_unate | 3 | A2_N&B1&!B2 |
| o2bb2a_2 | A2_N->X negative_unate | 3 | A1_N&B1&!B2 |
| o2bb2a_2 | B1->X positive_unate | 3 | !A1_N&A2_N&!B2 |
| o2bb2a_2 | B2->X positive_unate | 3 | !A1_N&A2_N&!B1 |
| mux2i_1 | A0->Y negative_unate | 2 | A1&!S |
| mux2i_1 | A1->Y negative_unate | 2 | A0&S |
| fa_1 | A->COUT positive_unate | 2 | !B&CIN |
| fa_1 | B->COUT positive_unate | 2 | !A&CIN |
| fa_1 | CIN->COUT positive_unate | 2 | !A&B |
| fa_1 | A->SUM positive_unate | 2 | !B&!CIN |
| fa_1 | A->SUM negative_unate | 2 | !B&CIN |
| fa_1 | B->SUM positive_unate | 2 | !A&!CIN |
| fa_1 | B->SUM negative_unate | 2 | !A&CIN |
| fa_1 | CIN->SUM positive_unate | 2 | !A&!B |
| fa_1 | CIN->SUM negative_unate | 2 | !A&B |
| maj3_1 | A->X positive_unate | 2 | B&!C |
| maj3_1 | B->X positive_unate | 2 | !A&C |
| maj3_1 | C->X positive_unate | 2 | !A&B |
