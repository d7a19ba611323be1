# piecegrid release: every corner and netlist kind run

Shipped: the kit's shipped tables at their own index points against this project's ngspice, (shipped - ngspice) / max(|ngspice|, 0.01 ns), default timing groups. Release worst: the largest certified worst error of the release grid over the cells (validation runs no fit saw; 5 % rule).

Tracking k: the shipped corner's shipped/ngspice ratio over the same at tt (pooled median over the cell set, per netlist kind and table; piecegrid/tracking.py). The shipped ss tables are slower, and the ff tables mostly faster, than the kit's ss and ff models make the same netlists, by more than at tt and with the same sign on every cell: not a grid or netlist loss, so the median bound at ss and ff is read after k; the raw median is the column before it.

| corner | netlists | table | shipped median | shipped worst | tracking k | median after k | median bound | release worst | ngspice cost |
|---|---|---|---|---|---|---|---|---|---|
| tt | plain | cell_rise | 17.8 % | 121.4 % | 1.000 (this run) | 17.8 % | holds (≤ 25 %) | 4.64 % (10/10 cells certified) | 56185 points, 2.25 h ngspice, 109 min wall |
| tt | plain | cell_fall | 24.2 % | 991.4 % | 1.000 (this run) | 24.2 % | holds (≤ 25 %) | 4.64 % (10/10 cells certified) | 56185 points, 2.25 h ngspice, 109 min wall |
| tt | plain | rise_transition | 9.6 % | 95.9 % | 1.000 (this run) | 9.6 % | holds (≤ 25 %) | 4.64 % (10/10 cells certified) | 56185 points, 2.25 h ngspice, 109 min wall |
| tt | plain | fall_transition | 18.6 % | 136.5 % | 1.000 (this run) | 18.6 % | holds (≤ 25 %) | 4.64 % (10/10 cells certified) | 56185 points, 2.25 h ngspice, 109 min wall |
| ss | plain | cell_rise | 31.1 % | 296.9 % | 1.113 (this run) | 18.4 % | holds (≤ 25 %) | 4.99 % (10/10 cells certified) | 50299 points, 2.27 h ngspice, 104 min wall |
| ss | plain | cell_fall | 52.0 % | 7460.9 % | 1.224 (this run) | 24.4 % | holds (≤ 25 %) | 4.99 % (10/10 cells certified) | 50299 points, 2.27 h ngspice, 104 min wall |
| ss | plain | rise_transition | 18.3 % | 117.7 % | 1.097 (this run) | 9.5 % | holds (≤ 25 %) | 4.99 % (10/10 cells certified) | 50299 points, 2.27 h ngspice, 104 min wall |
| ss | plain | fall_transition | 41.5 % | 159.6 % | 1.193 (this run) | 18.7 % | holds (≤ 25 %) | 4.99 % (10/10 cells certified) | 50299 points, 2.27 h ngspice, 104 min wall |
| ff | plain | cell_rise | 16.3 % | 347.2 % | 0.838 (this run) | 19.2 % | holds (≤ 25 %) | 4.80 % (10/10 cells certified) | 77218 points, 3.54 h ngspice, 122 min wall |
| ff | plain | cell_fall | 11.0 % | 635.3 % | 0.852 (this run) | 24.8 % | holds (≤ 25 %) | 4.80 % (10/10 cells certified) | 77218 points, 3.54 h ngspice, 122 min wall |
| ff | plain | rise_transition | 18.1 % | 75.5 % | 0.835 (this run) | 11.8 % | holds (≤ 25 %) | 4.80 % (10/10 cells certified) | 77218 points, 3.54 h ngspice, 122 min wall |
| ff | plain | fall_transition | 12.9 % | 141.4 % | 0.928 (this run) | 19.0 % | holds (≤ 25 %) | 4.80 % (10/10 cells certified) | 77218 points, 3.54 h ngspice, 122 min wall |
| tt | extracted | cell_rise | 6.7 % | 34.1 % | 1.000 (this run) | 6.7 % | holds (≤ 10 %) | 4.48 % (10/10 cells certified) | 49307 points, 2.18 h ngspice, 99 min wall |
| tt | extracted | cell_fall | 5.5 % | 447.9 % | 1.000 (this run) | 5.5 % | holds (≤ 10 %) | 4.48 % (10/10 cells certified) | 49307 points, 2.18 h ngspice, 99 min wall |
| tt | extracted | rise_transition | 8.5 % | 27.2 % | 1.000 (this run) | 8.5 % | holds (≤ 10 %) | 4.48 % (10/10 cells certified) | 49307 points, 2.18 h ngspice, 99 min wall |
| tt | extracted | fall_transition | 5.4 % | 54.4 % | 1.000 (this run) | 5.4 % | holds (≤ 10 %) | 4.48 % (10/10 cells certified) | 49307 points, 2.18 h ngspice, 99 min wall |
| ss | extracted | cell_rise | 9.4 % | 126.7 % | 1.128 (this run) | 6.9 % | holds (≤ 10 %) | 4.96 % (10/10 cells certified) | 48536 points, 2.08 h ngspice, 96 min wall |
| ss | extracted | cell_fall | 22.9 % | 1574.7 % | 1.268 (this run) | 6.0 % | holds (≤ 10 %) | 4.96 % (10/10 cells certified) | 48536 points, 2.08 h ngspice, 96 min wall |
| ss | extracted | rise_transition | 5.4 % | 38.1 % | 1.139 (this run) | 7.9 % | holds (≤ 10 %) | 4.96 % (10/10 cells certified) | 48536 points, 2.08 h ngspice, 96 min wall |
| ss | extracted | fall_transition | 24.0 % | 65.7 % | 1.260 (this run) | 5.8 % | holds (≤ 10 %) | 4.96 % (10/10 cells certified) | 48536 points, 2.08 h ngspice, 96 min wall |
| ff | extracted | cell_rise | 18.3 % | 652.8 % | 0.850 (this run) | 8.4 % | holds (≤ 10 %) | 4.74 % (10/10 cells certified) | 72024 points, 3.49 h ngspice, 119 min wall |
| ff | extracted | cell_fall | 16.4 % | 931.5 % | 0.887 (this run) | 8.9 % | holds (≤ 10 %) | 4.74 % (10/10 cells certified) | 72024 points, 3.49 h ngspice, 119 min wall |
| ff | extracted | rise_transition | 21.1 % | 59.3 % | 0.853 (this run) | 10.4 % | MISSED (≤ 10 %) | 4.74 % (10/10 cells certified) | 72024 points, 3.49 h ngspice, 119 min wall |
| ff | extracted | fall_transition | 8.2 % | 69.8 % | 0.970 (this run) | 7.0 % | holds (≤ 10 %) | 4.74 % (10/10 cells certified) | 72024 points, 3.49 h ngspice, 119 min wall |


