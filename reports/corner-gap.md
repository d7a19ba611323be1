<!-- piecegrid run: command `python -m piecegrid.corner_gap -j 2 --out reports/corner-gap.md`; commit 42fd596 (with uncommitted changes); date 2026-12-17T17:30Z -->
# Shipped ss and ff tables against the kit's own models at other settings

Written by `piecegrid/corner_gap.py` (`python -m piecegrid.corner_gap -j 2 --out reports/corner-gap.md` at 42fd596+, 2026-12-17T17:30Z); measured and reported, not gated. Cells: nand2_1, clkinv_8, a21oi_1. Points: the shipped index points of each default arc, every 3rd index a side of the shipped 7x7 (indices 0, 3, 6: 9 points per arc and table). ratio = median of shipped / ngspice over points with |ngspice| >= 0.01 ns; |error| = median of |shipped - ngspice| / max(|ngspice|, 0.01 ns), in %; both pooled over the cells' default arcs. `points`: ngspice results a setting rests on (truth tables, max_capacitance search, every side vector at the shipped points). The side vector compared with the shipped default group is the one with the largest mean delay at these points (shipped.compare picks it on 9x9 log/log tables).

## Model sections in libs.tech/combined/sky130.lib.spice

| section | FET parameters | resistor | capacitor | random draws | run here |
|---|---|---|---|---|---|
| tt | tt | nom | nom | no | yes |
| sf | sf | nom | nom | no | yes |
| ff | ff | nom | nom | no | yes |
| ss | ss | nom | nom | no | yes |
| fs | fs | nom | nom | no | yes |
| ll | tt | low | low | no | yes (against the tt tables only) |
| hh | tt | high | high | no | no: same FET parameter file as ll, which is run against the tt tables to see whether the resistor/capacitor files move these cells |
| hl | tt | high | low | no | no: same FET parameter file as ll, which is run against the tt tables to see whether the resistor/capacitor files move these cells |
| lh | tt | low | high | no | no: same FET parameter file as ll, which is run against the tt tables to see whether the resistor/capacitor files move these cells |
| tt_mm | tt | nom | nom | MC_MM_SWITCH=1 | no: draws at random (MC_MM_SWITCH=1), the deck sets no seed |
| sf_mm | sf | nom | nom | MC_MM_SWITCH=1 | no: draws at random (MC_MM_SWITCH=1), the deck sets no seed |
| ff_mm | ff | nom | nom | MC_MM_SWITCH=1 | no: draws at random (MC_MM_SWITCH=1), the deck sets no seed |
| ss_mm | ss | nom | nom | MC_MM_SWITCH=1 | no: draws at random (MC_MM_SWITCH=1), the deck sets no seed |
| fs_mm | fs | nom | nom | MC_MM_SWITCH=1 | no: draws at random (MC_MM_SWITCH=1), the deck sets no seed |
| ll_mm | tt | low | low | MC_MM_SWITCH=1 | no: draws at random (MC_MM_SWITCH=1), the deck sets no seed |
| hh_mm | tt | high | high | MC_MM_SWITCH=1 | no: draws at random (MC_MM_SWITCH=1), the deck sets no seed |
| hl_mm | tt | high | low | MC_MM_SWITCH=1 | no: draws at random (MC_MM_SWITCH=1), the deck sets no seed |
| lh_mm | tt | low | high | MC_MM_SWITCH=1 | no: draws at random (MC_MM_SWITCH=1), the deck sets no seed |
| mc | tt | nom | nom | MC_PR_SWITCH=1 | no: draws at random (MC_PR_SWITCH=1), the deck sets no seed |

## tt reference (tt tables)

| # | step | section | V | T (C) | netlist | ratio cell_rise | ratio cell_fall | ratio rise_transition | ratio fall_transition | \|error\| cell_rise % | \|error\| cell_fall % | \|error\| rise_transition % | \|error\| fall_transition % | all four ratios in 0.95-1.05 | max \|ln ratio\| | points |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| t1 | reference | tt | 1.80 | 25 | plain | 1.011 | 1.090 | 1.040 | 1.068 | 9.4 | 11.6 | 12.0 | 7.2 | no | 0.086 | 163 |
| t2 | reference | tt | 1.80 | 25 | extracted | 0.921 | 0.995 | 0.919 | 0.959 | 9.8 | 4.9 | 8.6 | 5.4 | no | 0.085 | 163 |
| t3 | reference | ll | 1.80 | 25 | plain | 1.011 | 1.090 | 1.040 | 1.068 | 9.4 | 11.6 | 12.0 | 7.2 | no | 0.086 | 163 |

