<!-- piecegrid run: command `make study JOBS=6 (run as: python -m piecegrid study -j 6 --corners tt,ss,ff --netlists plain,extracted)`; commit 09a8209; date 2026-12-17T22:54Z -->
# What piecegrid measured at ss

ngspice points behind these results: 48713, 4.51 h of ngspice process time; simulated in this run: 44799 in 1961 processes, the rest from the cache; wall time 5933.1 s.

Header from sky130_fd_sc_hd__ss_100C_1v60.lib: time 1ns, capacitance 1 pf, delay at 50/50 %, transition 20-80 %, slew_derate_from_library 1, max_transition 1.5.

Shipped values are the kit's tt Liberty, shown only for comparison.

## Outputs

max_capacitance: the load at which the worst output transition (input slew 0.01 ns or max_transition) reaches max_transition.

| cell | output | function (from DC runs) | max_capacitance | shipped | diff | arcs |
|---|---|---|---|---|---|---|
| a21oi_1 | Y | `(!A1&!B1) | (!A2&!B1)` | 0.04772 | 0.04487 | +6.3 % | 5 |
| o2bb2a_2 | X | `(!A1_N&B2) | (!A2_N&B2) | (!A1_N&B1) | (!A2_N&B1)` | 0.2066 | 0.1849 | +11.7 % | 12 |
| mux2i_1 | Y | `(!A0&!A1) | (!A0&!S) | (!A1&S)` | 0.04555 | 0.03938 | +15.7 % | 6 |
| fa_1 | COUT | `(B&CIN) | (A&CIN) | (A&B)` | 0.1026 | 0.1007 | +1.8 % | 6 |
| fa_1 | SUM | `(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)` | 0.1025 | 0.0998 | +2.7 % | 12 |
| xnor2_4 | Y | `(!A&!B) | (A&B)` | 0.1898 | 0.1328 | +43.0 % | 4 |
| nand3b_1 | Y | `!B | !C | A_N` | 0.08175 | 0.0641 | +27.5 % | 3 |
| maj3_1 | X | `(B&C) | (A&C) | (A&B)` | 0.1026 | 0.09706 | +5.7 % | 6 |
| clkinv_8 | Y | `!A` | 1.035 | 0.8368 | +23.7 % | 1 |
| buf_1 | X | `A` | 0.08025 | 0.08149 | -1.5 % | 1 |
| nand2_1 | Y | `!A | !B` | 0.1019 | 0.09339 | +9.2 % | 2 |


## Input pins

Charge drawn from the input source over each edge / VDD, at input_net_transition 0.1 ns and 0.005 pF on the output; worst side vector kept; capacitance = max(rise, fall).

| cell | pin | rise_capacitance | fall_capacitance | capacitance | shipped | diff | worst vector (rise) |
|---|---|---|---|---|---|---|---|
| a21oi_1 | A1 | 0.002543 | 0.002573 | 0.002573 | 0.002364 | +8.9 % | A2&!B1 |
| a21oi_1 | A2 | 0.002315 | 0.00231 | 0.002315 | 0.002335 | -0.9 % | A1&!B1 |
| a21oi_1 | B1 | 0.002514 | 0.002514 | 0.002514 | 0.002333 | +7.8 % | !A1&A2 |
| o2bb2a_2 | A1_N | 0.00162 | 0.0016 | 0.00162 | 0.001629 | -0.6 % | A2_N&B1&!B2 |
| o2bb2a_2 | A2_N | 0.001931 | 0.001932 | 0.001932 | 0.001716 | +12.6 % | A1_N&!B1&B2 |
| o2bb2a_2 | B1 | 0.001767 | 0.001739 | 0.001767 | 0.00169 | +4.6 % | !A1_N&!A2_N&!B2 |
| o2bb2a_2 | B2 | 0.002123 | 0.002066 | 0.002123 | 0.001852 | +14.6 % | !A1_N&!A2_N&!B1 |
| mux2i_1 | A0 | 0.002392 | 0.002391 | 0.002392 | 0.002225 | +7.5 % | A1&!S |
| mux2i_1 | A1 | 0.002624 | 0.002643 | 0.002643 | 0.002274 | +16.2 % | !A0&S |
| mux2i_1 | S | 0.004855 | 0.004844 | 0.004855 | 0.004666 | +4.0 % | !A0&A1 |
| fa_1 | A | 0.00742 | 0.007372 | 0.00742 | 0.006499 | +14.2 % | !B&CIN |
| fa_1 | B | 0.006308 | 0.006313 | 0.006313 | 0.005852 | +7.9 % | !A&CIN |
| fa_1 | CIN | 0.004951 | 0.004914 | 0.004951 | 0.004398 | +12.6 % | !A&!B |
| xnor2_4 | A | 0.01724 | 0.01713 | 0.01724 | 0.01695 | +1.7 % | B |
| xnor2_4 | B | 0.01653 | 0.01653 | 0.01653 | 0.01619 | +2.1 % | !A |
| nand3b_1 | A_N | 0.001448 | 0.001448 | 0.001448 | 0.001305 | +10.9 % | B&C |
| nand3b_1 | B | 0.00238 | 0.002351 | 0.00238 | 0.00233 | +2.2 % | !A_N&C |
| nand3b_1 | C | 0.002337 | 0.002305 | 0.002337 | 0.002338 | -0.0 % | !A_N&B |
| maj3_1 | A | 0.002876 | 0.002856 | 0.002876 | 0.002632 | +9.3 % | B&!C |
| maj3_1 | B | 0.002901 | 0.002882 | 0.002901 | 0.002445 | +18.6 % | !A&C |
| maj3_1 | C | 0.003436 | 0.003401 | 0.003436 | 0.002959 | +16.1 % | !A&B |
| clkinv_8 | A | 0.02175 | 0.02175 | 0.02175 | 0.02036 | +6.8 % | - |
| buf_1 | A | 0.002189 | 0.002189 | 0.002189 | 0.002061 | +6.2 % | - |
| nand2_1 | A | 0.002433 | 0.002432 | 0.002433 | 0.002316 | +5.0 % | B |
| nand2_1 | B | 0.002378 | 0.002346 | 0.002378 | 0.002327 | +2.2 % | A |


## Worst side vectors (default timing group)

Largest mean delay over the table; where grids disagree all winners are listed.

| cell | arc | side vectors | worst |
|---|---|---|---|
| a21oi_1 | B1->Y negative_unate | 3 | A1&!A2 |
| o2bb2a_2 | A1_N->X negative_unate | 3 | A2_N&B1&!B2 |
| o2bb2a_2 | A2_N->X negative_unate | 3 | A1_N&B1&!B2 |
| o2bb2a_2 | B1->X positive_unate | 3 | !A1_N&A2_N&!B2, A1_N&!A2_N&!B2 |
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