## Per cell at ss and ff: shipped median raw / after k (%)

| corner | netlists | cell | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| ss | plain | a21oi_1 | 10.1 / 6.2 | 39.1 / 13.6 | 10.5 / 3.4 | 27.1 / 7.6 |
| ss | plain | buf_1 | 34.5 / 20.9 | 24.3 / 5.1 | 5.1 / 9.3 | 33.3 / 11.8 |
| ss | plain | clkinv_8 | 34.8 / 21.2 | 30.1 / 7.7 | 36.0 / 24.0 | 23.6 / 5.6 |
| ss | plain | fa_1 | 42.9 / 28.4 | 61.7 / 32.1 | 13.8 / 6.4 | 47.4 / 23.5 |
| ss | plain | maj3_1 | 38.8 / 24.7 | 49.8 / 22.4 | 14.8 / 4.7 | 52.5 / 27.9 |
| ss | plain | mux2i_1 | 17.4 / 8.1 | 50.2 / 24.7 | 17.1 / 6.8 | 40.9 / 18.6 |
| ss | plain | nand2_1 | 3.6 / 12.0 | 37.8 / 12.6 | 6.2 / 9.5 | 30.1 / 9.1 |
| ss | plain | nand3b_1 | 16.2 / 7.0 | 36.3 / 11.4 | 17.7 / 7.3 | 31.1 / 9.9 |
| ss | plain | o2bb2a_2 | 44.1 / 29.5 | 54.4 / 26.2 | 23.4 / 12.5 | 35.0 / 13.2 |
| ss | plain | xnor2_4 | 49.8 / 34.6 | 59.2 / 30.1 | 42.0 / 29.4 | 61.0 / 35.0 |
| ff | plain | a21oi_1 | 15.5 / 14.0 | 10.0 / 17.4 | 18.0 / 11.6 | 6.5 / 8.6 |
| ff | plain | buf_1 | 19.0 / 8.1 | 4.5 / 22.7 | 20.5 / 6.9 | 5.6 / 13.9 |
| ff | plain | clkinv_8 | 13.4 / 35.4 | 20.2 / 40.9 | 5.4 / 26.2 | 25.7 / 35.5 |
| ff | plain | fa_1 | 16.6 / 21.4 | 11.8 / 27.8 | 21.9 / 9.6 | 10.9 / 18.4 |
| ff | plain | maj3_1 | 18.2 / 19.1 | 7.2 / 25.0 | 23.2 / 10.8 | 26.0 / 35.8 |
| ff | plain | mux2i_1 | 14.6 / 7.7 | 5.7 / 20.6 | 14.3 / 11.1 | 9.4 / 18.0 |
| ff | plain | nand2_1 | 14.3 / 12.9 | 12.0 / 8.3 | 20.3 / 14.3 | 9.1 / 6.8 |
| ff | plain | nand3b_1 | 15.3 / 12.8 | 13.1 / 9.5 | 17.4 / 11.3 | 15.5 / 12.2 |
| ff | plain | o2bb2a_2 | 15.2 / 27.8 | 5.6 / 24.0 | 16.0 / 5.4 | 7.5 / 15.9 |
| ff | plain | xnor2_4 | 23.5 / 46.6 | 32.2 / 54.5 | 18.8 / 42.3 | 47.7 / 59.3 |
| ss | extracted | a21oi_1 | 5.3 / 7.4 | 26.5 / 3.3 | 4.7 / 8.2 | 20.1 / 4.7 |
| ss | extracted | buf_1 | 7.3 / 8.7 | 8.5 / 15.7 | 1.5 / 13.4 | 22.4 / 2.9 |
| ss | extracted | clkinv_8 | 16.0 / 7.4 | 19.2 / 6.9 | 23.0 / 8.0 | 12.2 / 11.0 |
| ss | extracted | fa_1 | 6.8 / 6.8 | 19.5 / 5.8 | 2.8 / 9.8 | 21.2 / 3.9 |
| ss | extracted | maj3_1 | 9.5 / 4.9 | 18.2 / 6.9 | 5.2 / 7.7 | 26.6 / 1.9 |
| ss | extracted | mux2i_1 | 7.4 / 6.6 | 39.8 / 12.2 | 6.1 / 6.9 | 30.9 / 9.7 |
| ss | extracted | nand2_1 | 3.9 / 14.8 | 29.0 / 2.5 | 3.4 / 14.7 | 24.3 / 3.2 |
| ss | extracted | nand3b_1 | 6.8 / 6.5 | 23.6 / 3.6 | 4.8 / 8.0 | 20.6 / 4.3 |
| ss | extracted | o2bb2a_2 | 17.1 / 3.8 | 23.0 / 3.1 | 11.2 / 2.6 | 24.5 / 2.0 |
| ss | extracted | xnor2_4 | 29.2 / 14.5 | 42.5 / 13.9 | 21.6 / 7.1 | 48.2 / 17.8 |
| ff | extracted | a21oi_1 | 17.9 / 6.3 | 12.7 / 8.1 | 22.2 / 8.8 | 7.0 / 5.2 |
| ff | extracted | buf_1 | 23.8 / 10.3 | 11.4 / 5.0 | 22.7 / 9.4 | 6.0 / 3.0 |
| ff | extracted | clkinv_8 | 3.5 / 21.8 | 14.5 / 28.4 | 2.4 / 15.1 | 11.3 / 14.8 |
| ff | extracted | fa_1 | 22.6 / 8.9 | 21.6 / 11.6 | 24.8 / 11.9 | 10.7 / 8.1 |
| ff | extracted | maj3_1 | 21.0 / 7.7 | 15.5 / 6.8 | 24.5 / 11.6 | 4.8 / 6.3 |
| ff | extracted | mux2i_1 | 18.0 / 4.6 | 9.0 / 9.6 | 18.3 / 6.0 | 2.4 / 3.8 |
| ff | extracted | nand2_1 | 22.1 / 11.0 | 14.4 / 3.5 | 31.3 / 19.5 | 11.3 / 8.5 |
| ff | extracted | nand3b_1 | 19.8 / 8.2 | 18.7 / 8.4 | 24.6 / 11.6 | 19.4 / 16.9 |
| ff | extracted | o2bb2a_2 | 14.7 / 6.0 | 11.3 / 3.6 | 21.0 / 7.4 | 7.4 / 5.2 |
| ff | extracted | xnor2_4 | 10.9 / 27.3 | 14.3 / 27.9 | 11.7 / 16.2 | 31.0 / 35.1 |


## Corners as OpenSTA scenes

The release libraries read together in one OpenSTA run (`define_scene`, with SPEF), path chain8_rc timed in each scene and alone with each library; no warning.

| scene | input edge | arrival, scenes together (ns) | alone (ns) | agree |
|---|---|---|---|---|
| tt | rise | 1.157829 | 1.157829 | yes |
| tt | fall | 1.175074 | 1.175074 | yes |
| ss | rise | 1.815141 | 1.815141 | yes |
| ss | fall | 1.790305 | 1.790305 | yes |
| ff | rise | 0.839993 | 0.839993 | yes |
| ff | fall | 0.877795 | 0.877795 | yes |

