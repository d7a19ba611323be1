# The shipped tables at every corner, raw and after corner tracking

Written with reports/shipped-tracking.json by (extracted: `python -m piecegrid.extract.shipped --corners tt,ss,ff --netlist build/extracted/extracted_c.spice --tracking reports/shipped-tracking.json -j 6`; plain: `python -m piecegrid.extract.shipped --corners tt,ss,ff --tracking reports/shipped-tracking.json -j 2`). Median |error| of the kit's shipped tables against this project's ngspice at the shipped 7x7 index points of every default arc of the ten cells; k and the tracked median as piecegrid/tracking.py defines them.

| netlists | corner | table | raw median | k | median after k | bound |
|---|---|---|---|---|---|---|
| plain | tt | cell_rise | 17.8 % | 1.000 | 17.8 % | holds (≤ 25 %) |
| plain | tt | cell_fall | 24.2 % | 1.000 | 24.2 % | holds (≤ 25 %) |
| plain | tt | rise_transition | 9.6 % | 1.000 | 9.6 % | holds (≤ 25 %) |
| plain | tt | fall_transition | 18.6 % | 1.000 | 18.6 % | holds (≤ 25 %) |
| plain | ss | cell_rise | 31.1 % | 1.113 | 18.4 % | holds (≤ 25 %) |
| plain | ss | cell_fall | 51.9 % | 1.224 | 24.4 % | holds (≤ 25 %) |
| plain | ss | rise_transition | 18.3 % | 1.097 | 9.5 % | holds (≤ 25 %) |
| plain | ss | fall_transition | 41.5 % | 1.193 | 18.7 % | holds (≤ 25 %) |
| plain | ff | cell_rise | 16.3 % | 0.838 | 19.2 % | holds (≤ 25 %) |
| plain | ff | cell_fall | 11.0 % | 0.852 | 24.8 % | holds (≤ 25 %) |
| plain | ff | rise_transition | 18.1 % | 0.835 | 11.8 % | holds (≤ 25 %) |
| plain | ff | fall_transition | 12.9 % | 0.928 | 19.0 % | holds (≤ 25 %) |
| extracted | tt | cell_rise | 6.7 % | 1.000 | 6.7 % | holds (≤ 10 %) |
| extracted | tt | cell_fall | 5.5 % | 1.000 | 5.5 % | holds (≤ 10 %) |
| extracted | tt | rise_transition | 8.5 % | 1.000 | 8.5 % | holds (≤ 10 %) |
| extracted | tt | fall_transition | 5.4 % | 1.000 | 5.4 % | holds (≤ 10 %) |
| extracted | ss | cell_rise | 9.3 % | 1.128 | 6.9 % | holds (≤ 10 %) |
| extracted | ss | cell_fall | 22.9 % | 1.268 | 6.0 % | holds (≤ 10 %) |
| extracted | ss | rise_transition | 5.4 % | 1.139 | 7.9 % | holds (≤ 10 %) |
| extracted | ss | fall_transition | 24.0 % | 1.260 | 5.8 % | holds (≤ 10 %) |
| extracted | ff | cell_rise | 18.3 % | 0.850 | 8.4 % | holds (≤ 10 %) |
| extracted | ff | cell_fall | 16.4 % | 0.887 | 8.9 % | holds (≤ 10 %) |
| extracted | ff | rise_transition | 21.1 % | 0.853 | 10.4 % | MISSED (≤ 10 %) |
| extracted | ff | fall_transition | 8.2 % | 0.970 | 7.0 % | holds (≤ 10 %) |

Per cell k (its own shipped/ngspice ratio at the corner over the same at tt):

| netlists | corner | cell | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| plain | ss | a21oi_1 | 1.074 | 1.256 | 1.072 | 1.188 |
| plain | ss | buf_1 | 1.213 | 1.143 | 1.127 | 1.192 |
| plain | ss | clkinv_8 | 1.119 | 1.080 | 1.086 | 1.018 |
| plain | ss | fa_1 | 1.126 | 1.222 | 1.108 | 1.165 |
| plain | ss | maj3_1 | 1.119 | 1.212 | 1.131 | 1.185 |
| plain | ss | mux2i_1 | 1.095 | 1.258 | 1.115 | 1.274 |
| plain | ss | nand2_1 | 1.073 | 1.322 | 1.102 | 1.296 |
| plain | ss | nand3b_1 | 1.102 | 1.295 | 1.133 | 1.281 |
| plain | ss | o2bb2a_2 | 1.125 | 1.261 | 1.129 | 1.172 |
| plain | ss | xnor2_4 | 1.102 | 1.155 | 1.052 | 1.104 |
| plain | ff | a21oi_1 | 0.848 | 0.862 | 0.795 | 0.939 |
| plain | ff | buf_1 | 0.754 | 0.961 | 0.881 | 0.938 |
| plain | ff | clkinv_8 | 0.940 | 0.987 | 0.847 | 1.031 |
| plain | ff | fa_1 | 0.801 | 0.823 | 0.798 | 0.868 |
| plain | ff | maj3_1 | 0.805 | 0.862 | 0.809 | 0.979 |
| plain | ff | mux2i_1 | 0.815 | 0.860 | 0.884 | 0.989 |
| plain | ff | nand2_1 | 0.936 | 0.862 | 0.827 | 0.961 |
| plain | ff | nand3b_1 | 0.889 | 0.853 | 0.846 | 0.927 |
| plain | ff | o2bb2a_2 | 0.836 | 0.862 | 0.784 | 0.933 |
| plain | ff | xnor2_4 | 0.895 | 0.954 | 0.881 | 1.009 |
| extracted | ss | a21oi_1 | 1.116 | 1.270 | 1.135 | 1.234 |
| extracted | ss | buf_1 | 1.199 | 1.172 | 1.143 | 1.241 |
| extracted | ss | clkinv_8 | 1.053 | 1.095 | 1.105 | 1.016 |
| extracted | ss | fa_1 | 1.148 | 1.246 | 1.132 | 1.273 |
| extracted | ss | maj3_1 | 1.140 | 1.212 | 1.167 | 1.272 |
| extracted | ss | mux2i_1 | 1.116 | 1.295 | 1.134 | 1.277 |
| extracted | ss | nand2_1 | 1.133 | 1.353 | 1.164 | 1.328 |
| extracted | ss | nand3b_1 | 1.107 | 1.367 | 1.159 | 1.348 |
| extracted | ss | o2bb2a_2 | 1.144 | 1.236 | 1.145 | 1.243 |
| extracted | ss | xnor2_4 | 1.158 | 1.213 | 1.097 | 1.149 |
| extracted | ff | a21oi_1 | 0.876 | 0.888 | 0.844 | 0.956 |
| extracted | ff | buf_1 | 0.852 | 0.972 | 0.897 | 0.953 |
| extracted | ff | clkinv_8 | 0.939 | 1.020 | 0.893 | 1.022 |
| extracted | ff | fa_1 | 0.832 | 0.817 | 0.828 | 0.938 |
| extracted | ff | maj3_1 | 0.822 | 0.867 | 0.837 | 1.026 |
| extracted | ff | mux2i_1 | 0.858 | 0.858 | 0.877 | 0.975 |
| extracted | ff | nand2_1 | 0.918 | 0.906 | 0.823 | 0.948 |
| extracted | ff | nand3b_1 | 0.839 | 0.900 | 0.834 | 0.901 |
| extracted | ff | o2bb2a_2 | 0.834 | 0.891 | 0.814 | 0.924 |
| extracted | ff | xnor2_4 | 0.955 | 0.948 | 0.895 | 1.018 |
