# Magic-extracted netlists against the kit's shipped tt tables

Issue 13, extraction part. Magic 8.3.629, Netgen (kit `sky130A_setup.tcl`), ngspice, the kit's
`libs.tech/combined` models at tt. All ten cells of the study set extract and pass Netgen LVS against the
kit's plain netlist (devices, W/L, connectivity) with both methods.

```sh
.venv/bin/python -m piecegrid extract --method c  --out build/extracted    # -> build/extracted/extracted_c.spice
.venv/bin/python -m piecegrid extract --method rc --out build/extracted    # -> build/extracted/extracted_rc.spice
.venv/bin/python -m piecegrid.extract.shipped -j 3 --cache build/cache                                         # plain
.venv/bin/python -m piecegrid.extract.shipped -j 3 --cache build/cache --netlist build/extracted/extracted_c.spice
.venv/bin/python -m piecegrid.extract.shipped -j 3 --cache build/cache --netlist build/extracted/extracted_rc.spice
```

`piecegrid.extract.shipped` uses the study's own machinery (Characterizer, `study.plan_evaluation`,
`compare.Block`): the default arc of each timing group (worst side vector on the 9x9 log/log grid, as
`make study`), the shipped 7x7 index points, error = (shipped - ngspice) / max(|ngspice|, 0.01 ns), all four
tables. On the plain netlist it reproduces the committed study's figures exactly (pooled cell_fall 24.17 %,
cell_rise 17.81 %, fall_transition 18.63 %, rise_transition 9.65 %; per cell and table as in
build/study/report.md).

## Median |error| against the shipped tables, per cell (signed median in brackets)

Positive signed: the shipped table is slower than our ngspice run.

| cell | n | plain | C only | R+C corrected | R+C as Magic wrote it |
|---|---|---|---|---|---|
| a21oi_1 | 588 | 6.4 (+5.4) | 5.3 (-5.1) | 12.4 (-12.4) | 14.7 (-14.7) |
| buf_1 | 196 | 11.9 (+7.2) | 9.1 (-9.1) | 12.1 (-12.1) | 11.9 (-11.9) |
| clkinv_8 | 196 | 22.4 (+22.4) | 9.6 (+9.6) | 1.9 (+0.2) | 3.5 (-3.5) |
| fa_1 | 1764 | 25.8 (+25.8) | 6.6 (-6.2) | 10.3 (-10.3) | 9.8 (-9.8) |
| maj3_1 | 588 | 20.7 (+20.7) | 5.1 (-4.8) | 8.8 (-8.8) | 8.2 (-8.0) |
| mux2i_1 | 784 | 10.7 (+10.4) | 6.3 (-2.9) | 12.6 (-12.0) | 13.1 (-12.6) |
| nand2_1 | 392 | 8.1 (-1.9) | 8.2 (-8.0) | 12.3 (-12.2) | 16.6 (-16.6) |
| nand3b_1 | 588 | 8.8 (+4.3) | 9.4 (-9.4) | 14.2 (-14.2) | 16.1 (-16.1) |
| o2bb2a_2 | 784 | 19.9 (+19.9) | 2.9 (+0.0) | 8.5 (-8.5) | 8.6 (-8.6) |
| xnor2_4 | 784 | 38.9 (+38.9) | 16.6 (+16.5) | 5.0 (-4.6) | 6.0 (-5.8) |
| pooled | 6664 | 18.5 (+18.5) | 6.5 (-3.9) | 10.0 (-9.8) | 10.8 (-10.7) |

Per table, pooled: plain cell_rise 17.8, cell_fall 24.2, rise_transition 9.6, fall_transition 18.6 %;
C only 6.7, 5.5, 8.5, 5.4 %; R+C corrected 9.9, 7.6, 16.6, 9.5 %; R+C as written 10.1, 6.8, 17.7, 10.0 %.

Cost (ngspice points, wall time at -j 3 on a shared 8-core machine): plain 6490 points 1035 s,
C only 6923 points 923 s, R+C 6865 points 1579 s (as written: 6841 points, 1728 s).

"R+C as Magic wrote it" is Magic's R netlist with only ports and names conformed (no capacitance
correction), simulated once for this comparison (`build/extracted/raw/`, not a library method).

## Input pin capacitance against the shipped value