## ss: shipped sky130_fd_sc_hd__ss_100C_1v60.lib (header: ss, 1.60 V, 100 C)

| # | step | section | V | T (C) | netlist | ratio cell_rise | ratio cell_fall | ratio rise_transition | ratio fall_transition | \|error\| cell_rise % | \|error\| cell_fall % | \|error\| rise_transition % | \|error\| fall_transition % | all four ratios in 0.95-1.05 | max \|ln ratio\| | points |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | header | ss | 1.60 | 100 | plain | 1.067 | 1.363 | 1.152 | 1.271 | 12.6 | 39.4 | 15.3 | 27.2 | no | 0.310 | 159 |
| 2 | section | tt | 1.60 | 100 | plain | 1.352 | 1.596 | 1.312 | 1.508 | 35.2 | 71.3 | 31.3 | 50.9 | no | 0.468 | 165 |
| 3 | section | ff | 1.60 | 100 | plain | 1.690 | 1.994 | 1.364 | 1.706 | 69.0 | 108.1 | 36.9 | 71.6 | no | 0.690 | 163 |
| 4 | section | sf | 1.60 | 100 | plain | 1.112 | 1.845 | 1.199 | 1.635 | 15.8 | 101.5 | 19.9 | 63.8 | no | 0.612 | 168 |
| 5 | section | fs | 1.60 | 100 | plain | 1.719 | 1.301 | 1.441 | 1.316 | 79.3 | 30.6 | 44.6 | 32.1 | no | 0.542 | 161 |
| 6 | temperature | ss | 1.60 | 25 | plain | 0.899 | 1.469 | 1.044 | 1.445 | 13.6 | 48.2 | 12.4 | 45.1 | no | 0.384 | 170 |
| 7 | temperature | ss | 1.60 | -40 | plain | 0.757 | 1.537 | 1.023 | 1.618 | 25.1 | 53.7 | 22.3 | 63.9 | no | 0.481 | 191 |
| 8 | supply | ss | 1.40 | 100 | plain | 0.774 | 1.035 | 0.910 | 1.018 | 23.5 | 5.9 | 18.6 | 5.7 | no | 0.256 | 161 |
| 9 | supply | ss | 1.80 | 100 | plain | 1.375 | 1.580 | 1.368 | 1.456 | 37.5 | 67.5 | 38.4 | 45.8 | no | 0.457 | 165 |
| 10 | netlist | ss | 1.60 | 100 | extracted | 1.010 | 1.263 | 1.044 | 1.182 | 5.2 | 26.3 | 4.8 | 18.2 | no | 0.234 | 159 |
| 11 | combined | ss | 1.40 | 100 | extracted | 0.724 | 0.978 | 0.744 | 0.985 | 27.6 | 2.9 | 25.6 | 2.5 | no | 0.323 | 161 |

Per cell, where the cells' median ratios lie on both sides of 1 for a table:

| # | table | a21oi_1 | clkinv_8 | nand2_1 |
|---|---|---|---|---|
| 1 | cell_rise | 1.067 | 1.352 | 0.977 |
| 6 | cell_rise | 0.900 | 1.022 | 0.847 |
| 6 | rise_transition | 1.010 | 1.197 | 0.914 |
| 7 | rise_transition | 0.863 | 1.088 | 0.787 |
| 8 | cell_fall | 1.058 | 0.946 | 1.038 |
| 8 | fall_transition | 1.071 | 0.973 | 1.006 |
| 10 | cell_rise | 1.038 | 1.160 | 0.962 |
| 10 | rise_transition | 1.047 | 1.230 | 0.975 |

Side vectors compared: a21oi_1 A1->Y negative_unate [A2&!B1]; a21oi_1 A2->Y negative_unate [A1&!B1]; a21oi_1 B1->Y negative_unate [A1&!A2]; clkinv_8 A->Y negative_unate [-]; nand2_1 A->Y negative_unate [B]; nand2_1 B->Y negative_unate [A] (the same in every setting).

