<!-- piecegrid run: command `make study JOBS=6 (run as: python -m piecegrid study -j 6 --corners tt,ss,ff --netlists plain,extracted)`; commit 09a8209; date 2026-12-17T22:54Z -->
# piecegrid release: every corner and netlist kind run

Whole run: 99.1 min wall, 6 sets at once sharing 6 ngspice processes on 8 cores.

## The shipped tables, raw (the gate)

The kit's shipped tables at their own index points against this project's ngspice, (shipped - ngspice) / max(|ngspice|, 0.01 ns), default timing groups: the median per table over the set's cells, on raw tables, against the mission's bound (25 % plain, 10 % Magic-extracted). A set that misses it is not released. Tracking k (a diagnosis, not applied to any gate): the corner's shipped/ngspice ratio over the same at tt (pooled median over the cells, per netlist kind and table, piecegrid/tracking.py), and the median after dividing the shipped tables by it; reports/corner-gap.md measures what model section, supply, temperature or netlist kind moves the ratio.

| corner | netlists | table | shipped median | shipped worst | bound | verdict | tracking k (diagnosis) | median after k (diagnosis) |
|---|---|---|---|---|---|---|---|---|
| tt | plain | cell_rise | 17.6 % | 121.4 % | ≤ 25 % | holds | 1.000 (this run) | 17.6 % |
| tt | plain | cell_fall | 23.6 % | 991.6 % | ≤ 25 % | holds | 1.000 (this run) | 23.6 % |
| tt | plain | rise_transition | 9.7 % | 95.9 % | ≤ 25 % | holds | 1.000 (this run) | 9.7 % |
| tt | plain | fall_transition | 18.6 % | 136.5 % | ≤ 25 % | holds | 1.000 (this run) | 18.6 % |
| ss | plain | cell_rise | 30.8 % | 296.9 % | ≤ 25 % | **MISSED** | 1.112 (this run) | 17.9 % |
| ss | plain | cell_fall | 51.4 % | 7460.9 % | ≤ 25 % | **MISSED** | 1.223 (this run) | 24.2 % |
| ss | plain | rise_transition | 18.5 % | 117.6 % | ≤ 25 % | holds | 1.094 (this run) | 9.7 % |
| ss | plain | fall_transition | 41.5 % | 159.6 % | ≤ 25 % | **MISSED** | 1.193 (this run) | 18.7 % |
| ff | plain | cell_rise | 16.3 % | 347.2 % | ≤ 25 % | holds | 0.839 (this run) | 19.0 % |
| ff | plain | cell_fall | 10.9 % | 635.3 % | ≤ 25 % | holds | 0.854 (this run) | 24.2 % |
| ff | plain | rise_transition | 18.1 % | 75.5 % | ≤ 25 % | holds | 0.832 (this run) | 12.1 % |
| ff | plain | fall_transition | 12.9 % | 141.4 % | ≤ 25 % | holds | 0.928 (this run) | 19.0 % |
| tt | extracted | cell_rise | 7.0 % | 28.3 % | ≤ 10 % | holds | 1.000 (this run) | 7.0 % |
| tt | extracted | cell_fall | 5.8 % | 447.9 % | ≤ 10 % | holds | 1.000 (this run) | 5.8 % |
| tt | extracted | rise_transition | 8.5 % | 27.2 % | ≤ 10 % | holds | 1.000 (this run) | 8.5 % |
| tt | extracted | fall_transition | 5.4 % | 54.4 % | ≤ 10 % | holds | 1.000 (this run) | 5.4 % |
| ss | extracted | cell_rise | 8.5 % | 126.7 % | ≤ 10 % | holds | 1.132 (this run) | 7.4 % |
| ss | extracted | cell_fall | 22.3 % | 1574.7 % | ≤ 10 % | **MISSED** | 1.266 (this run) | 6.1 % |
| ss | extracted | rise_transition | 5.5 % | 38.1 % | ≤ 10 % | holds | 1.139 (this run) | 7.8 % |
| ss | extracted | fall_transition | 24.1 % | 65.7 % | ≤ 10 % | **MISSED** | 1.260 (this run) | 5.8 % |
| ff | extracted | cell_rise | 18.5 % | 652.8 % | ≤ 10 % | **MISSED** | 0.856 (this run) | 8.7 % |
| ff | extracted | cell_fall | 16.5 % | 931.5 % | ≤ 10 % | **MISSED** | 0.886 (this run) | 9.1 % |
| ff | extracted | rise_transition | 21.1 % | 59.3 % | ≤ 10 % | **MISSED** | 0.853 (this run) | 10.3 % |
| ff | extracted | fall_transition | 8.2 % | 69.8 % | ≤ 10 % | holds | 0.970 (this run) | 7.0 % |