| cell | pin | shipped pF | plain | C only | R+C corrected | R+C as written |
|---|---|---|---|---|---|---|
| a21oi_1 | A1 | 0.00235 | -14.1 % | +10.3 % | +9.2 % | +23.9 % |
| a21oi_1 | A2 | 0.00232 | -14.4 % | +1.8 % | +0.8 % | +9.1 % |
| a21oi_1 | B1 | 0.00232 | -11.5 % | +10.5 % | +10.5 % | +21.7 % |
| o2bb2a_2 | A1_N | 0.00167 | -21.5 % | -0.1 % | +4.0 % | +16.5 % |
| o2bb2a_2 | A2_N | 0.00175 | -24.1 % | +12.6 % | +5.0 % | +18.5 % |
| o2bb2a_2 | B1 | 0.00172 | -25.4 % | +5.2 % | +3.0 % | +19.7 % |
| o2bb2a_2 | B2 | 0.00188 | -30.6 % | +15.2 % | +5.5 % | +21.8 % |
| mux2i_1 | A0 | 0.00221 | -6.8 % | +10.7 % | +10.7 % | +17.4 % |
| mux2i_1 | A1 | 0.00226 | -9.0 % | +18.4 % | +16.6 % | +26.1 % |
| mux2i_1 | S | 0.00465 | -13.1 % | +6.5 % | +2.2 % | +7.7 % |
| fa_1 | A | 0.00673 | -41.8 % | +12.9 % | +3.9 % | +29.3 % |
| fa_1 | B | 0.00603 | -38.2 % | +7.1 % | +6.2 % | +40.0 % |
| fa_1 | CIN | 0.00452 | -37.6 % | +11.8 % | +10.4 % | +42.0 % |
| xnor2_4 | A | 0.01677 | -8.9 % | +5.1 % | +3.4 % | +9.4 % |
| xnor2_4 | B | 0.01593 | -13.1 % | +6.5 % | +5.4 % | +11.6 % |
| nand3b_1 | A_N | 0.00138 | -20.8 % | +8.5 % | +2.3 % | +12.6 % |
| nand3b_1 | B | 0.00232 | -13.0 % | +4.5 % | +4.5 % | +12.8 % |
| nand3b_1 | C | 0.00233 | -13.4 % | +2.4 % | +2.4 % | +13.0 % |
| maj3_1 | A | 0.00275 | -27.3 % | +8.0 % | +2.1 % | +21.0 % |
| maj3_1 | B | 0.00254 | -14.6 % | +18.0 % | +11.4 % | +26.4 % |
| maj3_1 | C | 0.00305 | -30.7 % | +15.6 % | +8.4 % | +31.5 % |
| clkinv_8 | A | 0.02021 | -11.0 % | +9.6 % | +9.6 % | +19.9 % |
| buf_1 | A | 0.00210 | -22.0 % | +6.3 % | -2.6 % | +1.9 % |
| nand2_1 | A | 0.00231 | -11.2 % | +7.3 % | +7.3 % | +17.3 % |
| nand2_1 | B | 0.00232 | -13.0 % | +4.4 % | +4.4 % | +14.9 % |

## The R flow's capacitance (from build/extracted/extracted_rc.json)

Magic's R netlist keeps each net's coupling capacitors and also puts the net's whole capacitance to
substrate over its resistor nodes. Total capacitance per net, R netlist / C-only netlist of the same
extraction: signal ports 1.23-1.95x (median 1.55; nand2_1 Y 0.555 -> 1.046 fF, clkinv_8 Y 3.08 ->
6.01 fF), VPWR/VGND/VPB 1.13-1.74x (median 1.31), internal nets 0.77-1.32x (median 1.00); all nets but VNB
94.6 -> 126.8 fF. The corrected netlist scales each resistor net's capacitors to substrate so that its total
equals the C-only one (every net but VNB then matches). The correction moves the input pin capacitance
from +2 to +42 % above shipped to -3 to +17 %, and the pooled median from 10.8 to 10.0 %.

## Reading

* C only brings the pooled median from 18.5 % to 6.5 % and 9 of 10 cells within 10 % (xnor2_4 16.6 %,
  still faster than shipped: signed +16.5 %). Its pin capacitances are -0.1 to +18 % against shipped (plain: 7-42 % below).
* R+C (corrected) is best on the large cells (clkinv_8 1.9 %, xnor2_4 5.0 %) but makes every small cell
  slower than shipped (signed -8 to -14 %), pooled 10.0 %. As in the issue's probe: how the extraction is
  done decides the result.
* One method for the library: **C only**. Pooled 6.5 %, 9 of 10 cells within 10 %, every table's pooled
  median within the issue's 10 % bound (6.7, 5.5, 8.5, 5.4 %). R+C corrected: pooled 10.0 %, 4 of 10 cells
  within 10 % (clkinv_8, xnor2_4, o2bb2a_2, maj3_1), rise_transition 16.6 %. Not chosen per cell.
* The residual the issue describes (drive strength of the kit's netlist and models against the shipped
  characterisation) is not separated out here; xnor2_4's C-only +16.5 % is in the direction of the
  0.72-0.80 load-slope ratio the issue measured, and is not tuned away.
