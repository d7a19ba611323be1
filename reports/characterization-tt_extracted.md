<!-- piecegrid run: command `make study JOBS=6 (run as: python -m piecegrid study -j 6 --corners tt,ss,ff --netlists plain,extracted)`; commit 09a8209; date 2026-12-17T22:54Z -->
# What piecegrid measured at tt

ngspice points behind these results: 49314, 7.11 h of ngspice process time; simulated in this run: 37863 in 1657 processes, the rest from the cache; wall time 4222.0 s.

Header from sky130_fd_sc_hd__tt_025C_1v80.lib: time 1ns, capacitance 1 pf, delay at 50/50 %, transition 20-80 %, slew_derate_from_library 1, max_transition 1.5.

Shipped values are the kit's tt Liberty, shown only for comparison.

## Outputs

max_capacitance: the load at which the worst output transition (input slew 0.01 ns or max_transition) reaches max_transition.

| cell | output | function (from DC runs) | max_capacitance | shipped | diff | arcs |
|---|---|---|---|---|---|---|
| a21oi_1 | Y | `(!A1&!B1) | (!A2&!B1)` | 0.06851 | 0.07417 | -7.6 % | 5 |
| o2bb2a_2 | X | `(!A1_N&B2) | (!A2_N&B2) | (!A1_N&B1) | (!A2_N&B1)` | 0.2835 | 0.2948 | -3.8 % | 12 |
| mux2i_1 | Y | `(!A0&!A1) | (!A0&!S) | (!A1&S)` | 0.06657 | 0.06867 | -3.1 % | 6 |
| fa_1 | COUT | `(B&CIN) | (A&CIN) | (A&B)` | 0.1409 | 0.1566 | -10.0 % | 6 |
| fa_1 | SUM | `(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)` | 0.1409 | 0.1557 | -9.5 % | 12 |
| xnor2_4 | Y | `(!A&!B) | (A&B)` | 0.2732 | 0.2115 | +29.2 % | 4 |
| nand3b_1 | Y | `!B | !C | A_N` | 0.1375 | 0.1437 | -4.4 % | 3 |
| maj3_1 | X | `(B&C) | (A&C) | (A&B)` | 0.1409 | 0.1557 | -9.5 % | 6 |
| clkinv_8 | Y | `!A` | 1.691 | 1.382 | +22.4 % | 1 |
| buf_1 | X | `A` | 0.1123 | 0.13 | -13.7 % | 1 |
| nand2_1 | Y | `!A | !B` | 0.1391 | 0.1666 | -16.6 % | 2 |


## Input pins

Charge drawn from the input source over each edge / VDD, at input_net_transition 0.1 ns and 0.005 pF on the output; worst side vector kept; capacitance = max(rise, fall).

| cell | pin | rise_capacitance | fall_capacitance | capacitance | shipped | diff | worst vector (rise) |
|---|---|---|---|---|---|---|---|
| a21oi_1 | A1 | 0.002595 | 0.00262 | 0.00262 | 0.002352 | +11.4 % | A2&!B1 |
| a21oi_1 | A2 | 0.002363 | 0.002359 | 0.002363 | 0.002321 | +1.8 % | A1&!B1 |
| a21oi_1 | B1 | 0.002566 | 0.002566 | 0.002566 | 0.002323 | +10.5 % | !A1&A2 |
| o2bb2a_2 | A1_N | 0.001663 | 0.001647 | 0.001663 | 0.001665 | -0.1 % | A2_N&B1&B2 |
| o2bb2a_2 | A2_N | 0.001975 | 0.001975 | 0.001975 | 0.001754 | +12.6 % | A1_N&!B1&B2 |
| o2bb2a_2 | B1 | 0.001812 | 0.001789 | 0.001812 | 0.001722 | +5.2 % | !A1_N&!A2_N&!B2 |
| o2bb2a_2 | B2 | 0.002168 | 0.002123 | 0.002168 | 0.001881 | +15.2 % | !A1_N&!A2_N&!B1 |
| mux2i_1 | A0 | 0.002442 | 0.002441 | 0.002442 | 0.002207 | +10.7 % | A1&!S |
| mux2i_1 | A1 | 0.002676 | 0.002689 | 0.002689 | 0.00226 | +19.0 % | !A0&S |
| mux2i_1 | S | 0.004954 | 0.004943 | 0.004954 | 0.004653 | +6.5 % | !A0&A1 |
| fa_1 | A | 0.007594 | 0.007551 | 0.007594 | 0.006729 | +12.8 % | !B&CIN |
| fa_1 | B | 0.006449 | 0.006463 | 0.006463 | 0.006026 | +7.3 % | !A&CIN |
| fa_1 | CIN | 0.005056 | 0.005049 | 0.005056 | 0.004523 | +11.8 % | !A&!B |
| xnor2_4 | A | 0.01762 | 0.01752 | 0.01762 | 0.01677 | +5.1 % | B |
| xnor2_4 | B | 0.01677 | 0.01684 | 0.01684 | 0.01593 | +5.7 % | !A |
| nand3b_1 | A_N | 0.001494 | 0.001494 | 0.001494 | 0.001377 | +8.5 % | B&C |
| nand3b_1 | B | 0.002429 | 0.002404 | 0.002429 | 0.002325 | +4.5 % | !A_N&C |
| nand3b_1 | C | 0.002385 | 0.002358 | 0.002385 | 0.00233 | +2.4 % | !A_N&B |
| maj3_1 | A | 0.002965 | 0.002948 | 0.002965 | 0.002745 | +8.0 % | B&!C |
| maj3_1 | B | 0.002996 | 0.002981 | 0.002996 | 0.002538 | +18.0 % | A&!C |
| maj3_1 | C | 0.003528 | 0.0035 | 0.003528 | 0.003052 | +15.6 % | !A&B |
| clkinv_8 | A | 0.02215 | 0.02215 | 0.02215 | 0.02021 | +9.6 % | - |
| buf_1 | A | 0.002235 | 0.002235 | 0.002235 | 0.002103 | +6.3 % | - |
| nand2_1 | A | 0.002484 | 0.002484 | 0.002484 | 0.002315 | +7.3 % | B |
| nand2_1 | B | 0.002426 | 0.0024 | 0.002426 | 0.002324 | +4.4 % | A |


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
