<!-- piecegrid run: command `make study JOBS=6 (run as: python -m piecegrid study -j 6 --corners tt,ss,ff --netlists plain,extracted)`; commit 09a8209; date 2026-12-17T22:54Z -->
# What piecegrid measured at ff

ngspice points behind these results: 73284, 7.09 h of ngspice process time; simulated in this run: 0 in 0 processes, the rest from the cache; wall time 2533.9 s.

Header from sky130_fd_sc_hd__ff_n40C_1v95.lib: time 1ns, capacitance 1 pf, delay at 50/50 %, transition 20-80 %, slew_derate_from_library 1, max_transition 1.5.

Shipped values are the kit's tt Liberty, shown only for comparison.

## Outputs

max_capacitance: the load at which the worst output transition (input slew 0.01 ns or max_transition) reaches max_transition.

| cell | output | function (from DC runs) | max_capacitance | shipped | diff | arcs |
|---|---|---|---|---|---|---|
| a21oi_1 | Y | `(!A1&!B1) | (!A2&!B1)` | 0.08195 | 0.1016 | -19.4 % | 5 |
| o2bb2a_2 | X | `(!A1_N&B2) | (!A2_N&B2) | (!A1_N&B1) | (!A2_N&B1)` | 0.3088 | 0.39 | -20.8 % | 12 |
| mux2i_1 | Y | `(!A0&!A1) | (!A0&!S) | (!A1&S)` | 0.08111 | 0.09889 | -18.0 % | 6 |
| fa_1 | COUT | `(B&CIN) | (A&CIN) | (A&B)` | 0.1541 | 0.2051 | -24.8 % | 6 |
| fa_1 | SUM | `(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)` | 0.1541 | 0.2042 | -24.5 % | 12 |
| xnor2_4 | Y | `(!A&!B) | (A&B)` | 0.3273 | 0.2811 | +16.4 % | 4 |
| nand3b_1 | Y | `!B | !C | A_N` | 0.1493 | 0.1914 | -22.0 % | 3 |
| maj3_1 | X | `(B&C) | (A&C) | (A&B)` | 0.1541 | 0.2069 | -25.5 % | 6 |
| clkinv_8 | Y | `!A` | 1.813 | 1.772 | +2.3 % | 1 |
| buf_1 | X | `A` | 0.135 | 0.1749 | -22.8 % | 1 |
| nand2_1 | Y | `!A | !B` | 0.1502 | 0.2216 | -32.2 % | 2 |


## Input pins

Charge drawn from the input source over each edge / VDD, at input_net_transition 0.1 ns and 0.005 pF on the output; worst side vector kept; capacitance = max(rise, fall).

| cell | pin | rise_capacitance | fall_capacitance | capacitance | shipped | diff | worst vector (rise) |
|---|---|---|---|---|---|---|---|
| a21oi_1 | A1 | 0.002059 | 0.00207 | 0.00207 | 0.002361 | -12.3 % | A2&!B1 |
| a21oi_1 | A2 | 0.002021 | 0.002008 | 0.002021 | 0.002316 | -12.8 % | A1&!B1 |
| a21oi_1 | B1 | 0.002094 | 0.002094 | 0.002094 | 0.002368 | -11.6 % | !A1&!A2 |
| o2bb2a_2 | A1_N | 0.001339 | 0.001326 | 0.001339 | 0.001688 | -20.7 % | A2_N&!B1&B2 |
| o2bb2a_2 | A2_N | 0.001366 | 0.001366 | 0.001366 | 0.00182 | -25.0 % | A1_N&!B1&B2 |
| o2bb2a_2 | B1 | 0.001317 | 0.00131 | 0.001317 | 0.001766 | -25.4 % | !A1_N&!A2_N&!B2 |
| o2bb2a_2 | B2 | 0.001339 | 0.001321 | 0.001339 | 0.001946 | -31.2 % | !A1_N&A2_N&!B1 |
| mux2i_1 | A0 | 0.002094 | 0.002092 | 0.002094 | 0.002211 | -5.3 % | A1&!S |
| mux2i_1 | A1 | 0.002094 | 0.002092 | 0.002094 | 0.002268 | -7.7 % | A0&S |
| mux2i_1 | S | 0.004116 | 0.004105 | 0.004116 | 0.004685 | -12.1 % | !A0&A1 |
| fa_1 | A | 0.004052 | 0.004042 | 0.004052 | 0.006988 | -42.0 % | !B&!CIN |
| fa_1 | B | 0.003837 | 0.003846 | 0.003846 | 0.006266 | -38.6 % | !A&CIN |
| fa_1 | CIN | 0.002912 | 0.002911 | 0.002912 | 0.004675 | -37.7 % | !A&!B |
| xnor2_4 | A | 0.01556 | 0.01554 | 0.01556 | 0.01664 | -6.5 % | B |
| xnor2_4 | B | 0.01394 | 0.014 | 0.014 | 0.01581 | -11.4 % | !A |
| nand3b_1 | A_N | 0.001128 | 0.001128 | 0.001128 | 0.001465 | -23.0 % | B&C |
| nand3b_1 | B | 0.002056 | 0.002036 | 0.002056 | 0.002327 | -11.7 % | !A_N&C |
| nand3b_1 | C | 0.002051 | 0.002029 | 0.002051 | 0.002324 | -11.7 % | !A_N&B |
| maj3_1 | A | 0.00207 | 0.002052 | 0.00207 | 0.002879 | -28.1 % | B&!C |
| maj3_1 | B | 0.002249 | 0.002236 | 0.002249 | 0.002707 | -16.9 % | !A&C |
| maj3_1 | C | 0.002191 | 0.002166 | 0.002191 | 0.003193 | -31.4 % | !A&B |
| clkinv_8 | A | 0.01823 | 0.01823 | 0.01823 | 0.02015 | -9.5 % | - |
| buf_1 | A | 0.001675 | 0.001676 | 0.001676 | 0.002164 | -22.6 % | - |
| nand2_1 | A | 0.002094 | 0.002094 | 0.002094 | 0.002323 | -9.9 % | B |
| nand2_1 | B | 0.002055 | 0.002034 | 0.002055 | 0.002321 | -11.4 % | A |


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
