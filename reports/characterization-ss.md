<!-- piecegrid run: command `make study JOBS=6 (run as: python -m piecegrid study -j 6 --corners tt,ss,ff --netlists plain,extracted)`; commit 09a8209; date 2026-12-17T22:54Z -->
# What piecegrid measured at ss

ngspice points behind these results: 50610, 4.00 h of ngspice process time; simulated in this run: 0 in 0 processes, the rest from the cache; wall time 1772.1 s.

Header from sky130_fd_sc_hd__ss_100C_1v60.lib: time 1ns, capacitance 1 pf, delay at 50/50 %, transition 20-80 %, slew_derate_from_library 1, max_transition 1.5.

Shipped values are the kit's tt Liberty, shown only for comparison.

## Outputs

max_capacitance: the load at which the worst output transition (input slew 0.01 ns or max_transition) reaches max_transition.

| cell | output | function (from DC runs) | max_capacitance | shipped | diff | arcs |
|---|---|---|---|---|---|---|
| a21oi_1 | Y | `(!A1&!B1) | (!A2&!B1)` | 0.04879 | 0.04487 | +8.7 % | 5 |
| o2bb2a_2 | X | `(!A1_N&B2) | (!A2_N&B2) | (!A1_N&B1) | (!A2_N&B1)` | 0.2078 | 0.1849 | +12.3 % | 12 |
| mux2i_1 | Y | `(!A0&!A1) | (!A0&!S) | (!A1&S)` | 0.04795 | 0.03938 | +21.8 % | 6 |
| fa_1 | COUT | `(B&CIN) | (A&CIN) | (A&B)` | 0.1037 | 0.1007 | +3.0 % | 6 |
| fa_1 | SUM | `(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)` | 0.1037 | 0.0998 | +3.9 % | 12 |
| xnor2_4 | Y | `(!A&!B) | (A&B)` | 0.1944 | 0.1328 | +46.4 % | 4 |
| nand3b_1 | Y | `!B | !C | A_N` | 0.08342 | 0.0641 | +30.1 % | 3 |
| maj3_1 | X | `(B&C) | (A&C) | (A&B)` | 0.1038 | 0.09706 | +7.0 % | 6 |
| clkinv_8 | Y | `!A` | 1.04 | 0.8368 | +24.2 % | 1 |
| buf_1 | X | `A` | 0.08109 | 0.08149 | -0.5 % | 1 |
| nand2_1 | Y | `!A | !B` | 0.1031 | 0.09339 | +10.4 % | 2 |


## Input pins

Charge drawn from the input source over each edge / VDD, at input_net_transition 0.1 ns and 0.005 pF on the output; worst side vector kept; capacitance = max(rise, fall).

| cell | pin | rise_capacitance | fall_capacitance | capacitance | shipped | diff | worst vector (rise) |
|---|---|---|---|---|---|---|---|
| a21oi_1 | A1 | 0.00197 | 0.001987 | 0.001987 | 0.002364 | -15.9 % | A2&!B1 |
| a21oi_1 | A2 | 0.00194 | 0.001922 | 0.00194 | 0.002335 | -16.9 % | A1&!B1 |
| a21oi_1 | B1 | 0.002005 | 0.002005 | 0.002005 | 0.002333 | -14.1 % | A1&!A2 |
| o2bb2a_2 | A1_N | 0.001263 | 0.001243 | 0.001263 | 0.001629 | -22.4 % | A2_N&B1&B2 |
| o2bb2a_2 | A2_N | 0.001287 | 0.001287 | 0.001287 | 0.001716 | -25.0 % | A1_N&B1&B2 |
| o2bb2a_2 | B1 | 0.001241 | 0.001225 | 0.001241 | 0.00169 | -26.6 % | !A1_N&A2_N&!B2 |
| o2bb2a_2 | B2 | 0.001262 | 0.001229 | 0.001262 | 0.001852 | -31.8 % | !A1_N&!A2_N&!B1 |
| mux2i_1 | A0 | 0.002005 | 0.002004 | 0.002005 | 0.002225 | -9.9 % | A1&!S |
| mux2i_1 | A1 | 0.002005 | 0.002004 | 0.002005 | 0.002274 | -11.8 % | A0&S |
| mux2i_1 | S | 0.003945 | 0.003931 | 0.003945 | 0.004666 | -15.4 % | !A0&A1 |
| fa_1 | A | 0.003745 | 0.003727 | 0.003745 | 0.006499 | -42.4 % | !B&!CIN |
| fa_1 | B | 0.003579 | 0.003576 | 0.003579 | 0.005852 | -38.8 % | !A&CIN |
| fa_1 | CIN | 0.00272 | 0.002681 | 0.00272 | 0.004398 | -38.2 % | !A&!B |
| xnor2_4 | A | 0.01489 | 0.01487 | 0.01489 | 0.01695 | -12.1 % | B |
| xnor2_4 | B | 0.01354 | 0.01349 | 0.01354 | 0.01619 | -16.4 % | !A |
| nand3b_1 | A_N | 0.001044 | 0.001044 | 0.001044 | 0.001305 | -20.0 % | B&C |
| nand3b_1 | B | 0.001974 | 0.001944 | 0.001974 | 0.00233 | -15.3 % | !A_N&C |
| nand3b_1 | C | 0.00197 | 0.001937 | 0.00197 | 0.002338 | -15.7 % | !A_N&B |
| maj3_1 | A | 0.001908 | 0.001887 | 0.001908 | 0.002632 | -27.5 % | B&!C |
| maj3_1 | B | 0.002072 | 0.002055 | 0.002072 | 0.002445 | -15.3 % | A&!C |
| maj3_1 | C | 0.002022 | 0.001989 | 0.002022 | 0.002959 | -31.7 % | !A&B |
| clkinv_8 | A | 0.01758 | 0.01758 | 0.01758 | 0.02036 | -13.6 % | - |
| buf_1 | A | 0.001595 | 0.001594 | 0.001595 | 0.002061 | -22.6 % | - |
| nand2_1 | A | 0.002005 | 0.002005 | 0.002005 | 0.002316 | -13.4 % | B |
| nand2_1 | B | 0.001975 | 0.001943 | 0.001975 | 0.002327 | -15.1 % | A |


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
