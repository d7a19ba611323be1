<!-- piecegrid run: command `make study JOBS=6 (run as: python -m piecegrid study -j 6 --corners tt,ss,ff --netlists plain,extracted)`; commit 09a8209; date 2026-12-17T22:54Z -->
# What piecegrid measured at ff

ngspice points behind these results: 73172, 7.86 h of ngspice process time; simulated in this run: 0 in 0 processes, the rest from the cache; wall time 2402.1 s.

Header from sky130_fd_sc_hd__ff_n40C_1v95.lib: time 1ns, capacitance 1 pf, delay at 50/50 %, transition 20-80 %, slew_derate_from_library 1, max_transition 1.5.

Shipped values are the kit's tt Liberty, shown only for comparison.

## Outputs

max_capacitance: the load at which the worst output transition (input slew 0.01 ns or max_transition) reaches max_transition.

| cell | output | function (from DC runs) | max_capacitance | shipped | diff | arcs |
|---|---|---|---|---|---|---|
| a21oi_1 | Y | `(!A1&!B1) | (!A2&!B1)` | 0.08099 | 0.1016 | -20.3 % | 5 |
| o2bb2a_2 | X | `(!A1_N&B2) | (!A2_N&B2) | (!A1_N&B1) | (!A2_N&B1)` | 0.3081 | 0.39 | -21.0 % | 12 |
| mux2i_1 | Y | `(!A0&!A1) | (!A0&!S) | (!A1&S)` | 0.07917 | 0.09889 | -19.9 % | 6 |
| fa_1 | COUT | `(B&CIN) | (A&CIN) | (A&B)` | 0.1533 | 0.2051 | -25.3 % | 6 |
| fa_1 | SUM | `(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)` | 0.1532 | 0.2042 | -25.0 % | 12 |
| xnor2_4 | Y | `(!A&!B) | (A&B)` | 0.3231 | 0.2811 | +15.0 % | 4 |
| nand3b_1 | Y | `!B | !C | A_N` | 0.1477 | 0.1914 | -22.8 % | 3 |
| maj3_1 | X | `(B&C) | (A&C) | (A&B)` | 0.1532 | 0.2069 | -26.0 % | 6 |
| clkinv_8 | Y | `!A` | 1.808 | 1.772 | +2.1 % | 1 |
| buf_1 | X | `A` | 0.1343 | 0.1749 | -23.2 % | 1 |
| nand2_1 | Y | `!A | !B` | 0.1493 | 0.2216 | -32.6 % | 2 |


## Input pins

Charge drawn from the input source over each edge / VDD, at input_net_transition 0.1 ns and 0.005 pF on the output; worst side vector kept; capacitance = max(rise, fall).

| cell | pin | rise_capacitance | fall_capacitance | capacitance | shipped | diff | worst vector (rise) |
|---|---|---|---|---|---|---|---|
| a21oi_1 | A1 | 0.002634 | 0.002653 | 0.002653 | 0.002361 | +12.4 % | A2&!B1 |
| a21oi_1 | A2 | 0.002398 | 0.002393 | 0.002398 | 0.002316 | +3.6 % | A1&!B1 |
| a21oi_1 | B1 | 0.002604 | 0.002603 | 0.002604 | 0.002368 | +10.0 % | !A1&A2 |
| o2bb2a_2 | A1_N | 0.001696 | 0.001683 | 0.001696 | 0.001688 | +0.5 % | A2_N&B1&!B2 |
| o2bb2a_2 | A2_N | 0.00201 | 0.00201 | 0.00201 | 0.00182 | +10.4 % | A1_N&!B1&B2 |
| o2bb2a_2 | B1 | 0.001845 | 0.001828 | 0.001845 | 0.001766 | +4.5 % | !A1_N&!A2_N&!B2 |
| o2bb2a_2 | B2 | 0.0022 | 0.002168 | 0.0022 | 0.001946 | +13.1 % | !A1_N&A2_N&!B1 |
| mux2i_1 | A0 | 0.00248 | 0.002478 | 0.00248 | 0.002211 | +12.2 % | A1&!S |
| mux2i_1 | A1 | 0.002715 | 0.00272 | 0.00272 | 0.002268 | +19.9 % | !A0&S |
| mux2i_1 | S | 0.005026 | 0.005017 | 0.005026 | 0.004685 | +7.3 % | !A0&A1 |
| fa_1 | A | 0.00773 | 0.007694 | 0.00773 | 0.006988 | +10.6 % | !B&CIN |
| fa_1 | B | 0.006571 | 0.006583 | 0.006583 | 0.006266 | +5.1 % | A&!CIN |
| fa_1 | CIN | 0.005144 | 0.005161 | 0.005161 | 0.004675 | +10.4 % | !A&!B |
| xnor2_4 | A | 0.01787 | 0.01781 | 0.01787 | 0.01664 | +7.4 % | B |
| xnor2_4 | B | 0.01693 | 0.01707 | 0.01707 | 0.01581 | +8.0 % | A |
| nand3b_1 | A_N | 0.001532 | 0.001532 | 0.001532 | 0.001465 | +4.6 % | B&C |
| nand3b_1 | B | 0.002463 | 0.002443 | 0.002463 | 0.002327 | +5.8 % | !A_N&C |
| nand3b_1 | C | 0.002419 | 0.002397 | 0.002419 | 0.002324 | +4.1 % | !A_N&B |
| maj3_1 | A | 0.003036 | 0.003021 | 0.003036 | 0.002879 | +5.5 % | B&!C |
| maj3_1 | B | 0.003075 | 0.003062 | 0.003075 | 0.002707 | +13.6 % | !A&C |
| maj3_1 | C | 0.003603 | 0.003579 | 0.003603 | 0.003193 | +12.8 % | !A&B |
| clkinv_8 | A | 0.0224 | 0.0224 | 0.0224 | 0.02015 | +11.2 % | - |
| buf_1 | A | 0.00227 | 0.00227 | 0.00227 | 0.002164 | +4.9 % | - |
| nand2_1 | A | 0.002521 | 0.002522 | 0.002522 | 0.002323 | +8.5 % | B |
| nand2_1 | B | 0.00246 | 0.002439 | 0.00246 | 0.002321 | +6.0 % | A |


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