## ff: shipped sky130_fd_sc_hd__ff_n40C_1v95.lib (header: ff, 1.95 V, -40 C)

| # | step | section | V | T (C) | netlist | ratio cell_rise | ratio cell_fall | ratio rise_transition | ratio fall_transition | \|error\| cell_rise % | \|error\| cell_fall % | \|error\| rise_transition % | \|error\| fall_transition % | all four ratios in 0.95-1.05 | max \|ln ratio\| | points |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | header | ff | 1.95 | -40 | plain | 0.916 | 0.974 | 0.855 | 1.001 | 15.6 | 12.4 | 16.5 | 10.1 | no | 0.156 | 181 |
| 2 | section | tt | 1.95 | -40 | plain | 0.785 | 0.792 | 0.809 | 0.930 | 22.1 | 24.0 | 22.5 | 14.0 | no | 0.242 | 171 |
| 3 | section | ss | 1.95 | -40 | plain | 0.671 | 0.674 | 0.723 | 0.852 | 32.9 | 33.9 | 28.7 | 16.2 | no | 0.399 | 171 |
| 4 | section | sf | 1.95 | -40 | plain | 0.631 | 0.884 | 0.712 | 0.961 | 36.9 | 15.1 | 30.2 | 14.1 | no | 0.461 | 211 |
| 5 | section | fs | 1.95 | -40 | plain | 0.986 | 0.675 | 0.929 | 0.903 | 14.1 | 32.5 | 15.3 | 14.1 | no | 0.393 | 163 |
| 6 | temperature | ff | 1.95 | 25 | plain | 0.978 | 0.887 | 0.897 | 0.904 | 18.6 | 17.3 | 13.4 | 11.6 | no | 0.120 | 161 |
| 7 | temperature | ff | 1.95 | 100 | plain | 1.019 | 0.787 | 0.880 | 0.808 | 21.3 | 23.9 | 13.6 | 19.7 | no | 0.239 | 161 |
| 8 | supply | ff | 1.65 | -40 | plain | 0.668 | 0.713 | 0.660 | 0.905 | 33.2 | 29.9 | 32.7 | 15.3 | no | 0.416 | 198 |
| 9 | supply | ff | 1.80 | -40 | plain | 0.787 | 0.820 | 0.772 | 0.946 | 21.8 | 20.2 | 23.0 | 12.1 | no | 0.258 | 187 |
| 10 | netlist | ff | 1.95 | -40 | extracted | 0.814 | 0.886 | 0.786 | 0.938 | 18.6 | 13.4 | 21.0 | 9.3 | no | 0.240 | 182 |

Per cell, where the cells' median ratios lie on both sides of 1 for a table:

| # | table | a21oi_1 | clkinv_8 | nand2_1 |
|---|---|---|---|---|
| 1 | cell_rise | 0.866 | 1.134 | 0.845 |
| 1 | cell_fall | 0.981 | 1.173 | 0.915 |
| 1 | rise_transition | 0.819 | 1.027 | 0.757 |
| 1 | fall_transition | 1.001 | 1.239 | 0.933 |
| 2 | rise_transition | 0.773 | 1.056 | 0.746 |
| 2 | fall_transition | 0.923 | 1.097 | 0.852 |
| 4 | cell_fall | 0.892 | 1.111 | 0.841 |
| 4 | fall_transition | 0.961 | 1.189 | 0.889 |
| 5 | cell_rise | 0.933 | 1.219 | 0.902 |
| 5 | rise_transition | 0.904 | 1.209 | 0.878 |
| 5 | fall_transition | 0.901 | 1.005 | 0.786 |
| 6 | cell_rise | 0.953 | 1.228 | 0.895 |
| 6 | cell_fall | 0.891 | 1.107 | 0.832 |
| 6 | rise_transition | 0.868 | 1.064 | 0.778 |
| 6 | fall_transition | 0.904 | 1.129 | 0.841 |
| 7 | cell_rise | 1.019 | 1.305 | 0.925 |
| 7 | rise_transition | 0.889 | 1.056 | 0.765 |
| 7 | fall_transition | 0.808 | 1.021 | 0.740 |
| 8 | cell_fall | 0.715 | 1.001 | 0.701 |
| 8 | fall_transition | 0.893 | 1.093 | 0.814 |
| 9 | cell_fall | 0.818 | 1.104 | 0.796 |
| 9 | fall_transition | 0.945 | 1.165 | 0.876 |
| 10 | cell_rise | 0.810 | 1.032 | 0.780 |
| 10 | cell_fall | 0.889 | 1.145 | 0.869 |
| 10 | fall_transition | 0.943 | 1.165 | 0.896 |

