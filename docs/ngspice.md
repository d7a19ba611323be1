# How it runs ngspice

Moved from the README (issue 23).

## How it runs ngspice

* Deck templates are `.sp` files in `piecegrid/spice/` (`cell.sp`, `source.sp`, `load.sp`,
  `alter_source.sp`, `alter_load.sp`, `point_tran.sp`, `charge.sp`, `point_op.sp`), filled by
  `piecegrid/spice/deck.py`. Placeholders are `{{name}}`.
* Many points run in one ngspice process: each point body sets every input source's PWL and every
  load with `alter` and runs its analysis, so the models load once per process; `num_threads=1` per
  process and a thread pool keeps one process per core busy, about four batches a core so the slowest
  batch does not leave cores idle at the end. Until 2026-12-17 a point changed `.param` values with
  `alterparam`, which needs a `reset`, and `reset` re-reads the whole deck, the model files included:
  0.011 s a point on nand2_1 (of 0.049), 0.029 s on maj3_1, 0.061 s on fa_1 (of 0.31), about a fifth
  of every point's cost (measured on 18 to 36 points each with the analyses shortened to nothing).
  `alter` gives the same numbers: 162 points of the ten cells (two arcs each, 3x3 of the 9x9 log
  range) with both, every delay, transition and time-point count identical, the energy from VPWR
  within 2.5e-3 relative (clkinv_8 at its heaviest load, whose first-edge charge is mostly leakage
  over a 15 ns hold; 4e-5 pJ, 1.5e-5 of that point's table value), the next worst 4e-4.
* **Parallel fingers merged** (`spice/parallel.py`): the kit draws a strong cell as fingers in
  parallel (clkinv_8: 12 pfets and 8 nfets between the same nodes; xnor2_4: 40 devices of 10 kinds),
  and ngspice evaluates every instance at every time step. The decks include each cell's subckt with
  identical devices (same gate, bulk, model and {drain, source} nodes in either orientation, the
  drain-side parameters swapped with the source-side ones when the orientation is, every other
  parameter the same text) merged into one instance with `m=<count>`. Magic's end fingers (their own
  junction areas) stay apart. Devices: clkinv_8 20 -> 2, xnor2_4 40 -> 10, o2bb2a_2 14 -> 12, the
  others unchanged; extracted, clkinv_8 20 -> 5, xnor2_4 40 -> 21. Checked against the netlists as
  written on every arc's 5x5 log/log table, 2026-12-17 (`tests/test_parallel.py` does clkinv_8 in
  CI): delay and transition within 0.027 % (xnor2_4; clkinv_8 and o2bb2a_2 identical), the energy
  within 0.09 % of max(|E|, the floor), against 0.06 to 0.09 % and 0.16 to 0.27 % between max steps
  /35 and /70 on the same netlists: the solver's tolerance, not the merge. ngspice process time
  3.3x less for clkinv_8, 3.5x for xnor2_4 (plain), 1.65x for extracted xnor2_4.
* ngspice loads only the kit's model files that the netlist's devices need (`kit.models_for`): the
  kit's section (e.g. `.lib tt` of `libs.tech/combined/sky130.lib.spice`) with its `.param` lines,
  its `parameters_*` and `models_global` files, and each other file that defines a device the cell
  uses (for the hd cells: `models_fet.spice`); BJTs, diodes, resistors, capacitors and the legacy
  discrete and RF models are left out. Loading drops from about 6.5 s to 0.2 s a process. The file
  only names the kit's files by path, and a device no kept file defines is refused. Results are
  identical to the digit ngspice prints: `tests/test_kit.py` simulates the same points with the
  whole section and the trimmed one and compares them (also checked by hand at ss and ff).