## What each release holds

Certified: cells whose bilinear tables hold 5 % at validation runs no fit saw (release_worst, recomputed from the tables written). Release: the file written, and its cells; what was left out and why.

| corner | netlists | certified | worst certified | release file | cells released | left out | ngspice cost |
|---|---|---|---|---|---|---|---|
| tt | plain | 10/10 | 4.66 % | piecegrid_tt.lib | 10/10 | - | 55940 points, 5.02 h ngspice, 36 min wall |
| ss | plain | 10/10 | 4.99 % | **none** | 0 | not released: shipped_median cell_rise: measured 30.75 %, limit 25 % (1666 points of 34 arcs); not released: shipped_median cell_fall: measured 51.43 %, limit 25 % (1666 points of 34 arcs); not released: shipped_median fall_transition: measured 41.47 %, limit 25 % (1666 points of 34 arcs) | 50610 points, 4.00 h ngspice, 30 min wall |
| ff | plain | 10/10 | 4.81 % | piecegrid_ff.lib | 10/10 | - | 73284 points, 7.09 h ngspice, 42 min wall |
| tt | extracted | 10/10 | 4.47 % | piecegrid_tt_extracted.lib | 10/10 | - | 49314 points, 7.11 h ngspice, 70 min wall |
| ss | extracted | 10/10 | 4.99 % | **none** | 0 | not released: shipped_median cell_fall: measured 22.33 %, limit 10 % (1666 points of 34 arcs); not released: shipped_median fall_transition: measured 24.05 %, limit 10 % (1666 points of 34 arcs) | 48713 points, 4.51 h ngspice, 99 min wall |
| ff | extracted | 10/10 | 4.74 % | **none** | 0 | not released: shipped_median cell_rise: measured 18.52 %, limit 10 % (1666 points of 34 arcs); not released: shipped_median cell_fall: measured 16.52 %, limit 10 % (1666 points of 34 arcs); not released: shipped_median rise_transition: measured 21.11 %, limit 10 % (1666 points of 34 arcs) | 73172 points, 7.86 h ngspice, 40 min wall |


## Per cell at ss and ff: shipped median raw / after k (%, k a diagnosis)