Side vectors compared: a21oi_1 A1->Y negative_unate [A2&!B1]; a21oi_1 A2->Y negative_unate [A1&!B1]; a21oi_1 B1->Y negative_unate [A1&!A2]; clkinv_8 A->Y negative_unate [-]; nand2_1 A->Y negative_unate [B]; nand2_1 B->Y negative_unate [A] (the same in every setting).

## Conclusion

- tt reference (tt, 1.80 V, 25 C, plain): 1.011 / 1.090 / 1.040 / 1.068 (not all four within 0.95-1.05)
- tt reference (tt, 1.80 V, 25 C, extracted): 0.921 / 0.995 / 0.919 / 0.959 (not all four within 0.95-1.05)
- tt reference (ll, 1.80 V, 25 C, plain): 1.011 / 1.090 / 1.040 / 1.068 (not all four within 0.95-1.05)
- Section ll against the tt tables gives the same four ratios as tt to 4 decimals: its resistor/capacitor parameter files do not move these cells' plain netlists.
- ss: none of the 11 settings tried brings all four median ratios within 0.95-1.05. The closest by the largest |ln ratio| is #10 (ss, 1.60 V, 100 C, extracted): 1.010 / 1.263 / 1.044 / 1.182. Within the band, table by table: cell_rise #10 (1.010); cell_fall #8 (1.035), #11 (0.978); rise_transition #6 (1.044), #7 (1.023), #10 (1.044); fall_transition #8 (1.018), #11 (0.985). Over the tt reference of the same netlist kind (ratio / tt ratio), none brings all four within 0.95-1.05; the closest is #1: 1.055 / 1.251 / 1.108 / 1.190.
- ff: none of the 10 settings tried brings all four median ratios within 0.95-1.05. The closest by the largest |ln ratio| is #6 (ff, 1.95 V, 25 C, plain): 0.978 / 0.887 / 0.897 / 0.904. Within the band, table by table: cell_rise #5 (0.986), #6 (0.978), #7 (1.019); cell_fall #1 (0.974); rise_transition none; fall_transition #1 (1.001), #4 (0.961). Over the tt reference of the same netlist kind (ratio / tt ratio), none brings all four within 0.95-1.05; the closest is #10: 0.884 / 0.890 / 0.856 / 0.978.

Ratios are listed cell_rise / cell_fall / rise_transition / fall_transition. These are the numbers of the settings above only; nothing between or beyond them was run.

## What was tried and what was not

- Tried, per corner: the header's setting; one factor at a time from it: model sections tt, ss, ff, sf, fs (other than the header's), temperatures and supplies as listed, the netlist kinds listed; then the factors whose best value beat the header's largest |ln ratio| combined (the best two, then the best three, at most 2 settings: the rows marked `combined`).
- Extracted netlists: build/corner_gap/extracted/extracted_c.spice (Magic, C only, LVS-checked by `piecegrid extract`).
- Not run: sections hh, hl, lh, tt_mm, sf_mm, ff_mm, ss_mm, fs_mm, ll_mm, hh_mm, hl_mm, lh_mm, mc (reasons in the sections table above).
- Not run: R+C extraction; other cells; the full 7x7 shipped points; pin capacitance and power; combinations other than the greedy ones above; any fit of supply or temperature to the shipped tables.
- ff: fewer than two factors beat the header's setting, so no combination was run.

## Cost

ngspice points simulated in this run: 0 in 0 processes, 2 at once; 4098 points used (the rest from the cache build/corner_gap/cache/results.sqlite); wall 20 s. The points used took 721 ngspice process seconds when they were simulated (the cache keeps each point's share).