* **Each edge from steady state (since 2026-12-17; the history effect).** A point runs two transients
  in its process, `alter` between them: the related pin rises at t1 from the DC state with it low,
  then falls at t1 from the DC state with it high (`spice/point_tran.sp`). Until then one transient
  ran both edges, the second after a hold of 10 x the estimated output transition + 100 ps; in a
  series stack the node between the transistors drifts on for nanoseconds after the output has
  settled, so the second edge depended on the hold. Against the same edge run alone from steady state
  (`python -m piecegrid.spice.history --cells ...`, its own deck `spice/history_edge.sp`; at 0623969,
  the four corners first/middle slew x first/middle load and last x last of every arc of the ten
  cells), the second edge's delay was off by up to -6.40 % (fa_1 CIN->SUM [A&B] at 0.01 ns,
  0.0005 pF: 0.15000 against 0.16025 ns), -5.73 % on a21oi_1 (0.04718 against 0.05005 ns), -4.64 %
  maj3_1, -3.73 % xnor2_4, -2.47 % mux2i_1, -1.19 % o2bb2a_2, its transition by up to -8.59 % (mux2i_1)
  and +5.00 % (a21oi_1); per-cell medians 0 to 1.18 %; clkinv_8, buf_1, nand2_1 and nand3b_1 within
  0.01 %. A longer hold was no cure: a21oi_1's edge was 47.18 ps after 0.2 ns, 48.11 after 1 ns, 48.73
  after 5 ns, 49.11 after 20 ns, 50.05 ps from steady state. Now the same probe prints 0.00 % on every
  cell, and over 522 points of the ten cells (3x3 corners of 7x7 log/log, every arc) the delays and
  transitions are the same to 0.000 % whatever the hold (10 x est + 100 ps against max(that, k x
  (delay + transition)) for k = 2, 3, 5, 20). Cost: 1126332 time points and 97.5 s of ngspice against
  1100463 and 93.9 s with one transient (the same 522 points, 4 cores): +2.4 % and +3.8 %. The energy
  from VPWR still depends on the window's length (21 % of max(|E|, the floor) between 10 x est and
  20 x (delay + transition) at light loads): a longer window integrates more leakage; left as it was.
  The flip-flops' CLK->Q runs (their own timeline: a storing pulse, then each capturing edge with D
  set 1 ns before it) were checked the same way: a hold of 20 x est + 1 ns against the usual moves
  dfxtp_1's and dfrtp_1's four tables by at most 0.018 % at the four corners of their range.
  **Reports from before this change** (their second edges carry the bias above): the ss and ff study
  sets (plain and extracted), `reports/release.md`, `shipped-tracking.json`, `extraction-tt.md`
  and both gcd reports. Run again with it: tt extracted (`study-tt_extracted.md`: shipped
  medians within 0.34 points, certified worst 4.48 -> 4.47 %), `power-tt.md` (pooled medians moved by at most 1.9
  points), tt plain (`study-tt.md`: shipped medians moved by at most
  0.57 points, cell_fall 24.17 -> 23.60 %; release worst 4.64 -> 4.66 %; path proofs within 0.3 points)
  and `sequential-tt.md` (only the latch's D->Q, which uses these decks, moved: extracted median 6.2 ->
  6.6 %). CI (`tests/test_history.py`) holds the point's falling edge to the
  steady-state run within 0.05 % on clkinv_8, buf_1 and a21oi_1.
* Each transient runs to its end (tstop). Each run echoes where it ended (`tl`) and its time points (`tp`): a run
  that ends before tstop is refused, and ngspice writes its log with `-o`, stdout and stderr in order,
  so an aborted analysis ("Timestep too small") is refused by name for the point it belongs to
  (`tests/cases/aborted_tran.log`).