| corner | netlists | cell | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| ss | plain | a21oi_1 | 9.5 / 5.9 | 39.1 / 13.7 | 11.6 / 3.2 | 27.1 / 7.7 |
| ss | plain | buf_1 | 34.5 / 21.0 | 24.3 / 5.0 | 5.1 / 9.1 | 33.3 / 11.8 |
| ss | plain | clkinv_8 | 34.8 / 21.2 | 30.1 / 7.8 | 36.0 / 24.3 | 23.6 / 5.6 |
| ss | plain | fa_1 | 42.6 / 28.2 | 61.2 / 31.7 | 13.8 / 6.1 | 47.7 / 23.8 |
| ss | plain | maj3_1 | 38.8 / 24.8 | 49.7 / 22.4 | 14.8 / 5.0 | 52.5 / 27.9 |
| ss | plain | mux2i_1 | 17.3 / 8.0 | 49.7 / 24.4 | 17.1 / 7.1 | 40.9 / 18.7 |
| ss | plain | nand2_1 | 3.6 / 11.9 | 37.8 / 12.6 | 6.2 / 9.4 | 30.1 / 9.1 |
| ss | plain | nand3b_1 | 16.2 / 7.0 | 36.3 / 11.4 | 17.7 / 7.6 | 31.1 / 9.9 |
| ss | plain | o2bb2a_2 | 44.1 / 29.5 | 54.1 / 26.0 | 23.4 / 12.8 | 35.0 / 13.2 |
| ss | plain | xnor2_4 | 49.0 / 34.0 | 59.2 / 30.1 | 42.0 / 29.8 | 61.0 / 35.0 |
| ff | plain | a21oi_1 | 15.6 / 13.8 | 10.0 / 17.2 | 18.0 / 11.8 | 6.5 / 8.6 |
| ff | plain | buf_1 | 19.0 / 8.2 | 4.5 / 22.4 | 20.5 / 6.8 | 5.6 / 13.9 |
| ff | plain | clkinv_8 | 13.4 / 35.2 | 20.2 / 40.6 | 5.4 / 26.7 | 25.7 / 35.5 |
| ff | plain | fa_1 | 16.5 / 21.3 | 12.0 / 27.5 | 21.8 / 9.4 | 10.9 / 18.4 |
| ff | plain | maj3_1 | 18.2 / 18.9 | 6.7 / 24.2 | 23.2 / 10.5 | 26.0 / 35.8 |
| ff | plain | mux2i_1 | 14.6 / 7.5 | 5.7 / 19.8 | 14.3 / 11.6 | 9.4 / 18.0 |
| ff | plain | nand2_1 | 14.3 / 12.9 | 12.0 / 8.2 | 20.3 / 14.6 | 9.1 / 6.8 |
| ff | plain | nand3b_1 | 15.3 / 12.8 | 13.1 / 9.3 | 17.4 / 11.1 | 15.5 / 12.2 |
| ff | plain | o2bb2a_2 | 15.2 / 27.7 | 5.5 / 23.5 | 16.0 / 5.1 | 7.5 / 15.9 |
| ff | plain | xnor2_4 | 23.5 / 46.4 | 31.9 / 53.8 | 18.9 / 42.8 | 47.7 / 59.3 |
| ss | extracted | a21oi_1 | 4.6 / 8.4 | 26.5 / 3.2 | 4.9 / 7.9 | 20.1 / 4.6 |
| ss | extracted | buf_1 | 7.3 / 9.0 | 8.5 / 15.5 | 1.5 / 13.4 | 22.4 / 2.8 |
| ss | extracted | clkinv_8 | 16.0 / 7.4 | 19.2 / 6.7 | 23.0 / 7.9 | 12.2 / 11.0 |
| ss | extracted | fa_1 | 6.5 / 7.1 | 19.2 / 5.8 | 2.8 / 9.8 | 21.1 / 3.9 |
| ss | extracted | maj3_1 | 9.5 / 4.8 | 17.9 / 6.9 | 5.2 / 7.7 | 26.6 / 1.9 |
| ss | extracted | mux2i_1 | 6.1 / 7.9 | 39.8 / 12.6 | 6.1 / 6.8 | 32.0 / 9.7 |
| ss | extracted | nand2_1 | 3.9 / 15.1 | 29.0 / 2.6 | 3.4 / 14.7 | 24.3 / 3.2 |
| ss | extracted | nand3b_1 | 6.8 / 6.8 | 23.6 / 3.4 | 4.8 / 8.1 | 20.6 / 4.3 |
| ss | extracted | o2bb2a_2 | 17.1 / 3.4 | 22.6 / 3.3 | 11.2 / 2.6 | 24.5 / 1.9 |
| ss | extracted | xnor2_4 | 29.0 / 14.0 | 41.6 / 12.7 | 21.8 / 7.0 | 48.3 / 18.0 |
| ff | extracted | a21oi_1 | 18.9 / 6.4 | 12.7 / 8.3 | 22.2 / 8.7 | 7.0 / 5.3 |
| ff | extracted | buf_1 | 23.8 / 10.9 | 11.5 / 5.0 | 22.7 / 9.3 | 6.0 / 3.1 |
| ff | extracted | clkinv_8 | 3.5 / 21.0 | 14.5 / 28.6 | 2.4 / 15.2 | 11.3 / 14.7 |
| ff | extracted | fa_1 | 22.6 / 9.5 | 21.6 / 11.5 | 24.8 / 11.9 | 10.6 / 8.1 |
| ff | extracted | maj3_1 | 21.0 / 7.9 | 16.3 / 6.7 | 24.5 / 11.5 | 4.8 / 6.3 |
| ff | extracted | mux2i_1 | 18.8 / 5.6 | 9.0 / 9.7 | 18.1 / 5.9 | 2.4 / 3.2 |
| ff | extracted | nand2_1 | 22.1 / 10.4 | 14.4 / 3.4 | 31.3 / 19.4 | 11.3 / 8.6 |
| ff | extracted | nand3b_1 | 19.8 / 8.6 | 18.7 / 8.2 | 24.6 / 11.6 | 19.4 / 17.0 |
| ff | extracted | o2bb2a_2 | 14.7 / 6.3 | 11.4 / 3.8 | 21.0 / 7.3 | 7.4 / 5.2 |
| ff | extracted | xnor2_4 | 10.6 / 26.2 | 14.3 / 27.5 | 11.7 / 16.3 | 31.5 / 35.5 |


## Corners as OpenSTA scenes

The candidate libraries (every cell on its certified grid; a corner's release may hold fewer cells or none) read together in one OpenSTA run (`define_scene`, with SPEF), path chain8_rc timed in each scene and alone with each library; no warning.

| scene | input edge | arrival, scenes together (ns) | alone (ns) | agree |
|---|---|---|---|---|
| tt | rise | 1.157976 | 1.157976 | yes |
| tt | fall | 1.175141 | 1.175141 | yes |
| ss | rise | 1.815145 | 1.815145 | yes |
| ss | fall | 1.790315 | 1.790315 | yes |
| ff | rise | 0.839904 | 0.839904 | yes |
| ff | fall | 0.877740 | 0.877740 | yes |