* **No early stop.** Until 2026-12-17 a run stopped once its output was within 0.1 % of its rail after
  the second edge. That cut the energy from VPWR short: the internal nodes of a multi-stage cell
  charge on after its output has settled (maj3_1 A->X [!B&C] at 0.01 ns, 0.0084 pF: 6.5 % of the
  edge's charge from VPWR came after the stop). Measured on every arc's 5x5 log/log table of the ten
  cells against whole runs: worst table energy error 60.5 % of max(|E|, the floor) on maj3_1,
  18.7 % on o2bb2a_2 (the landed CI check looked at nand2_1 only, where it is 1.4 %). Adding "the
  current from VPWR below 0.3 uA" to the stop's conditions bounded it (fa_1 10.7 %, maj3_1 7.0 %) but
  then saved only 7.3 % of the time points (2531148 against 2731837), and a stop time of its own
  changed the step sequence (transitions up to 4.6e-4): not kept. `power/internal.py` still adds the
  rest of a rising output's swing, load x VDD x (VDD - v(out)), where a window ends short of VDD.
* The time step is set per point: max step = expected output transition / 35, reltol 1e-5,
  trapezoidal integration (`method=trap` in `cell.sp`). Measured against a Gear /400 reference on
  400 points (the ten cells, first arc each, the 4 table corners and 36 interior points of the 9x9
  log range, with the early stop then used, 2026-12-16): trap /35 is within 0.074 % on delay and 0.124 % on
  transition, with 0.70x the time points of the former rule, Gear /50 (534865 against 759983;
  Gear /50 itself: 0.124 % and 0.138 %); ngspice CPU time 63.1 -> 50.1 s and 34.4 -> 25.0 s on the
  two halves of the set (a shared machine: time points are the steadier measure). Pin capacitance
  (58 charge points, every arc of the ten cells): trap /35 within 0.058 % of Gear /400 (Gear /50:
  0.043 %). Tried on the first 240 of those points and **not** kept: trap /30 (0.218 % on
  transition, 0.60x the time points), trap /25 (0.240 %), Gear /35 with `trtol=1` (0.240 %), Gear /40
  with `trtol=1` (0.170 %, a smaller saving than trap /35), Gear /45 with `trtol=1` (0.150 %, 0.91x
  the time points), `chgtol=1e-13` and `trtol=20` (0.178 % and 0.177 % on delay, and no fewer time
  points: the max step, not the truncation error, sets the step); trap /50 was the most accurate
  (0.043 %, 0.055 %) at Gear /50's cost. Measured earlier, also not kept: /25 with Gear (0.25 % delay, 0.53 %
  transition), /10 (3.3 %), reltol 1e-4 (0.28 %, 9 % less time), reltol 1e-3 (0.29 %), a shorter
  hold after each edge (5x the estimate + 50 ps: 5.2 % on delay, because internal nodes of
  multi-stage cells had not settled though the output had; 3x: 0.70 % and more reruns). Measured again
  2026-12-17 with today's decks (no early stop, merged fingers, `alter`) on 250 points (the ten cells'
  first arcs, 5x5 of the 9x9 log range): trap /35 within 0.101 % on delay and 0.155 % on transition
  of Gear /400; `bypass=1` the same time points and 0.122 %, and no ngspice time saved that two runs
  could tell apart (33 and 35 s against 31 and 34 s); trap with `trtol=1` and the max step at /10
  (0.188 % on delay but 1.33 % on transition, 3.2x fewer time points) and /5 (0.81 %, 1.45 %): not
  kept. After each run the
  result is checked: fewer than 17 steps in the measured transition, or an output that had not
  settled within 2 % of its rail before the next edge, reruns the point with a corrected step or hold.
  Anything else that cannot be measured, and any ngspice failure, raises an error naming cell, arc,
  side vector and point. Nothing is defaulted or dropped.
* Results are cached (SQLite, `<checkout>/build/cache/`, found from the package's location, so the same
  from any current folder; `--cache` another) by netlist, deck templates and point: an interrupted
  run resumes, a rerun costs nothing. Liberty files are written atomically. The netlist copies and trimmed
  model lists a run's decks load go in the run's own temporary folder (`piecegrid-run-*`), removed as the run
  ends.
