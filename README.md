# piecegrid

```sh
make study   # creates .venv from the registry, then runs the default job: the cell set at tt, ss and ff,
             # on the kit's plain netlists and on Magic-extracted ones (make study CORNERS=tt NETLISTS=plain: a subset)
make test    # the checks CI runs (fresh ngspice runs on a fixed sample, OpenSTA, Yosys, unit tests)
.venv/bin/piecegrid verify LIB --cells nand2_1,a21oi_1   # any Liberty against fresh ngspice runs (below)
```

**What is not done** is one list: `.venv/bin/piecegrid unmet` prints every figure not yet met, every
part of the mission not built yet and every self-made test case that fails, one row each (what,
target, measured, where, the run that measured it, reason). It reads the committed run records under
`reports/` and the register of targets, `piecegrid/targets.toml`, where every limit is stated once (the
code reads its limits from there). CI prints the list at the end of `.ci/run`; `piecegrid unmet
--release` exits 1 while it holds a row, and no release is cut then.

Nothing else needs installing by hand: the machine needs `python3`, `ngspice`, `sta` (OpenSTA),
`yosys`, `magic` and `netgen` on `PATH`, and `PDK_ROOT` pointing at the folder that holds `sky130A`
(`make gcd` also needs OpenROAD-flow-scripts in `FLOW_HOME`).

piecegrid characterises sky130_fd_sc_hd standard cells with ngspice and asks how much accuracy a
timer loses between and beyond the points of an NLDM table. Every number in a Liberty file it writes
(delay and transition tables, pin and max capacitance, flip-flop clock-to-Q, setup, hold, recovery,
removal and pulse width, internal and leakage power) comes from its own ngspice runs of the kit's plain
netlists or of Magic extractions of the kit's layouts; the kit's shipped tables are only a reference to
compare against, and a design is timed only with cells piecegrid characterised.

## What `make study` does

The cell set: a21oi_1, o2bb2a_2, mux2i_1, fa_1, xnor2_4, nand3b_1, maj3_1, clkinv_8, plus buf_1 and
nand2_1 (Yosys/ABC maps only with a buffer, an inverter and a 2-input gate; clkinv_8 is the inverter). For each cell, at tt:

1. **Logic from the circuit.** A DC run of every truth-table row gives each output's function; from
   it come every arc (related_pin, output, timing_sense) and every side-input vector that sensitises
   it. Non-unate pairs (xnor2_4, fa_1 SUM, mux2i_1 S) get one timing group per sense. Where several
   side vectors sensitise an arc, all are simulated: the worst (largest mean delay) is the default
   group, and each one is also written as a `when` group with `sdf_cond`.
2. **max_capacitance** per output: the load at which the worst output transition (input slew 0.01 ns
   or max_transition) reaches the header's max_transition, found by a secant search of ngspice runs.
3. **Input pin capacitance** (`capacitance`, `rise_capacitance`, `fall_capacitance`): rise_capacitance is
   the charge the input source delivers while the input rises from the start of its ramp to its delay
   threshold (the header's input_threshold_pct_rise, 50 %), over the 0.5 VDD it swings there;
   fall_capacitance the same on the falling edge; each edge in its own transient from its DC state, at
   0.1 ns input slew (a pin's equivalent capacitance grows with its slew, dfxtp_1 D rise 1.488 fF at
   0.02 ns and 1.570 fF at 0.1 ns; pins on the routed gcd slice's setup path see 50-273 ps) and 0.005 pF
   output load, worst side vector kept; `capacitance` is their mean, as the
   kit writes it (all 1311 of its tt input pins that carry the three: (rise + fall) / 2 within one unit of
   the printed sixth decimal in pF, 1307 of them to rounding; counted by
   `tests/test_minmax.py::test_kit_capacitance_is_the_mean_of_rise_and_fall`). OpenSTA times a net's rising edge with the receivers' rise_capacitance and its falling edge
   with fall_capacitance, and then reads nothing from `capacitance` (report_dcalc on a nand2_1 driving a
   nand2_1: `capacitance` x10 moved no load, rise_capacitance x10 moved the rising edge's). The window is
   the one that costs a driver the same delay as the real pin ("Every entry type against an independent
   reference" below). Until 2026-12-17 both were the charge over the whole edge, DC state to DC state,
   which is the same on either edge (the charge difference of the same two states): the written values
   were 0.0 to 1.3 % apart, a swap could not be told, and they stood 4.4 to 37.3 % above the
   delay-equivalent capacitor. CI (`tests/test_characterize.py`): each written value against the same
   edge run alone in a deck of the test's own, nand2_1 B's two edges more than 5 % apart; and
   `tests/test_reference.py` against the reference's driver benches.
4. **Tables** cell_rise, cell_fall, rise_transition, fall_transition on 12 grids: 5, 7 and 9 points a
   side, index_1 (input_net_transition, 0.01 ns to max_transition) and index_2
   (total_output_net_capacitance, 0.0005 pF to the output's max_capacitance) each uniform or log-like.
5. One Liberty per grid in `build/study/liberty/`, each read by OpenSTA (no error, no warning) and
   used by Yosys/ABC to map a 4-bit adder and a mux tree; each says in its header that it is a study
   output, not a release. `build/study/<set>/characterization.md` reports what was measured (functions,
   max_capacitance and pin capacitance beside the shipped values, worst side vectors);
   `build/study/<set>/measured.json` holds the same as data.
6. **The interpolation-loss study.** Five models per arc and table: linear K1 + K2 x load (also
   written as `delay_model : generic_cmos`, and as 2x2 tables that ABC can map with), piecewise
   linear (`piecewise_cmos`, 3 load pieces, played back: OpenSTA does not read it), the NLDM table
   read bilinearly exactly as OpenSTA's `Table2::findValue` (edge segments extended past the range),
   cubic spline (scipy `RectBivariateSpline`, kx = ky = 3, s = 0, on linear and on log axes, continued
   linearly past the range), and a Gaussian-process surrogate fitted to 12, 25 or 49 sparse ngspice
   runs (4 corners + scrambled Sobol), never to the table, continued linearly with its edge slope past the
   range of its samples (since issue 22; before, the process fell back to its mean there, and the committed
   study reports' beyond-range surrogate rows are from then). They are compared with fresh ngspice runs
   no fit saw: 64 off-grid points per arc (every coordinate > 1 % from every index of every grid),
   beyond-range points (0.5x the first index, 1.5x and 2x the last, on each axis and both), and the
   index points of the kit's shipped tt table. Error = (model - ngspice) / max(|ngspice|, 0.01 ns):
   the floor is the first index_1 value, because delays near zero (they can be negative) make
   relative error unbounded. Outputs, per set (`<set>` is `tt`, `ss_extracted`, ...):
   `build/study/<set>/errors.csv` (one row per evaluated value), `build/study/<set>/plots/` (error
   histograms per model and point kind, a panel per grid; a delay surface per cell),
   `build/study/<set>/report.md`, and the short committed summary `reports/study-<set>.md`.
7. **Certified release grid** (`piecegrid/certify.py`). Per cell, the smallest table size N (5, 7,
   9; then 11, 13, ... with the measured reason in the report) whose bilinear tables stay within 5 %
   of ngspice at fresh points no fit saw, in every table of every timing group (`when` groups
   included). At each N the candidates are the regular grids, then index values **optimised**
   continuously (`models/placement.py`: each interior index moved, in turn, to where the worst
   bilinear error of the band it touches is least) and shared per output (one template per cell),
   per timing group, or per table (Liberty's index_1/index_2 on each table, which OpenSTA reads).
   Three sets of runs are kept apart: a **dense** tensor of ngspice runs per arc (the 9-point uniform
   and log axes together, refined with a row and a column wherever the next set disagrees with it)
   steers the placement; **selection** runs, one in every cell of every table where the dense run puts
   its error highest, must hold 5 % before a candidate goes on; **validation** runs (128 per timing
   group, both edges each, space-filling, drawn after the candidate is chosen, none within 1 % of an
   index and none run before) give the certificate. **Choose on one set, certify on another** (issue
   21): the candidates that hold 5 % at their selection runs are ranked on those runs alone (size,
   then coarser sharing, then the least selection worst, `Certifier.rank`), and only the first is
   certified, once, on a draw of its own: seed 29 + k for the cell's k-th certification
   (`points.validation_seed`). If it misses, the next one in the same ranking (or, the ranking spent,
   the next round or size) is certified on a new draw; at most 5 draws a cell (a limit by count), and a
   cell whose last certification misses is not certified: left out of the release and listed
   (`gates.py`). The validation runs decide whether a candidate is certified, never which one is tried.
   The report's release table gives per cell how many certifications were made and the validation
   points of each. After the release, 24 more fresh runs per timing group at random log-uniform points
   of their own seed (`certify.held_out`), each checked before it runs (`points.check_apart`) to be none
   of the cell's selection, validation, dense or table points and more than 1 % from every index, are
   read with the released tables and reported beside the certificate. Every table
   value is an ngspice run at that exact point. Each timing
   group in `build/study/liberty/piecegrid_<set>_candidate.lib` (every cell on its certified grid, or,
   where none certified, on its last certification's grid (or, none validated, the least selection
   worst), marked NOT CERTIFIED; a study output, not a release)
   carries its certificate as a comment (worst error per
   table, where, how many validation points) and its **extrapolation reach**: how far past the last
   index_1 and index_2 (1.1x, 1.25x, 1.5x, 2x, both at once) every table stays within 5 %; the input
   pins' `max_transition` and the outputs' `max_capacitance` stop there, so OpenSTA's
   `report_check_types -max_slew -max_capacitance` flags a point past it. `plots/errormap_<cell>.png`
   shows where the loss lives: the error over (slew, load) with the index lines, the log/log grid of
   the same size beside the release tables, the validation runs as dots.

   **What changed with issue 21 (branch i21, 2026-12-17).** Until then every candidate that held its
   selection runs, of every size and round, was scored on the same validation draw (seed 29) and the
   most preferred one that passed was released: the validation set took part in the choice, so with
   several candidates one could pass by the luck of that one draw, and the certified worst was
   optimistic. CI's "independent random sample" drew with `held_out`'s own seed, count and order, so
   its runs came back from the cache. Now the choice reads only selection and dense runs, each
   certification has a draw no choice saw, the held-out sample is checked apart before it runs, and
   CI's sample (`tests/test_study.py`) has its own seed (20261221), count (12 a timing group) and
   order (cells and groups last to first, load drawn before slew), asserts that ngspice simulated
   every one of its points in that call (the runner's cache misses, `Runner.fresh`) and fails when
   any comes from the cache. **Cost**, old rule against new, counted in distinct ngspice points the rule
   names per purpose (`taskset -c 0,1 .venv/bin/python -m piecegrid.rule_cost --cells buf_1,nand2_1,clkinv_8
   -j 2 --cache /tmp/pgcost-i21/cache.sqlite`, at 01ff8e6; the old rule by the same file run with the tree of
   bbcf2d8 first on `PYTHONPATH`; tt, plain netlists, the 12 study grids, 2026-12-18): buf_1, nand2_1,
   clkinv_8 (4 arcs): 1120 dense, 945 table, 647 selection, 512 validation, 176 reach, 96 held-out, 3496 in
   all, **the same under both rules**; maj3_1 and nand3b_1 (9 arcs, `--cells maj3_1,nand3b_1`): 2304 dense,
   261 table, 204 selection, 1152 validation, 396 reach, 216 held-out, 4533 in all, **the same under both
   rules**. In these five cells one candidate a round held its selection runs and its first certification
   passed, so both rules chose and certified the same grid (same size, indices and certified worst) on
   the same draw (seed 29 is the first certification's); only the held-out draw moved (its points now kept
   apart: held-out worst buf_1 4.23 -> 4.18 %, nand2_1 3.37 -> 3.76 %, clkinv_8 4.14 -> 4.07 %, maj3_1 3.68
   -> 3.90 %, nand3b_1 3.47 -> 3.58 %). The rules part where several candidates hold their selection runs
   in one round (the old rule ran 128 validation points a timing group for each, the new one for the first,
   and for the next only after a miss) or where a certification misses (the new rule then runs a new draw of
   128 a group). a21oi_1 alone (`--cells a21oi_1`, 5 arcs, certified 11x11 under both): 1312 dense, 2710
   table, 2041 selection, 640 validation, 220 reach, 120 held-out, 7043 in all, again **the same under both
   rules** (held-out worst 3.17 -> 3.48 %). Wall time of the new rule's runs on 2 cores (`taskset -c 0,1`,
   other work on the machine's other cores), each from a cache without its cells: 283 s, 606 s and 734 s
   (the old rule's runs came after them, from the same cache). Where the six sets' cells part, and by how
   many points: **not rerun yet**. In CI the rule adds CI's own 48 fresh points (2.9 s on 2 cores) and
   `tests/test_certify.py` (about 4 s, two OpenSTA runs): `PIECEGRID_TEST_CACHE=/tmp/pgcache-i21 taskset -c
   0,1 .venv/bin/python -m pytest tests/test_certify.py tests/test_study.py` at 01ff8e6, 2026-12-18 (study
   fixture 400 s from an empty cache). In that run the CI sample's set was not released (timed_path chain6
   rise 10.74 % > 10 %: OpenSTA 0.8585 ns, ngspice 0.9619 ns; the same at bbcf2d8, before this change), so
   the tests that read the release library failed there; CI's independent sample was then run once against
   the candidate library (the same tables; a local edit, not committed): 48 fresh points, worst 4.34 %
   (clkinv_8 rise_transition at 0.0140 ns, 0.00109 pF), and again on the same cache, where it failed: "48 of
   48 points were served from the cache".
   **The six sets have not been rerun with the new rule yet**: the figures under "The full release
   study, seen" below, every `reports/study-*`, `characterization-*`, `cost-*`, `gates-*` and
   `release.*`, are the old rule's (`piecegrid unmet` lists them as stale); which cells' N grew, and
   the six sets' certifications and held-out worsts: **not rerun yet**.
8. **Proofs against OpenSTA.** `report_dcalc -digits 6` (lumped_cap) against piecegrid's lookup at
   more than 100 points per table, inside, on grid lines and past both edges (OpenSTA extrapolates
   silently; piecegrid does the same and warns), for every timing group, `when` groups included: report_dcalc prints one block per group of a pin
   pair without naming it, so the Tcl first lists the pair's timing edges with their `cond` (OpenSTA's
   copy of `when`) in the order report_dcalc prints them, and each block is compared with its own
   group (`set_case_analysis` does not do it: report_dcalc still prints every group); the reference text's INV_X2 cut out of
   `../shared/reference` and its worked numbers recomputed by piecegrid and by OpenSTA; and whole
   paths (5 to 10 stages, side fanout, one with RC wires written as SPEF) timed by OpenSTA with the
   release library and simulated at transistor level in ngspice with the same ramp and load
   (arrival at the end within 10 %); OpenSTA writes SDF for each and reads it back silently. The
   proofs run on the candidate library.
9. **Gates, and what the release holds** (`piecegrid/gates.py`). Each gate is measured on what would
   be written, with its limit from the register: **release_worst** per cell (every table of every
   timing group read bilinearly from the tables to be written, against the validation runs: ≤ 5 %),
   **shipped_median** per table over the set's cells on raw shipped tables (≤ 25 % plain, ≤ 10 %
   Magic-extracted; no correction factor), **timed_path** per path and input edge (≤ 10 %, and the
   edge OpenSTA times equal to the one ngspice sees), and **dcalc** (report_dcalc equals the lookup on
   every group). A cell that misses release_worst is left out of the release library
   `build/study/liberty/piecegrid_<set>.lib`; a set that misses any other gate gets no release library
   (a stale one from an earlier run is removed). Every verdict goes to `build/study/<set>/gates.json`
   and, for the default job, `reports/gates-<set>.json`, which `piecegrid unmet` reads. `make study`
   writes what passes, lists the rest, and exits non-zero only when a step cannot run; a set that
   fails is one line naming the set and the step (its traceback in `build/study/<set>/error.log`), and
   the other sets still run to their end.

## Corners and netlist kinds

`make study` runs the study above once per corner and netlist kind: tt, ss
(sky130_fd_sc_hd__ss_100C_1v60: models section ss, 1.60 V, 100 °C) and ff (ff_n40C_1v95: ff, 1.95 V,
−40 °C), each on the kit's plain netlists and on Magic-extracted netlists. Supply, temperature and
thresholds are read from that corner's shipped header and written in its Liberty (nom_voltage,
nom_temperature, voltage_map, operating_conditions). Every Liberty goes to `build/study/liberty/`
(`piecegrid_<corner>[_extracted]_<N>x<N>_<s1>_<s2>.lib` for the 12 grids and
`piecegrid_<corner>[_extracted].lib` for the release), each set's report, errors.csv and plots to
`build/study/<corner>[_extracted]/`, the committed summaries to `reports/study-<corner>[_extracted].md`
(with `characterization-*.md` and `cost-*.json`, what the set cost per cell and phase), and one table
over all sets (shipped median and worst per table, release worst, ngspice cost) to `reports/release.md`.
With more than one corner, the plain release libraries are read together by OpenSTA as scenes
(`define_scene`, SPEF read once per scene) and a path is timed in each: the arrival in each scene
must equal the arrival with that library alone (`piecegrid/proofs/scenes.py`, `scenes.tcl`). A SPEF
shared by two scenes does not do that: OpenSTA reduces a parasitic network once, with the first
scene's drivers (measured: the second scene's arrival moved 1.6 %).

The six sets run at once (`cli.run_sets`: one thread a set, their ngspice runs sharing one limit of
`-j` processes, `runner.Gate`): while one set fits, places indices or waits on its slowest batch, the
others' points keep the cores busy. A slot that frees goes to the waiting batch whose round has the
fewest batches still to start, so a set's small rounds (a max_capacitance round, a certification
round) are not queued behind another set's thousands of table points.

**The six sets, last run** (before issue 19's measurement changes, 9cf6aa9, and issue 21's release
rule, 8c45351: **not rerun yet** with either, so `piecegrid unmet` lists these reports as stale) (`make study JOBS=6`, i.e. `python -m piecegrid study -j 6 --corners tt,ss,ff
--netlists plain,extracted`, commit 09a8209, 2026-12-17T22:54Z; `reports/release.md`, `release.json`,
`study-*.md`, `gates-*.json`): every set ran to its end, **99.1 min wall** on 8 cores with 6 ngspice
processes (two helpers' test runs shared the machine), 351033 ngspice points used, 82662 of them simulated
in this run and the rest from the cache of the run before (the tt, ss, ff, ff extracted sets at fb71d44,
whose tt and ss extracted sets had stopped at their pin-capacitance step), 35.6 h of ngspice process time
counted over the points used. So the wall time is no empty-cache figure: the study-time goal stays on the
list.

| set | points | ngspice | certified worst | released | shipped median, raw (cell_rise / cell_fall / rise_tr / fall_tr) |
|---|---|---|---|---|---|
| tt plain | 55940 | 5.02 h | 4.66 % | 10 of 10 | 17.6 / 23.6 / 9.7 / 18.6 % (≤ 25): holds |
| ss plain | 50610 | 4.00 h | 4.99 % | **none** | **30.8 / 51.4** / 18.5 / **41.5** % (≤ 25): missed |
| ff plain | 73284 | 7.09 h | 4.81 % | 10 of 10 | 16.3 / 10.9 / 18.1 / 12.9 % (≤ 25): holds |
| tt extracted | 49314 | 7.11 h | 4.47 % | 10 of 10 | 7.0 / 5.8 / 8.5 / 5.4 % (≤ 10): holds |
| ss extracted | 48713 | 4.51 h | 4.99 % | **none** | 8.5 / **22.3** / 5.5 / **24.1** % (≤ 10): missed |
| ff extracted | 73172 | 7.86 h | 4.74 % | **none** | **18.5 / 16.5 / 21.1** / 8.2 % (≤ 10): missed |

Every cell of every set is certified within 5 % at its validation runs; the three sets that miss the
shipped median get no release library and stand on `piecegrid unmet` with their medians (the corner
tracking factor k, printed beside them in `reports/release.md`, is a diagnosis and moves no verdict:
after k the ss and ff sets would read 17.9 / 24.2 / 9.7 / 18.7 % and 8.7 / 9.1 / 10.3 / 7.0 %). The ff
corner costs most: its tables need 11 to 17 points a side for a21oi_1, clkinv_8, nand2_1, xnor2_4 and
mux2i_1 (why ff needs them was not looked into). The corners read together as OpenSTA scenes agree with
each library alone on chain8_rc, both edges, at every corner.

## Characterising another cell

Any combinational sky130_fd_sc_hd cell works the same way; pins and area come from the kit's LEF:

```sh
.venv/bin/piecegrid characterize --cells o21ai_2,nor3_1 --size 7 --spacing log,uniform --out build/mine
.venv/bin/piecegrid check build/mine/piecegrid_tt_7x7_log_uniform.lib   # OpenSTA + Yosys acceptance
```

`--help` on each command explains every option; `-j` sets how many ngspice processes run at once
(default: the cores the process may run on, `os.sched_getaffinity`; on a shared machine pin the run,
`taskset -c 2,3 .venv/bin/piecegrid ...`, or give `-j 2`); `--netlist` takes another SPICE file holding the subckts (for example a
Magic extraction); `--header-liberty` another header.

## Checking a library against fresh runs: `piecegrid verify`

```sh
.venv/bin/piecegrid verify build/mine/piecegrid_tt_7x7_log_uniform.lib --cells o21ai_2,nor3_1 -j 4
.venv/bin/piecegrid verify $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
    --cells nand2_1,a21oi_1,clkinv_8 --report reports/verify-shipped-tt.md
```

Any Liberty (piecegrid's, the kit's shipped one, another tool's) is read in the units it states and
compared with fresh ngspice runs of piecegrid's own decks (`piecegrid/verify.py`), at every index point
of each table and at the centre of every index cell (`--points index|off|both`, default both): every
combinational timing group (default and `when` groups; the default against the largest of the side
vectors that sensitise the arc, the kit header's `default_arc_mode : "worst_edges"`), its
`timing_sense` against the way the runs move the output, both edges (cell_rise, cell_fall,
rise_transition, fall_transition), every output's internal_power group (against the mean over its side
vectors), and a flip-flop's or latch's clock->Q, setup and hold tables at their index points. It prints
one table, the worst error per cell, arc and table with where it is (slew, load), and exits 1 when one
is over its limit from the register (`piecegrid/targets.toml`: release_worst 5 % for times,
internal_power 10 % for energies; error = (library - ngspice) / max(|ngspice|, 0.01 ns), the power
floor for energies). A point outside the range piecegrid characterises (0.01 ns to max_transition,
0.0005 pF to the output's max_capacitance found by the runs) is moved onto its edge and counted, the
library's table read there as OpenSTA reads it. Not checked, and said so in every report: pin
capacitance, max_capacitance, max_transition, leakage, an input pin's own energy, and of sequential
cells their pulse widths, clear/preset arcs, power and points off the index. A library whose thresholds
differ from the corner's, a cell it lacks or an unknown cell is one line `piecegrid: error: ...`, exit 1
(2 for a bad option), before any simulation; `--report FILE` is written only when the comparison ran.

The kit's own shipped tt tables of nand2_1, a21oi_1 and clkinv_8, verified this way
(`reports/verify-shipped-tt.md`, its first line the run: `python -m piecegrid verify ... --cells
nand2_1,a21oi_1,clkinv_8 -j 2`, at 57383d0, 2026-12-17, 816 points; and `reports/verify-shipped-tt-extracted.md`,
the same on Magic extractions of the three cells): 35 of the 36 tables are over their limit on the plain
netlists and 34 of 36 on the extracted ones. The medians per table are far below the worsts (delay and
transition 4.5 to 23.2 % plain, 1.9 to 17.1 % extracted); the worsts lie at the tables' edges, the fastest
input at the lightest load and the slowest input at light loads, where a falling output's delay is near zero
or negative and the relative error with its 0.01 ns floor runs to 100-616 %. The note in the report says
more; it says where the shipped tables and piecegrid's runs disagree, not which is right.

## Power

Every Liberty piecegrid writes (the grid libraries and the certified release) carries, from its own
ngspice runs (`piecegrid/power/`):

* **internal_power per related_pin** on each output: `rise_power` / `fall_power` over
  input_transition_time x total_output_net_capacitance (a `power_lut_template`, on the same index
  values as the delay tables). Measured inside the transients that give the delay tables, at no
  extra ngspice point: `point_tran.sp` integrates i(VPWR) over each edge's window, [t1, tend] of
  that edge's own transient, the same windows as the input charge, whose ends measure.py already checks for a
  settled output (so a shorter run ends in a measurement error, never a truncated integral). That
  window is 10x the expected output transition + 100 ps after each ramp, longer where the output had
  not come within 2 % of its rail; a rising output's remaining swing is added back (C VDD x the
  shortfall). What it still cuts off is the tail of slow internal nodes: on 252 points (every
  related_pin/output pair of the ten cells at 0.01, 0.2, 1.5 ns x 0.0005, 0.01 pF, max_capacitance) a
  3x longer hold moves the tables by a median under 0.2 % of the floor below; worst fa_1 0.0026 pJ
  (37.5 % of the floor, at a light load), o2bb2a_2 0.0015 pJ (11.7 %), maj3_1 0.00075 pJ (7.2 %), the
  other cells 2.5 % at most. The time step (expected transition / 50) against / 400 with the same
  hold, 135 points of six cells: median 0.005 %, worst 2.9 % of the floor (fa_1).
  Convention, per edge: **E(VPWR) - 1/2 C_load VDD^2 - the input pin's own energy** (below). It is
  the kit's: at the heaviest shipped load, where 1/2 C VDD^2 dominates, each edge of every
  single-output cell but xnor2_4 lies within 5.8 % of the shipped table (below; a convention of
  C VDD^2 or 0 would be 100 % off), and subtracting the input pin's energy brings nand2_1 closer
  (A->Y at 0.01 ns, lightest and heaviest shipped load, first runs: |ours - shipped| 0.0003 to
  0.0021 pJ with it, 0.0029 to 0.0048 pJ without). Over a rise and a fall the
  +-1/2 C VDD^2 cancel, leaving the cell's own energy; OpenSTA adds 1/2 C VDD^2 a toggle as switching
  power. Where one edge switches two outputs (fa_1: SUM and COUT), each output keeps its own load's
  part and the cell's own energy is shared between them. Units: capacitive_load_unit x
  voltage_unit^2, **pJ** in the kit (the header declares no energy unit; leakage_power_unit 1nW x
  time_unit 1ns would be 1e-18 J). OpenSTA reads it so: `report_power` on one clkinv_8 with the
  shipped tables gave 1.79095662e-06 W internal, mean(rise_power, fall_power) at the point x 1e-12 J
  x 1e8 toggles/s = 1.7909564e-06 W.
  One group per related_pin, **without `when`**, holding the mean of the pin's side vectors (the
  side inputs equally likely; the kit writes one group a pin too). Measured with OpenSTA (a test):
  `when` on an output's internal_power changes nothing in report_power (Power.cc weighs a group by
  the function's Boolean difference), and a second group of the same pin moves it (each group is
  weighed by its share of all groups), so `when` groups per side vector would count a pin once per
  vector.
* **internal_power on input pins** that can toggle with no output switching (a side vector that
  masks them: nand2_1 A with B low; none for buf_1, clkinv_8, fa_1): E(VPWR) over the rise and the
  fall of the pin, mean over those vectors, 7 log-spaced input_transition_time points from 0.01 ns to
  max_transition (`power/input_pin.sp`: each edge in its own transient from its DC state, as the arc
  tables, its window 2 ns past the ramp; on the former one-transient deck 6 ns changed no value by more
  than 5.7e-5 pJ, 0.4 % of the largest). Until 2026-12-17 the fall ran 2 ns after the rise in the same
  transient, and on a21oi_1's A1 and A2 (a series stack, its middle node still drifting) fall_power
  came out low: A1 0.00270 against 0.00291 pJ from the DC state at 0.01 ns (-7.4 %), -2.6 % at 1.5 ns;
  A2 0.00255 against 0.00277 pJ (-7.9 %), -2.9 % at 1.5 ns (a 20 ns gap still left -5.5 % and -5.1 %);
  rise_power and nand2_1's pins moved by at most 0.31 % (`piecegrid characterize --cells
  nand2_1,a21oi_1,dfxtp_1 --size 5 --spacing log`, plain, before and after; the arc tables that take
  these energies out moved with them). CI (`tests/test_power.py`) holds A1 and A2 to each edge run
  alone in a deck of the test's own, within 0.1 %. Not negligible: nand2_1 A -0.0027 / +0.0033 pJ on a
  rise / fall, the size of the arc tables at the lightest load. OpenSTA adds it on every toggle of the pin, which
  is why the arc tables subtract it. The mean hides a spread between quiet vectors (largest seen:
  o2bb2a_2 A1_N, 0.0045 pJ); the group's comment names the vectors averaged.
* **leakage_power per input vector** (`when`, every state) and **cell_leakage_power**, their mean (the
  kit's rule: its value is the state mean, and OpenSTA with inputs at duty 0.5 reports it): a DC
  run per state (`power/leakage.sp`), VDD x (I(VPWR) + I(VPB)) in leakage_power_unit (nW): VGND and
  VNB sit at 0 V, so that is all the power the cell draws. **ngspice's default gmin (1e-12 S across
  every junction) is what made the plain netlist's leakage 2x to 72x (median 4.5x) too high**: the
  states' values at gmin 1e-18 S are within 0.035 % of those at 1e-20 S over all 68 states of the ten
  cells, at 1e-12 S a median 4.5x and up to 71.6x. Junction areas are not the cause: plain and
  extracted netlists give nearly the same leakage (below).

`python -m piecegrid.power.report --netlists plain,extracted -j 6 > reports/power-tt.md` (ten cells,
run 2026-12-17 with each edge from its DC state, 5539 ngspice points on the plain netlists in 151 s
wall, 3881 on the extracted ones in 124 s, 6 cores) compares every
table with the kit's shipped tt one at every shipped 7x7 index point (fresh runs, every side vector of
the pair, their mean as written). Error = (ours - shipped) / max(|shipped|, 1/2 x 0.0005 pF x VDD^2):
energies cross zero (a falling output's fall_power is about -1/2 C VDD^2 plus the short-circuit
energy), so the floor is the energy the lightest load stores; `cycle` is rise + fall, the cell's own
energy a cycle, where the +-1/2 C VDD^2 no longer dominate. Pooled medians:

| netlists | rise_power | fall_power | cycle | leakage per state, ours / shipped (median, range) |
|---|---|---|---|---|
| plain | 9.2 % | 38.5 % | 33.9 % | 1.24 (0.10 to 26.1) |
| extracted (C) | 12.7 % | 38.5 % | 11.7 % | 1.17 (0.08 to 25.9) |

* The cell's own energy needs the layout's capacitance as the delays do: per cycle 33.9 % plain,
  11.7 % extracted (clkinv_8 34.4 -> 10.8 %, buf_1 35.1 -> 8.8 %, maj3_1 35.5 -> 3.5 %). Input pin
  energies are below the kit's: ours / shipped median 0.57 plain (0.0 to 1.94; a21oi_1 B1 under A1&A2
  draws next to nothing where the kit has 0.0017 pJ), 0.68 extracted (0.04 to 1.66).
* At the heaviest shipped load every single-output cell's tables are within 5.8 % of the kit's on
  both edges, except xnor2_4 (26.6 %): the kit's A->Y there is +0.009 pJ over 1/2 C VDD^2 on the rise
  and +0.092 pJ over -1/2 C VDD^2 on the fall, like one side vector alone (B high: ours +0.010 and
  +0.064 pJ at 0.1 pF), where piecegrid writes the mean of both (B low: -0.009 pJ on the fall). fa_1
  (22 to 27 %) switches SUM and COUT on every edge; the kit's A->COUT rise_power at its heaviest load
  is 0.015 pJ below 1/2 C VDD^2, which no split of E(VPWR) - 1/2 C VDD^2 gives: the kit treats
  two-output edges in a way it does not document.
* Leakage: 90 to 98 % of piecegrid's comes from VPB (the PMOS drains to the n-well); VPWR alone would
  be far under the kit's. Per state the ratio spreads 0.1x to 26x (maj3_1, a21oi_1, fa_1 A&B&CIN at
  8x), plain and extracted alike (extracted / plain per state: median 0.98, 0.30 to 0.99: the junction
  areas lower it a little); cell_leakage_power is within 3x of the kit's for every cell (maj3_1 2.98x,
  mux2i_1 0.63x).
* Against fresh ngspice runs at off-grid points (6 per related_pin/output pair, every side vector), a
  5x5 log/log library: 59 of 62 groups within 10 %; a21oi_1 A2->Y 10.9 %, xnor2_4 B->Y 17.2 %
  (fall_power at 0.059 ns, 0.011 pF: 0.00156 pJ in the table against 0.00133 pJ),
  nand2_1 B->Y 14.0 % (fall_power at a slow input and the lightest load, -0.00011 pJ in the table
  against -0.00022 pJ, below the floor): a coarse
  grid's loss, as the study measures it for delay, so CI holds the 10 % on the released library (the
  certified grid of the study sample, power on the delay tables' indices) and prints the 5x5 figure
  beside it. It is interpolation, not noise: fresh runs at nine slews trace a smooth convex
  curve (at 0.0006 pF: -0.00043 pJ at 0.43 ns, -0.00022 at 0.68, +0.00094 at 1.5) that the 5x5 grid
  spans with one segment from 0.43 to 1.5 ns.

CI (`tests/test_power.py`, on the sample's own runs): one internal_power group per pair equal to the
mean of its side vectors' tables, input pin tables exactly on the pins with a quiet vector, a
leakage_power per state and their mean, OpenSTA reading it silently; OpenSTA's report_power on one
buf_1 and one nand2_1 equal to the figure the written tables give by Power.cc's rules (internal and
leakage, to 1e-4); `when` ignored and a doubled group counted by report_power (the reason above);
the shipped comparison (full 7x7 for nand2_1, buf_1, clkinv_8; fa_1 at rows and columns 0, 3, 6) with
the heaviest-load convention check on the single-vector, single-output pairs; the 5x5 tables against
fresh off-grid runs (10 %, missed on nand2_1 B->Y as above); and two deliberate test faults (planted by
`tests/faults/data.py` in a copy of the library) caught by value
on the group that carries them (rise_power/fall_power swapped: 496 %; every value x1000: 101384 %)
while the unplanted group passes. 446 transient points beyond the sample's tables (314 at shipped
index points, 132 off-grid), and 14 input pin and 16 leakage points in the sample itself: from an
empty cache on two cores, 44 s and 25 s beyond the sample's 193 s (`pytest --durations=0
tests/test_power.py`, 263.8 s in all).

## Sequential cells

```sh
.venv/bin/piecegrid characterize --cells dfxtp_1,nand2_1 --size 7 --out build/mine          # plain netlist
.venv/bin/piecegrid extract --cells dfxtp_1 --method c --out build/extracted                  # Magic, LVS-checked
.venv/bin/piecegrid characterize --cells dfxtp_1 --size 7 --netlist build/extracted/extracted_c.spice \
    --constraint-index 0.01,0.5,1.5 --out build/mine_extracted --check
.venv/bin/python -m piecegrid.sequential.evidence --netlist build/extracted/extracted_c.spice  # against shipped
.venv/bin/python -m piecegrid.sequential.evidence --cells edfxtp_1                             # the enable flop
```

Flip-flops with one clock, one data input, at most one active-low asynchronous clear or preset (or
instead an active-high loopback enable) and one output (dfxtp_1, dfrtp_1, dfstp_2, edfxtp_1 and their
sizes), and latches with one active-high enable, one data input and one output (dlxtp_1; see
"Latches" below), are characterised with `characterize` (the first command above: 1251 ngspice
points, 266 s on 2 cores, CLK->Q 7x7, constraints 5x5: they default to `--size` points a side, at most
5, spaced as index_1, or take `--constraint-index`); latches with an active-low enable (dlxtn) or a
reset (dlrtp), clock gates, scan flops (sdf*, sedf*), both set and reset, and a second output
(edfxbp_1, dlxbp_1) are refused before any run, in one line naming the cell (not done yet). `study` refuses flip-flops (it measures combinational
interpolation loss). What is measured, each by its own module in
`piecegrid/sequential/` with its point body (`.sp`) beside it, every number from ngspice runs:

* **State element** (`state.py`): one run changes CLK and D one at a time and samples Q; of Liberty's
  eight one-bit candidates (`ff` or `latch`, clock and data of either polarity) exactly one must
  match. dfxtp_1 gives `ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }` (checked in CI
  against the kit's Liberty and its Verilog's `udp_dff$P`); Q's function is `"IQ"`, CLK has `clock : true`.
  With two inputs besides the clock, five runs (the last three added for the enable) tell apart 48
  candidates: next_state one input and a clear or preset the other (32), or next_state one input when
  the other, an enable, is active and IQ otherwise (16); `tests/test_sequential_edf.py` checks that no two
  agree wherever both are known (the first two runs alone leave 120 ordered pairs agreeing).
* **CLK->Q** (`clock_to_q.py`): `rising_edge`, `timing_sense : non_unate`, cell_rise, cell_fall,
  rise_transition, fall_transition over clock slew x load (the grid of `--size`/`--spacing`). A fast
  clock pulse first stores the opposite value (the state at t = 0 is unknown); D settles 1 ns before
  the measured edge. Q's `max_capacitance` by the secant search the combinational outputs use.
* **Setup and hold** (`constraints.py`): `setup_rising` and `hold_rising` groups on D, related_pin CLK,
  rise_constraint (D rising) and fall_constraint over related_pin_transition (CLK) x
  constrained_pin_transition (D), their own `lu_table_template`. **Criterion** (also in each Liberty's
  header comment and in the report): a capture passes when Q reaches the value it must hold with a
  CLK->Q delay at most 10 % above its value with D far from the edge (same slews, 0.005 pF), and stays
  there; the constraint is the smallest D-to-CLK offset (50 % crossings) that passes, found by bisection
  to 1 ps, the passing end written. Every search first runs its far end (it must capture: the reference
  delay) and its near end (it must fail, else the bracket widens, at most 3 times, then an error names
  the point). All searches step in lockstep, one pool per round. Max step: Q's expected transition / 10
  (on dfxtp_1, /5 and /20 found offsets at most 0.8 ps apart, measured before the quiet time below).
  Every capture waits 1 ns after the state-setting pulse before D or the clock moves, and 1 ns plus
  the settle time after the last edge before Q is judged: with 50 ps instead, dfxtp_1's setup at
  (0.01, 0.01) ns came out 88 ps larger and dfstp_2's near-end runs started with Q still moving.
* **min_pulse_width** (`pulse_width.py`): CLK high (rise_constraint) and low (fall_constraint) over
  clock slew, by the same capture test and bisection, each searched capturing a 1 and capturing a 0 (the
  first pulse stores the other value), the wider written: Liberty's min_pulse_width is one value a pin
  and slew whatever the data, so it is the pulse that captures either (the kit's header declares
  `min_pulse_width_mode : "max"`). Until 2026-12-17 only a 1 was searched. On dfxtp_1 (plain, tt) the
  low pulse that captures a 0 is the wider: 0.1280 against 0.0928 ns at 0.01 ns clock slew, 0.1286
  against 0.1013 at 0.035 ns, 0.1401 against 0.1255 at 0.070 ns, both at the full-swing floor from
  0.122 ns on; the high pulse needs more for a 1 (0.0997 against 0.0528 ns at 0.01 ns), so its table
  did not move (`piecegrid characterize --cells nand2_1,a21oi_1,dfxtp_1 --size 5 --spacing log`: the
  fall_constraint 0.0928, 0.1013 -> 0.1280, 0.1286 ns at 0.01, 0.035 ns). On the Magic-extracted
  dfxtp_1 (CI's flop) the low pulse at 0.01 ns is 0.2344 ns capturing a 0 and 0.1915 capturing a 1, the
  kit's 0.2082 between them (so against the shipped table it went from 16.7 ps under to 26.2 ps over);
  dlxtp_1's GATE needs more for a 1 (0.1837 against 0.0987 ns) and did not move. A pulse narrower
  than its own two ramps does not reach the rail, so the search starts at that full-swing floor (slew /
  0.6 here), and where even that pulse captures, the floor is the value (as in the shipped tables at
  0.5 and 1.5 ns). CI: both values searched at every slew, the wider written (dfxtp_1 and dlxtp_1's GATE).
* **Pin capacitance** (`pin_caps.py`): CLK, D (and RESET_B or SET_B), as the combinational pins' (see
  "What `make study` does", 3): the charge from the start of each edge's ramp to the input's delay
  threshold over the volts it swings there, at 0.1 ns and 0.005 pF, worst over the other pin's two levels, `capacitance`
  their mean. The pin falls 0.5 ns after it rises in one transient; 5 ns instead changed no value of
  dfxtp_1's to the sixth digit.
* **Enable** (edfxtp_1; `constraints.py`, `pin_caps.py`): the runs give `next_state : "(D&DE) | (IQ&!DE)"`,
  the kit's own string (checked in CI against the kit's Liberty, and at all eight (D, DE, IQ) against
  its Verilog's `udp_mux_2to1` feeding `udp_dff$P`, the mux's table read from the kit's `primitives.v`).
  DE is held at 1 in every other measurement: CLK->Q has D toggling with DE = 1 (Q rises and falls,
  as dfxtp_1), D's setup and hold are D's with DE = 1, min_pulse_width is the clock's with DE = 1. DE
  gets its own `setup_rising` and `hold_rising` over CLK slew x DE slew with D != Q, so that the
  enable decides what the edge captures: the first pulse stores a value, D goes to the other 1 ns
  before DE's edge may start. DE rising before the edge and falling after it must let D in, judged by
  the criterion above; DE falling before the edge and rising after it must keep the stored value, and
  there (no transition is the right outcome) a capture passes when Q never crosses 50 % and ends at
  its rail, as removal's. Both sides are searched (Q = 0, D = 1 and Q = 1, D = 0) and each point is
  the larger value, the one that holds whichever D is: on the extracted flop at the shipped 3x3
  points (a one-off run of both sides' 36 searches, 500 ngspice runs) the sides differ by 64.8 ps
  median, 224.6 ps worst (DE setup rise_constraint at (0.01, 0.01): Q = 1 needs that much more), so
  one side alone would understate about half the points; CI prints the plain flop's difference. DE's pin capacitance is the
  worst over CLK's two levels and D's two levels. Yosys's `dfflibmap` maps a 4-bit enable register
  (`enable_register.v`) onto four edfxtp_1 with the enable on DE (no mux), and OpenSTA times it
  (`counter.tcl`): its setup and hold checks at D and DE equal piecegrid's table lookups.
* **Clear or preset** (`asynchronous.py`; the state runs find which pin it is and its polarity: two
  sequences tell apart all 32 candidates of next_state and clear/preset over the two non-clock pins):
  `ff` gets `clear : "!RESET_B"` (dfrtp_1) or `preset : "!SET_B"` (dfstp_2); Q gets the `clear`
  (positive_unate, cell_fall, fall_transition) or `preset` (negative_unate, cell_rise,
  rise_transition) arc over the pin's slew x load; the pin gets `recovery_rising` (its release before
  the clock edge: the smallest offset at which the edge still captures D within the criterion, as
  setup) and `removal_rising` (the release after the edge: the smallest offset at which the edge is
  still ignored, Q never crossing 50 % and staying forced), both rise_constraint over CLK slew x the
  pin's slew, and `min_pulse_width` fall_constraint (the narrowest low pulse that forces Q within the
  criterion). The pin is held released in every other measurement. `characterize --cells
  dfstp_2,dfrtp_1 --size 2 --constraint-index 0.01,1.5 --check` (plain): OpenSTA reads both with no
  warning (dfstp_2 only outside CI).

Checks (`tests/test_sequential.py`, CI, fresh runs of the Magic-extracted dfxtp_1: CLK->Q on a 3x3
log/log grid, constraints and pulse widths at the shipped index points 0.01, 0.5, 1.5 ns, 564 ngspice
runs in 48 bisections (532 in 42 before each pulse was also searched capturing a 0) plus 49 CLK->Q runs
at the shipped 7x7 points): OpenSTA reads the Liberty with no warning and Yosys imports it; a 4-bit
counter (`counter.v`) mapped by Yosys
`dfflibmap -liberty` and `abc -liberty` (`counter.ys`) with dfxtp_1 and nand2_1, clkinv_8, buf_1 (extracted, 3x3) is timed by
OpenSTA `report_checks` (`counter.tcl`): every "library setup time" and "library hold time" it
prints equals the bilinear lookup of piecegrid's table at the printed clock and data slews (seen:
8 setup and 8 hold checks, within 5.7e-07 ns); at transistor level, D moved at the library's value
+ 5 ps is captured within the criterion and at - 5 ps it is not, for setup and hold, rise and fall,
at the three diagonal index points (`semantics.py`; all 12 held); the setup and hold tables swapped (a deliberate test fault,
`tests/faults/data.py`, in a copy of the library) are caught by value (`sequential/check.py`) against this
run's bisections on both arcs (e.g. setup rise_constraint -0.1648 ns in the library against 0.2514 ns
from ngspice at (0.01, 1.5)) while the unplanted library passes the same check; `characterize --cells
dfxtp_1,...` writes the same tables. `tests/test_sequential_async.py`: the clear and preset found by
the runs of dfrtp_1 and dfstp_2 equal the kit's Liberty (`clear : "!RESET_B"`, `preset : "!SET_B"`) and
Verilog (`udp_dff$PR` / `$PS` behind a `not` of the pin); the extracted dfrtp_1 on a 2x2 grid
(constraints at 0.01 and 1.5 ns) is written and read by OpenSTA with no warning, and its clear arc is
held to the extracted 10 % median at the shipped 7x7 points (seen: delay 1.1 %, transition 4.1 %;
recovery 54.2 / 94.3 ps, removal 25.3 / 56.4 ps median / worst). The two files took 7 min 10 s from an
empty cache on 2 cores of a loaded 8-core machine (the fixtures' characterisation 3.6 and 1.6 min).

`tests/test_sequential_edf.py` (CI, fresh runs of the kit's plain edfxtp_1: CLK->Q on the 3x3 log/log
grid, constraints and pulse widths at the shipped 0.01 and 0.5 ns, two of the three: DE's two sides
triple D's bisections, and the 1.5 ns points cost most; 52 bisections, 652 runs; the file took 123 s
from an empty cache on 2 cores of the loaded machine): the 48 two-input state candidates told apart,
the enable against the kit's Liberty and Verilog, the tables (setup + hold > 0 on D and DE, every
bisection at 1 ps, DE's tables the larger side at every point, the 16 DE searches where the stored
value must stay judged so), OpenSTA reads the Liberty with no warning and Yosys imports it; the
enable register mapped by `dfflibmap` onto four edfxtp_1 with `en` on DE, whose 32 OpenSTA setup and
hold checks at D and DE equal the table lookups (seen: within 4.8e-07 ns); sedfxtp_1 and edfxbp_1
still refused. Its figures (plain netlist): D setup and hold against the shipped at the four (0.01,
0.5) points, median 49.0 and 47.3 ps, DE's 82.5 and 44.0 ps; DE's sides differ by 39.7 ps median
(-92.0 to +115.6 ps).

Against the kit's shipped tt tables at the shipped index points (`reports/sequential-tt.md`, the
evidence command above with `--cells dfxtp_1,dfrtp_1,dfstp_2`, 2026-12-17; not rerun since the issue 19
changes of the same day, so its min_pulse_width figures searched a 1 only, its pin capacitances are the
whole-edge charge, and Q's fall_power took out the clock's falling energy; median / worst of
|shipped - ours| / max(|ours|, 0.01 ns), constraints in ps against the 1 ps resolution):

| cell | CLK->Q delay | transition | setup | hold | CLK min_pulse_width |
|---|---|---|---|---|---|
| dfxtp_1 extracted | 3.2 / 10.7 % | 7.5 / 13.4 % | 20.8 / 70.9 ps | 10.5 / 33.1 ps | 0.0 / 16.8 ps |
| dfrtp_1 extracted | 5.9 / 16.9 % | **11.2** / 19.4 % | 20.3 / 66.8 ps | 11.6 / 35.0 ps | 0.0 / 15.1 ps |
| dfstp_2 extracted | 2.9 / 7.2 % | 5.8 / 10.4 % | 26.8 / 109.1 ps | 20.6 / 86.7 ps | 0.0 / 12.5 ps |
| dfxtp_1 plain | 50.6 / 98.2 % | 12.1 / 60.1 % | 39.9 / 101.4 ps | 41.7 / 108.2 ps | 0.0 / 115.4 ps |
| dfrtp_1 plain | 56.8 / 96.9 % | 18.5 / 49.6 % | 39.4 / 97.4 ps | 42.7 / 113.9 ps | 0.0 / 113.7 ps |
| dfstp_2 plain | 48.8 / 84.9 % | 11.3 / 54.2 % | 35.6 / 138.6 ps | 55.3 / 142.7 ps | 0.0 / 126.0 ps |

| cell | clear/preset delay | transition | recovery | removal | pin min_pulse_width |
|---|---|---|---|---|---|
| dfrtp_1 extracted | 1.1 / 3.8 % | 4.1 / 9.0 % | 54.2 / 94.3 ps | 25.3 / 56.4 ps | 0.0 / 118.1 ps |
| dfstp_2 extracted | 5.1 / 8.5 % | 8.7 / 9.4 % | 11.4 / 13.2 ps | 12.9 / 15.1 ps | 0.0 / 19.4 ps |
| dfrtp_1 plain | 22.3 / 51.6 % | 26.1 / 61.6 % | 240.3 / 353.4 ps | 178.3 / 262.9 ps | 0.0 / 6.8 ps |
| dfstp_2 plain | 23.8 / 42.4 % | 8.4 / 41.9 % | 109.4 / 214.7 ps | 115.9 / 219.9 ps | 0.0 / 61.7 ps |

Plain dfxtp_1 per table: cell_rise 39.7 %, cell_fall 61.0 %, rise_transition 11.9 %, fall_transition
18.1 % (the plain netlists lack the wiring capacitance of their internal nodes: dfxtp_1's CLK and D pin
capacitance 26 % and 35 % below the shipped values, 13.5 % and 9.0 % above them extracted). On its
own, extracted dfrtp_1's CLK->Q transition median is 11.2 % (its rise_transition 17.7 %; dfxtp_1's
12.7 %, fall_transition 4.3 %): per cell and table these are above the mission's 10 %. The mission's
bound is a median per table over the library (see "Two bounds" below), and CI holds it there: the CLK->Q
tables of the extracted dfxtp_1 and dfrtp_1 are pooled with the ten extracted combinational cells at
the same 3x3 sample of the shipped points (`tests/test_extract.py`), each cell's own figures printed.
dfrtp_1's clear arc is held to 10 % per arc type on its own; dfstp_2 is within 10 % on every arc type
but is not in CI.

The same command reads every written table (CLK->Q on 7x7 log/log, the constraints and pulse widths on
the 3x3 shipped index points) at off-grid points, > 1 % from every index, against fresh runs there:
CLK->Q and Q's internal power at 16 points a cell, setup and hold at 4 bisected (clock slew, data slew)
points, the clear/preset arc and a latch's D->Q on a 4x4 tensor of off-grid values, recovery and removal
on 2x2, the pulse widths at 2 slews (`reports/sequential-tt.md`, 2026-12-17). Extracted, worst over
the four cells: CLK->Q delay 0.8 %, transition 1.2 %, clear/preset delay 0.2 %, transition 0.5 %
(the release rule's 5 % holds on every delay and transition arc), Q internal power 10.1 % (dfrtp_1;
median 0.0 %), setup 9.1 ps, hold 9.1 ps, recovery 5.7 ps, removal 4.7 ps, RESET_B/SET_B pulse width
9.6 ps. The clock pin's min_pulse_width is the loosest: 33.6 to 46.8 ps median, worst 65.4 ps
(plain 74.5 ps), because the narrowest full-swing pulse grows steeply with slew (dlxtp_1's GATE:
0.18, 0.83, 2.50 ns at 0.01, 0.5, 1.5 ns) and three points read linearly cut the curve (a finer
constraint index is the expected cure, not measured here). Plain: delay 1.0 %, transition 1.1 %, recovery 10.4 ps, removal
8.9 ps. CI runs this check on the extracted dlxtp_1's 3x3 tables (`test_latch_offgrid_covers_every_arc_type`:
every arc type the latch carries is checked, none left out).

edfxtp_1, the same command with `--cells edfxtp_1` (`reports/sequential-edfxtp-tt.md`, 2026-12-17, 2
cores; before the issue 19 changes, as above: pulse widths capturing a 1 only, whole-edge pin
capacitance); "DE" are the enable's own setup and hold, each point the larger of its two sides:

| edfxtp_1 | delay | transition | setup | hold | DE setup | DE hold | min_pulse_width |
|---|---|---|---|---|---|---|---|
| Magic-extracted (C) | 4.5 % / 15.1 % | 7.4 % / 17.6 % | 47.5 / 162.6 ps | 34.4 / 123.4 ps | 50.5 / 113.8 ps | 23.3 / 97.7 ps | 0.0 / 216.2 ps |
| plain netlist | 39.6 % / 115.9 % | 18.2 % / 62.3 % | 66.0 / 167.8 ps | 61.1 / 173.4 ps | 74.4 / 171.4 ps | 50.3 / 188.0 ps | 0.0 / 303.1 ps |

Extracted per table: cell_rise 7.9 %, cell_fall 3.4 %, rise_transition 12.2 % (as dfxtp_1's 12.7 %),
fall_transition 5.6 %; D's setup fall_constraint is the furthest (median 100.1 ps, rise 6.6 ps), then
DE's setup rise_constraint (63.5 ps) and D's hold fall_constraint (63.4 ps). With one side only (Q = 0,
D = 1) the extracted DE medians were 19.8 (setup) and 22.9 ps (hold), worst 162.0 and 188.3 ps: the
larger side moves the medians away from the shipped tables and the worst toward them. Pin capacitance
against the shipped: CLK, D, DE -24.2, -26.2, -20.5 % plain, +15.9, +10.2, +9.4 % extracted; Q's
max_capacitance -16.9 % and -17.4 %. Off-grid (CLK->Q 7x7 and D's 3x3 tables against fresh runs):
delay worst 1.0 %, transition 1.5 % (plain) and 1.0 % (extracted); D setup worst 16.2 and 13.7 ps,
hold 7.6 and 10.5 ps.

### Latches

`characterize --cells dlxtp_1 ...` (every piece from the project's runs, the same modules as the flops):
the state runs give `latch ("IQ","IQ_N") { enable : "GATE"; data_in : "D"; }` (checked in CI against the
kit's Liberty and its Verilog's `udp_dlatch$P`); GATE -> Q `rising_edge` (non_unate) on the CLK->Q
grid, with the flop's waveforms (the first pulse stores the opposite value with the latch open, D
moves while it is closed, GATE opens); D -> Q while open (`transparent.py`: `combinational`,
positive_unate, measured exactly as a combinational arc with GATE held at 1, on the same grid);
`setup_falling` and `hold_falling` on D against GATE's closing edge (`constraints.py`, bisection to
1 ps: the latch starts open, D moves `offset` before / after GATE's falling 50 % crossing; setup passes
when Q follows D with D->Q at most 10 % above its value with D far from the closing edge and holds it
after, the kit's own criterion, `violation_delay_degrade_pct : 10`; hold passes when Q keeps the old
value, never crossing 50 %); GATE's `min_pulse_width` high (rise_constraint, the only one the kit
writes); pin capacitance as the flops'. Yosys's `dfflibmap` maps a 4-bit latch register
(`latch_register.v`) onto four dlxtp_1, and OpenSTA times it with the tables: its latch setup check
appears in the path's time-borrowing section ("library setup time"), the hold check as a flop's.

`tests/test_sequential_latch.py` (CI, fresh runs of the Magic-extracted dlxtp_1: GATE->Q and D->Q on
a 3x3 log/log grid, constraints and pulse width at the shipped 0.01, 0.5, 1.5 ns, 42 bisections and
532 runs, 39 and 516 before GATE's pulse was also searched letting a 0 through; 168 s on one core of a
loaded machine, before that): the state element against the kit's Liberty and
Verilog; dlxtn_1, dlrtp_1 and dlxbp_1 refused by name; the tables (setup + hold > 0 on both of D's
edges, every bisection at 1 ps); OpenSTA and Yosys read the Liberty with no warning; the latch
register's 16 OpenSTA checks equal the table lookups (seen: within 4.0e-07 ns); at transistor level
D moved at the library's value + 5 ps passes and - 5 ps fails, for setup and hold, rise and fall, at
the three diagonal points (12 of 12 held); the setup_falling and hold_falling tables swapped (a deliberate
test fault, `tests/faults/data.py`) caught by value on both arcs, the unplanted library passing the same check.

### Power of flip-flops and latches

`sequential/power.py`, in the combinational cells' convention (see "Power"), every number from the
project's runs:

* **Pin energy**: the clock (a latch's GATE) rising and falling with D at the stored value, so Q stays
  put (mean over the two stored values), and D rising and falling with the clock low and high (a
  latch: low only) at 7 log-spaced input_transition_time points, each window 2 ns after its ramp, Q
  sampled at each window's end and refused if it moved (`pin_power.sp`); an enable (DE) toggling with
  D at the stored value, a clear or preset with Q already at the value it forces. Written as the pin's
  internal_power; OpenSTA adds it on every toggle of the pin. Each rise comes 2 ns after anything else
  moved (a flop has no DC state to start from; a quiet time that no longer changes the energy stands in
  for it): until 2026-12-17 it came 0.3 ns after the pulse that stored the value, and the rise energies
  were high, on the extracted dfxtp_1 CLK by 0.00065 pJ (3.6 %) at 0.12 ns, D by 0.00054 pJ (8 %) at
  1.5 ns (2 and 5 ns agree within 1.2e-5 pJ; the fall, 2 ns after the rise: 20 ns moves it by at most
  3e-5 pJ; one-off probe runs). The clock's energy with Q still, in the CLK->Q run's own windows, is
  then its table's rising value to 1e-5 pJ (CI, below).
* **Q's internal_power related to the clock**, on the CLK->Q grid, from the CLK->Q table runs
  themselves (`clock_to_q.sp` integrates i(VPWR) over each edge's window): E(VPWR) - 1/2 C VDD^2 - the
  clock pin's own energy on its rising edge at that slew, on both of Q's edges (Q rises and falls on
  the clock's rising edge, and each window holds that ramp alone), plus the rest of a rising Q's swing;
  a latch's Q also related to D, from the D->Q runs, less D's own energy on the edge that moves Q.
  Until 2026-12-17 the code took the clock's FALLING energy out of fall_power (0.01045 against
  0.00619 pJ at 0.104 ns on plain dfxtp_1), so the table was 0.0043 pJ low. Measured at (0.104 ns,
  0.0045 pF) without the clock pin's table (a one-off probe: the same clock waveform, load and windows
  with D held at the stored value, so Q stays): Q's fall_power 0.00659 pJ; the table read there was
  0.00216 pJ, now 0.00646 (a 5x5 grid's interpolation; 0.00655 run at that point); at 0.024 pF
  -0.02471 pJ, read -0.02908, now -0.02478 (`piecegrid characterize --cells nand2_1,a21oi_1,dfxtp_1
  --size 5 --spacing log`, plain). CI (`tests/test_sequential.py`): the same check at the middle of the
  extracted flop's grid (the clock's energy with Q still must be its table's rising value, within a
  quarter of the gap to the falling one; seen: 0.01796 pJ against 0.01797 rising, 0.02330 falling), the
  falling energy caught, and `arc_power` on made-up unequal energies in both orders.
* **Leakage per state**: every reachable state of the inputs and Q (the kit's own `when` lists: 8 for
  dfxtp_1, 6 for dlxtp_1, whose open states have Q = D), VDD x (I(VPWR) + I(VPB)) at gmin 1e-18 S, and
  `cell_leakage_power` their mean. A storage loop has two operating points wherever it holds a value,
  and an operating point solved from scratch lands in either (dlxtp_1 at !D&!GATE&!Q came out with
  Q = 1.8 V after a transient had stored 0): so each state is reached by a DC sweep that moves the
  inputs one after another from a level where Q is stored, every point solved from the last
  (`leakage_cell.sp`, B-sources following one swept variable; one ngspice process a state). Holding
  the transient instead and reading the current later does not do: after 10 ns it was 711 pA, after
  1 us 24.5 pA, after 10 us 20.7 pA (a quasi-DC settling over microseconds).

Against the kit's shipped tt tables at its own index points (`reports/sequential-tt.md`, the evidence
command with `--cells dfxtp_1,dfrtp_1,dfstp_2,dlxtp_1`, 2026-12-17, before Q's fall_power took out the
clock's rising energy: the fall_power figures below are the old code's; error (shipped - ours) /
max(|ours|,
1/2 x 0.0005 pF x VDD^2), median / worst), Magic-extracted: the clock pin's energy 2.7 to 5.6 % / 7.8 to
9.9 % for the four cells (plain netlists: 110 to 137 %, the internal clock wiring's capacitance
missing); Q's rise_power 1.6 to 5.1 % / 8.1 to 12.5 %; Q's fall_power 14.3 to 71.1 % / 62 to 409 % (it
crosses zero near -1/2 C VDD^2, so most of that is the floor's share); D's own energy about half the
kit's on its rise (the kit's 2.05x to 2.14x ours on the flops, 1.8x on dlxtp_1), and on its fall two
thirds of the kit's on the flops (1.15x on dlxtp_1); leakage per state 22.7 to 45.2 % / 32 to 75 % (both directions). Not looked into further: the D pin
tables (which clock levels and stored values the kit averaged over is not written in its Liberty), and
the leakage spread, which the combinational cells show too (see "Power"). With the 2026-12-17 fixes
(the clock's rising energy in Q's fall_power, the quiet time before a pin's rise), CI's extracted dfxtp_1
at the shipped 7x7 points (`tests/test_sequential.py` figures): Q's rise_power median 5.2 %, fall_power
8.5 %, worst 25.5 % over both; the clock pin's energy 3.4 % / 5.2 %.

dlxtp_1 against the kit's (same report, before the issue 19 changes): Magic-extracted GATE->Q delay
4.1 % / 10.6 %, transition 7.5 % / 12.3 %,
D->Q delay 6.6 % / 11.1 %, transition 7.1 % / 12.5 %, setup_falling 16.7 / 61.8 ps,
hold_falling 18.5 / 80.5 ps, GATE's min_pulse_width 0.0 / 6.2 ps, pin capacitance GATE +13.2 %, D +15.2 %;
plain: GATE->Q delay 41.7 % / 95.0 %, D->Q 25.5 % / 67.5 %. Off-grid (7x7 and 3x3 tables against fresh
runs, extracted): GATE->Q delay worst 0.8 %, transition 0.4 %, D->Q delay 0.4 %, transition 0.3 %, setup
8.6 ps, hold 9.1 ps, GATE's min_pulse_width 65.4 ps, Q internal power 3.5 %.

CI (`tests/test_sequential.py`, `tests/test_sequential_latch.py`, the extracted dfxtp_1 and dlxtp_1): the
leakage states are the kit's (as sets of literals) and cell_leakage_power their mean; the pins'
internal_power groups and Q's; OpenSTA's `report_power` on one instance with only the clock toggling
(`power_clock.tcl`: every other input still) equals the clock pin's mean(rise_power, fall_power) at the
slew x the density, and its leakage the states' mean (within 1e-4; seen on dlxtp_1: 1.3769e-06 W
both; cell_leakage_power 0.0090 nW, the kit's 0.0079 nW).

## A routed design: gcd (`make gcd`), and coverage

```sh
make gcd                 # needs FLOW_HOME (OpenROAD-flow-scripts' flow/); GCD_GRID="--size 7 --spacing log,log" for one grid
make gcd-extracted       # the same on Magic extractions of gcd's cells (reports/gcd-tt-extracted.md)
.venv/bin/piecegrid coverage --out reports/coverage.md
```

`make gcd` runs the ORFS flow for sky130hd/gcd once into `build/gcd/flow` (skipped when `6_final.spef`
is there; about 4 min on 2 cores), then `piecegrid characterize --cells-from-netlist 6_final.v
--skip-unsupported` (`piecegrid/verilog.py` reads the netlist, refusing anything but structural Verilog
with `file:line:` and what it found: 67 cell kinds, 471 instances; cells
without timing would be skipped and named; cells piecegrid refuses are named, and without
`--skip-unsupported` refuse the netlist), then `piecegrid design`: OpenSTA on `6_final.v` + `.spef` +
`.sdc` with the kit's shipped tt Liberty and with piecegrid's (`piecegrid/design/timing.tcl`), the
comparison and the SPICE referee, written to `reports/gcd-tt.md` (plots in `build/gcd/plots/`).

* **Every cell from piecegrid's own runs.** gcd's 67 cell kinds are all in piecegrid's library: 63
  combinational, the tie cell conb_1 (HI = 1 and LO = 0 from a DC run of its netlist) and the
  flip-flops dfxtp_1, dfxtp_4 and edfxtp_1 (35 instances; `piecegrid/sequential`). A library that lacks
  a timed cell the netlist uses is refused before OpenSTA runs, naming the cell: no design is timed
  with tables piecegrid did not measure.
* **Grid: each combinational cell on its certified release grid** (`GCD_GRID ?= --release --size 7
  --spacing log,log`: `characterize --release` runs the study's certification, `certify.py`, per cell;
  the flip-flops, not certified, on 7x7 log/log with constraints on 5 slews). Seen (2026-12-17, tt,
  plain netlists, `make gcd JOBS=6` beside other work, 111 min 54 s wall): all 63 certified, 19 cells at
  5x5, 12 at 7x7, 17 at 9x9, 13 at 11x11 and nor2_2 at 13x13, worst 4.98 % (o21ai_4); 334779 ngspice
  points, 32585 s of ngspice process time. OpenSTA read the library with no warning (67 of 67 cells)
  and Yosys imported 67. The earlier projection from a two-cell sample (`python -m
  piecegrid.design.release_cost`: 18.0 h of ngspice, 2.3 h wall on 8 cores) overstated it twice: the
  whole took 9.1 h of ngspice.
* Seen (same run, `reports/gcd-tt.md`): worst setup slack shipped -1.670 ns, piecegrid -1.083 ns; TNS
  -75.18 / -43.28 ns; worst hold slack 0.582 / 0.426 ns. Per setup endpoint the arrival under
  piecegrid's library is a median 538.7 ps (23.5 %) earlier; the first stage of the worst path,
  edfxtp_1's CLK->Q, is 402.5 ps shipped against 256.9 ps ours (the plain netlist lacks the flop's
  internal wiring capacitance: see "Sequential cells"). **Referee** (the kit's plain cell netlists with the
  path's SPEF R and C, side inputs at the `when` group OpenSTA takes, the launching flop simulated from
  its clock pin): worst setup path, edfxtp_1's CLK through 9 cells to port resp_msg[11], ngspice
  1.7076 ns, OpenSTA with piecegrid's library +2.9 % (goal 5 %: held), with the shipped library
  +30.6 %; worst hold path (edfxtp_1 to edfxtp_1 through a mux2_4) ngspice 0.3916 ns, piecegrid
  -4.8 % (held), shipped +40.6 %. The referee simulates the same plain netlists piecegrid characterises;
  the kit's tables were made with layout parasitics, so most of the shipped library's distance here is
  that difference, not its interpolation: the extracted run below shows it.
* **On Magic-extracted netlists** (`make gcd-extracted GCD_GRID="--size 7 --spacing log,log" JOBS=3`,
  `reports/gcd-tt-extracted.md`, 2026-12-17): every one of the 67 cells extracted (C only, the library
  method) and LVS-clean against the kit's netlist, characterised on 7x7 log/log (not the certified
  release: that is `make gcd-extracted` as it stands, not run), the referee simulating the same
  extractions. Worst setup slack shipped -1.670 ns, piecegrid -1.713 ns; TNS -75.18 / -79.36 ns; worst
  hold slack 0.582 / 0.650 ns; per setup endpoint the arrival a median 28.3 ps (1.70 %) earlier than
  shipped, worst 122.4 ps. Referee: setup path (edfxtp_1's CLK through 10 cells to another edfxtp_1),
  ngspice 2.4889 ns, piecegrid +0.8 %, shipped -3.9 %; hold path (port `reset` through 2 cells to a
  dfxtp_4) ngspice 0.6334 ns, piecegrid +3.8 %, shipped +13.5 %. With layout parasitics in, the two
  libraries time gcd alike and piecegrid's is the closer to ngspice on both paths. The first attempt
  stopped on an error, not a default: the extracted edfxtp_1's leakage sweep ended in the wrong stored
  value at one state; such a state is now swept again with a finer step (`sequential/power.py`,
  tested on the extracted edfxtp_1).
* **Coverage** (`piecegrid coverage`, `reports/coverage.md`; nothing simulated, the checks
  `characterize` makes before its first run): of the 428 cells of the kit's tt Liberty, 12 have no
  timing (decap, diode, bleeder: no output); piecegrid characterises 327 of the other 416 (78.6 %,
  conb_1 the one tie cell; dfxtp, dfrtp, dfstp, edfxtp_1 and the latches dlxtp_1 and lpflow_inputisolatch_1
  among them) and refuses 57 sequential (scan and two-output flip-flops, latches with an active-low enable,
  a reset or two outputs, clock gates), 13 tri-state, 11 with a second
  supply pin (KAPWR, LOWLVPWR) and 8 whose kit netlist lacks a pin, a supply port or a subckt
  (named in the report).
* CI (`tests/test_gcd.py`, about 2 min on 2 cores): a slice of gcd's cell kinds written for the tests
  (`tests/cases/gcd_slice/`: netlist, SPEF, SDC; clkinv_1, o21ai_0, nand2_1, buf_2, conb_1 and two
  dfxtp_1, the flop's constraints at two slews), characterised afresh on 5x5 log/log, timed both ways,
  its worst setup and hold paths refereed within 5 % (seen: -3.95 % and +0.01 %; shipped +8.46 % and
  +4.24 %; the setup path starts at the launching dfxtp_1's CLK, the flop simulated); a library lacking the flop refused by name; the Verilog and SPEF readers on malformed
  input; the coverage counts and the committed report.

## What CI checks (`make test`)

Fresh ngspice runs (an empty cache) on a fixed sample: clkinv_8, nand2_1, fa_1 and buf_1 on a 5x5
log/log grid (functions against the kit's, Liberty round trip through liberty-parser, OpenSTA reads
with no warning, Yosys maps, max_capacitance, the time-step rule against a /400 run, the cache), and
the study on four arcs (nand2_1 A and B, buf_1 A, clkinv_8 A; 5x5 and 7x7 log/log and the four 9x9
grids): shipped tables within a 25 % median (raw); every cell of the sample certified (none skipped: a
cell without a certified grid fails), its release Liberty written with every cell and read back within
5 % at the validation runs; one cell's tables scaled by 1.08 and by 0.92 in a copy of the results left
out of the release and listed with its measured error while its neighbours are kept;
and within 5 % (release_worst) at CI's own independent random sample (12 runs a timing group, a seed,
count and order not `held_out`'s, none a point the study ran nor within 1 % of an index, every one
simulated by ngspice in that call: its cache misses counted, a point served from the cache fails);
validation disjoint from selection and table points, each certification on its own draw (seed 29 + k)
and the held-out sample apart from all of them; optimised indices better than the log grid on the dense run; OpenSTA flagging a load or
an input slew just past the certified reach and nothing just inside; a transposed table flagged; the
proofs above (every `when` group of fa_1 by itself, and a planted change to one `when` group caught on
that group alone); and the fixed list of faults below ("Faults CI plants").
At ss and ff (`tests/test_corners.py`): buf_1's study at each corner, with that corner's supply,
temperature and thresholds in its Liberty, the raw shipped median per table against 25 %: where it
holds the corner's release is written and holds buf_1, where it misses (buf_1 at ss: cell_rise 34.5 %)
no release of the corner exists and the set's record lists the missed tables with their medians (the
tracking factor k printed beside as a diagnosis); buf_1's own k from this session's fresh runs equal to
the committed one, the certified tables within 5 % at validation runs (candidate library, and the
release where written), a 3-stage RC path within 10 % of ngspice at the corner, and the tt, ss and ff
candidate libraries read together as OpenSTA scenes (each scene's arrival equal to the library's alone;
ss slowest, ff fastest). The release rule itself (`tests/test_certify.py`, made-up candidates and runs, no
ngspice): three candidates whose selection and validation errors disagree (the best on selection misses on
validation, the worst on selection is best on validation): the first is certified and misses, the next on
selection is certified on a new draw (seed 30, none of the first draw's points) and released, the third never
gets a draw; over every permutation of the three validation errors the candidates certified are the selection
ranking's first ones in its order; the ranking unchanged by certificates attached; the limit of 5 draws a cell
(the cell then left out, the limit named); the held-out sample refused before any run when a planted point is a
selection, validation or dense point or lies 0.5 % from an index; and OpenSTA flagging a slew and a load just
past each written limit, not just inside, on a made-up nand2_1 whose two arcs reach 1.5x and 1.1x (both orders).
The gates themselves (`tests/test_gates.py`) on made-up tables and runs: each
just inside and just past its limit on both sides, one cell, table, path edge or dcalc group failing
among several, worst values in every order; `piecegrid unmet` (`tests/test_unmet.py`) on made-up
records, each record removed or garbled, the register garbled, and the register's limits against the
mission's words and the code's names. Min and max in both orders (`tests/test_minmax.py`, made-up
inputs, A above B and then B above A; each also run on a copy of its module with a swapped min/max,
`tests/minmax/*.patch`, and failing there): the default timing group (writer envelope, the release's
`certify.largest`, the worst vector first, the shipped comparison's reference), `max_capacitance` over
edges, slews and arcs (combinational and flip-flop) and the output's `max_transition` it is held to, pin
rise/fall capacitance over side vectors and other-pin levels with `capacitance` their mean (the kit's: its
1311 tt input pins counted), the release limits' least reach, the reach itself, the certificate's worst
and where, `CellRelease.best`, `.worst` and `.where`, the selection worst, the candidate that gets runs,
the held-out worst, `release_overview`'s worst and shipped worst, `release_worst` recomputed, the enable
constraint's larger side, `min_pulse_width`'s wider capture, the referee's side vector (max for setup, min
for hold), the input-pin power spread, a design's worst endpoint, the study's worst point, the reports'
reach, best 9x9, shipped and power worsts, dcalc's worst |diff| and a stale report's newest change. Every lookup off the grid
(`tests/test_interpolation.py`, a made-up 4x5 table with four different corners, not a plane: off the grid
in both axes, in the last interval of each, past each end, on an index): bilinear (single and double
precision) against the reference text's rule and OpenSTA's `report_dcalc`, spline on log and linear axes,
K1 + K2 x Load, piecewise linear, the surrogate, the placement's dense surface, every 1-D table (read as
OpenSTA's `Table1::findValue`, no longer clamped by `np.interp`). One item failing among many, on each
side of its limit: ten cells with one at 5.05 % for each term of `release_worst`, one timing group of
three, one table per shipped median, one path edge of six, one dcalc group, one scene edge just past
2e-6 ns, one corner's library missing a path's cell in the scenes proof, one set's record missing a cell
or missing a gate, one port past its limit in OpenSTA (which leaves a load under 0.001 pF past
max_capacitance unflagged, measured), one library of three in `piecegrid check`, one cell of three under
LVS with W 1.1 % off. No check runs over several clocks (a design's SDC has one, and a sequential cell
with more than one clock is refused: `grep` of piecegrid/design, proofs and checks finds no loop over
clocks), so there is no such case to plant. Extraction
(`tests/test_extract.py`): nand2_1 extracted by Magic both ways, Netgen LVS clean, a planted W/L or
wiring change caught by LVS, the R flow's capacitance corrected, the same DC drive as the plain netlist;
and the whole cell set extracted with the library's method, characterised from fresh runs and compared
with the shipped tt tables at a 3x3 sample of every default arc's 7x7 index points (median within 10 %
per table, over the library). The kit's whole model section and the trimmed one give the same ngspice
numbers (`tests/test_kit.py`). Each edge of a point equals the same edge run alone from steady state
(`tests/test_history.py`, clkinv_8, buf_1 and a21oi_1, within 0.05 %). Sequential cells
(`tests/test_sequential*.py`): see "Sequential cells", including every arc type of the extracted latch
against fresh off-grid runs and the extracted edfxtp_1's 16 leakage states. The figures are printed at
the end of the run. Seen on a clean clone, 2 cores (`taskset -c 4,5 .ci/run` with other work on the
other cores, 2026-12-17, at 6dd6276): 284 passed in 1474 s.

### Faults CI plants: the fixed list, on every cell of the sample

Nothing in `piecegrid/` plants a fault. The faults are the tests' own, written once and the same on every
run (never chosen by commit, count or draw): faults in the data, planted by test code
(`tests/faults/data.py`) in copies of the library the CI sample's characterisation wrote
(`tests/test_faults.py`), and bugs in the code, one `.patch` file each under `tests/faults/` whose first
lines say it is a deliberate test bug and what it does (`tests/test_patches.py`). What catches them is the
product's own check, `piecegrid verify` (above), run in the test session on the planted copy at the
library's index points against this session's ngspice runs: each fault must fail by value on exactly the
groups and tables that carry it (the set the unplanted library's own numbers say it moves past its limit
is computed and compared), and the unplanted library passes the same check (at its index points the
library is the runs: worst 0.00 % over the sample's 144 tables and 550 points). Where a fault cannot show
on a group (a swap where the two tables differ by less than the limit everywhere) the test prints the
group with the measured difference and expects no catch there; on the sample every group could show
every fault. A data fault is planted in every group of one cell at a time (verify compares each group
with its own runs, so a planted group cannot move another's verdict) and the copy's other cells pass.

| fault | where it is planted | runs on | caught by (seen: `pytest tests/test_faults.py tests/test_patches.py`, 2 cores, 2026-12-17) |
|---|---|---|---|
| rise and fall swapped (cell_rise<->cell_fall, rise_transition<->fall_transition) | data, every timing group | clkinv_8, nand2_1, fa_1, buf_1: 31 timing groups (default and `when`), both edges | verify: all 124 tables over 5 % |
| a table transposed (values, indices kept) | data, each of the four tables of every timing group | the same | verify: all 124 tables |
| timing_sense swapped | data, every timing group | the same | verify: 49 tables: the sense of 25 groups against the runs' output direction; fa_1 SUM's six default groups (a non-unate pair: each label then claims the other sense, which the pair has) by value on all four tables |
| time_unit "1ps" (numbers in ns) | data, the library header | the whole sample | verify: all 124 timing tables (least: 99.4 %), all 20 output internal_power tables |
| capacitive_load_unit fF (numbers in pF) | data, the library header | the whole sample | verify: all 124 timing tables (least: 593 %), all 20 internal_power tables |
| rise_power and fall_power swapped | data, every output internal_power group | the sample: 20 tables | verify: all 20 over 10 % |
| internal power x1000 | data, every output internal_power group | the same | verify: all 20 |
| setup and hold swapped (timing_type exchanged) | data, the flop | the CI flop, Magic-extracted dfxtp_1 | verify: all 4 constraint tables (e.g. setup fall_constraint 0.0654 ns written against 0.0073 ns run: 580 %) |
| the clock->Q timing_type rising_edge written as falling_edge | data, the flop | the same | verify: that arc's timing_type, against the state runs (Q follows D when CLK rises); its four tables, compared with the runs all the same, pass |
| the writer swapping rise and fall tables | `swap_rise_fall.patch` (liberty/writer.py) | the sample, characterised in the patched copy | verify: all 124 timing tables |
| the writer's time unit off by 1000 | `unit_off_by_1000.patch` (writer.py writes "1ps") | the same | verify: all 124 timing tables |
| the writer writing the opposite timing_sense | `wrong_timing_sense.patch` (writer.py) | the same | verify: 49 tables, as the data fault |
| the logic step giving the opposite timing sense | `wrong_timing_sense_logic.patch` (logic.py) | the same | the characterisation in the copy itself: its runs' output direction refuses the first point (`piecegrid: error: wrong output direction: sky130_fd_sc_hd__clkinv_8 A->Y positive_unate [-] ... edge 1 expected output rise, the output went to 1.14e-08 V`), exit 1, no library written |
| a writer transposing two-variable tables | `transposed_table.patch` (writer.py) | the same | verify: 144 tables (every timing and power table) |
| the netlist preparation doubling one transistor's L | `double_length.patch` (spice/parallel.py: nand2_1's X1, the pfet whose gate is B) | the same; nand2_1's decks change, so they run afresh | verify: only nand2_1 B->Y, 6 tables: cell_rise 0.0577 ns written against 0.0283 ns run (104 %), rise_transition 91 %, cell_fall, fall_transition, rise_power, fall_power; every other group of the sample passes |
| setup and hold swapped in the sequential writer | `swap_setup_hold.patch` (sequential/liberty.py) | the CI flop, characterised in the copy | verify: all 4 constraint tables |

How a patch runs: the test copies the repository's files (tracked and new ones, as in the working tree)
into a temporary folder, `git init` there, `git apply --check` (a patch that no longer applies fails the
test) and `git apply`; runs `python -m piecegrid characterize` for the sample (4 cells, 5x5 log/log) or
the flop with the copy's own code; and checks the library it wrote with the unpatched verify. **The copy
shares the test session's ngspice cache** (`PIECEGRID_TEST_CACHE`, or the session's own when unset): the
cache is keyed by each deck's content, so a deck the patch changes (double_length's nand2_1, the logic
patch's transients) runs afresh in ngspice, and a deck it leaves alone returns the result it returned the
first time; a writer's bug therefore costs no new simulation. The check is the unpatched code's: a bug in
code verify shares with the characterisation (the netlist preparation) would not be seen by a verify
built from the same patched code; against that stand the independent reference (`tests/test_reference.py`,
which imports none of piecegrid's decks) and the shipped-table bounds, which these patches were not run
against. Also planted by tests, as before: a transposed table in the study's tables (`tests/test_study.py`),
power swapped and x1000 in one group against off-grid runs (`tests/test_power.py`), setup/hold swapped
on the latch (`tests/test_sequential_latch.py`), and a wrong timing_sense on clkinv_8 caught by the path
check too (OpenSTA times one edge, ngspice sees the other).

What they cost, measured on 2 cores (`taskset -c 6,7`, `PIECEGRID_TEST_CACHE` holding the session fixtures'
runs, 2026-12-17, at 1fb40e7 and its parent): `tests/test_faults.py` about 43 s and `tests/test_patches.py` about
27 s beyond the fixtures they share with the rest of the suite (`sample`, `flop`, `study_sample`), most of it
the copies' Python (a patch's characterisation served by the cache takes 3 to 5 s); the runs a patch changes
add, from an empty cache, about 9 s (double_length: nand2_1 afresh) and 31 s (the logic patch's test as a
whole, its truth tables included); the seven `verify` cases of the bad-input corpus about 15 s.

### Every entry type against an independent reference

`tests/test_reference.py` holds every Liberty entry type piecegrid writes for the CI sample (nand2_1 and
fa_1 from the `sample` fixture, the Magic-extracted dfxtp_1 and dlxtp_1 from `flop` and `latch`) against
`tests/reference/`: ngspice benches and a reading of each Liberty convention written apart from the
product (it imports none of piecegrid's measurement code or decks), measured off the index points, each
entry type with its tolerance and its reason, and each of four planted errors (a factor of 2, rise and
fall swapped, the timing sense swapped, a min written for a max) planted by text edits in a copy of the
written library and flagged on every entry type where it has a meaning (where a swap cannot show
because the two entries agree within the tolerance, the test prints the two values). The table of
measured errors per entry type is `reports/entry-types.md` (written by that test; its first line names
the run). Where the two share a convention, it is defined in one of:

| convention | defined in |
|---|---|
| delay 50 % in to 50 % out; transition 20-80 %, derate 1; units ns, pF, V, pJ, nW | the kit's header (`input_/output_threshold_pct_*`, `slew_*_threshold_pct_*`, `slew_derate_from_library`, `time_unit`, `capacitive_load_unit`, `leakage_power_unit`) |
| the default timing group of a pin pair with several side vectors: per table and point the largest of the vectors | the kit's header `default_arc_mode : "worst_edges"` (a default group bounds every condition it stands for) |
| `min_pulse_width`: the pulse that captures either value (the wider of D = 0 and D = 1) | the kit's header `min_pulse_width_mode : "max"` |
| `rise_capacitance` / `fall_capacitance`: the load a delay calculator puts on the net's driver on that edge, the largest over the pin's side vectors (a flop's or latch's clock levels), so a driver is never timed against less than the pin can be; `capacitance` their mean | Liberty's pin group (one value per input edge) and OpenSTA's use of it (measured: `capacitance` moves no load when the other two are there); the mean is the kit's practice on all 1311 of its pins |
| `internal_power`: VPWR energy less 1/2 C_load VDD^2 and the related pin's own energy on the edge that moves the output | not defined by the Liberty manual; the kit's practice, read off its tables (README "Power"); the reference reads it the same way from its own runs |
| setup/hold, pulse width: a capture within 10 % CLK->Q pushout | the kit's header `violation_delay_degrade_pct : 10` |

The reference measures pin capacitance by what it is for: the linear capacitor that gives a kit driver
(buf_1 and buf_2, 0.05 and 0.5 ns input ramps, behind 7 and 20 fF of wire so the pin sees 55-125 ps)
the same delay into the net as the real pin (`tests/reference/pincap.py`); piecegrid measures the charge that brings the pin from the start of its
ramp to its delay threshold, over the volts swung there, under an ideal 0.1 ns ramp (`characterize.py`).
Both keep the largest over side vectors: fa_1 B's rise runs from 3.17 to 3.53 fF over its four vectors
(reference, bare drives, 2026-12-17), so a mean or a least would be 5 to 11 % below. The slew the pin
sees is part of the convention: through the bare drives (pin slews 15-60 ps) dfxtp_1 D rise is 1.49 fF,
through the wired ones 1.59 fF; piecegrid's 0.1 ns ramp gives 1.57 fF (-1.1 %). Every pin and edge of the CI sample, against the wired
reference: `reports/entry-types.md`. That window was chosen by
measurement: in the reference's own benches (`tests/reference/pincap_study.py`, 2026-12-17) the charge to
the 50 % crossing over VDD/2 matched the delay-equivalent capacitor within -2.4 to +0.9 % on nand2_1 A/B,
fa_1 A/CIN, dfxtp_1 CLK/D and dlxtp_1 GATE/D, both edges and four drives, where the charge between the
slew thresholds was -7.6 to +13.1 % off, the whole ramp -10.8 to +14.4 % and the whole edge +4.4 to
+37.3 %. The capacitor that matches the driver's transition instead moves by up to 14 %
between drives, so no single value serves both; delay is where the pin capacitance enters an arrival
time.

### The shipped-table bounds, and what they are bounds on

* **A median per table over the set's cells, on raw tables.** The mission's bound against the kit's
  shipped tables (25 % median for plain netlists, 10 % for Magic-extracted) is read per table over the
  default arcs of the set's cells, on the raw shipped tables, at every corner and netlist kind. No factor
  is applied to it. A set that misses it is not released and stands on `piecegrid unmet` with its
  medians. One cell's residual inside a set that holds is printed, not gated: it is the drive
  difference reports/extraction-tt.md measures (nand2_1's rise tables: the shipped table 12-17 % below
  ours at the heaviest load on plain and extracted netlists alike).
* **Per flop, the extracted flip-flops' CLK->Q** are held to the same 10 % median per arc type (delay,
  transition) in CI: dfxtp_1 (`tests/test_sequential.py`) and dfrtp_1, whose transition misses and
  stays in as a listed miss (`tests/test_sequential_async.py::test_clear_flop_clock_to_q_per_flop`,
  on the list). They are also pooled with the ten extracted cells in `tests/test_extract.py`.
* **Corner tracking k is a diagnosis.** k = median(shipped/ngspice at the corner) / median(shipped/
  ngspice at tt), per table and netlist kind (`piecegrid/tracking.py`), says how much of an ss or ff
  miss a corner-wide factor would explain; `reports/release.md` prints it beside the raw median and
  applies it to nothing. What separates the shipped ss and ff tables from the kit's models was probed
  (`python -m piecegrid.corner_gap -j 2 --out reports/corner-gap.md`, 2026-12-17, nand2_1, clkinv_8,
  a21oi_1, 3x3 of the shipped points): no model section (tt, ss, ff, sf, fs, ll), supply or temperature
  tried, nor the extracted netlists, brings all four median shipped/ngspice ratios within 0.95-1.05.
  At ss the header's setting gives 1.067 / 1.363 / 1.152 / 1.271 (cell_rise, cell_fall,
  rise_transition, fall_transition); the fall tables come within the band only at 1.40 V, where the rise
  tables drop to 0.77 / 0.91; the extracted netlists bring cell_rise and rise_transition to 1.01 / 1.04
  and leave cell_fall at 1.26. At ff the header's setting gives 0.916 / 0.974 / 0.855 / 1.001, and the
  nearest is 25 °C. The `*_mm` and `mc` sections draw at random and were not run.

Bad input gives one line, `piecegrid: error: ...` naming the
thing, a non-zero exit (2 for a bad option, 1 otherwise), no traceback and nothing written in `--out`;
everything below except an ngspice failure is refused before the first ngspice process starts.
`tests/cases/bad_input.json` is that corpus: `tests/test_bad_input.py` runs each case with a counting
ngspice stand-in first on `PATH` and asserts it was never started.

### What is refused, and when

* **Options, as they are parsed:** `--spacing` other than `uniform` or `log` (or two of them, comma
  separated; `LOG`, `log,` and `log,log,log` too), `--cells` empty or with an empty or repeated name,
  `--size` below 2 or above 15 (above 15 taken with `--force`, with a warning of its points), `--sizes` outside 5, 7, 9, `-j` below 1, `--name`
  that is not a plain file name (letters, digits, `_ . + -`).
* **Where results go, before any simulation:** `--out` or `--cache` that is a file, lies under a file or
  in a folder that cannot be written. `--out` already holding the library of **another cell set** under
  the same name (for `study`, a `measured.json` of other cells) is refused; `--force` overwrites it. A
  rerun of the same cells rewrites the file.
* **Cells and kit, before any simulation:** unknown cell, missing kit (`PDK_ROOT`), netlist with an
  undefined subckt, sequential cells other than flip-flops with one rising clock, one data input, at
  most one active-low clear or preset and one output, as the kit's Liberty gives its ff group (latches,
  clock gates, scan, both set and reset, two outputs, a falling clock: `is sequential ... not supported
  yet`), fill/decap/tap/diode cells (`fill/decap/tap cell: no timing`), tri-state outputs (`tri-state
  output Z: not supported yet`, from the kit's Liberty `three_state`), a supply pin other than
  VPWR/VGND/VPB/VNB (KAPWR, LOWLVPWR), a netlist whose `.subckt` has no `.ends` (file and line named). A tie cell (conb_1) is characterised: its function from a DC run,
  no arcs.
* **The header (`--header-liberty`), before any simulation:** malformed, a value missing, thresholds
  out of order, `default_max_transition` not above 0.01 ns, and units other than the kit's:
  `time_unit "1ns"`, `capacitive_load_unit (1, pf)`, `voltage_unit "1V"` (the same scale in other words,
  such as `(1000, ff)`, is taken). Every fixed value in piecegrid is stated in those units, so a `1ps` or
  `ff` header is refused rather than written in a unit nothing here was checked in.
* **While running:** an ngspice crash, time-out or unmeasurable point names cell, arc, side vector and
  point. SIGTERM is handled like SIGINT: the ngspice children are stopped, their temporary folders
  removed, finished batches stay cached, exit 143 (130 for SIGINT).
* **`piecegrid check`** fails unless OpenSTA reads the file with no error or warning and holds as many
  cells as the file has cell groups, and Yosys (`read_liberty -lib`, its "Imported N cell types") imports
  as many; it prints both counts. A file with no cell fails. The kit's own Liberty passes.

For local runs `PIECEGRID_TEST_CACHE=DIR make test` keeps the test results between runs; CI leaves it
unset.

## What it costs (`make bench`, and each study's report)

The full release study from an empty cache (six sets at once, 8 cores; its records committed in
0cb796a, 2026-12-17 05:57Z; both edges of a point in one transient then): **2 h 03 min**, 15.8 h of ngspice process time
for 353569 points. The goal of issue 10, 60 min on 8 cores from an empty cache, is **missed by about 2x**
and stands on the list. The last six-set run (99.1 min, "Corners and netlist kinds" above) took part of its
points from the cache, so it says nothing about that goal. What moved it this session (2026-12-17), each
kept only with its accuracy shown unchanged (see "How it runs ngspice"):

* parallel fingers merged into one instance with `m` (`spice/parallel.py`): clkinv_8 3.3x, xnor2_4 3.5x
  (plain) less ngspice time, the others as they were;
* `alter` instead of `alterparam` + `reset` (which re-read the deck and its model files for every
  point): about a fifth of every point's cost;
* the six sets at once, sharing the cores (`cli.run_sets`, `runner.Gate`): the Python of one set (fits,
  index placement, checks, reports: 348 to 625 s a set, `python_s` in `reports/cost-*.json`) and the
  waits at its round barriers no longer idle the machine; ngspice was busy 96 % of the wall time;
* the early stop removed (a correctness fix, not a saving: it cut internal nodes' energy);
* each edge in its own transient (a correctness fix: the history effect): +2.4 % time points, +3.8 %
  ngspice seconds on 522 points of the ten cells; tt plain afterwards 8471.8 s of ngspice for 55940
  points (0.151 s a point), 41 min 51 s wall on 4 cores shared with other work, Python 369.5 s.

Per point, tt plain: 8084 s of ngspice for 56185 points (0.144 s a point), where the last study
before this session recorded 34319 s for 55561 (0.618 s a point, `reports/cost-tt.json` at 198df74;
on a machine shared with 3 other ngspice jobs, so part of that is load); alone on the idle machine,
`make study CORNERS=tt NETLISTS=plain` with merged fingers but still `reset`: 9838 s, 25 min 56 s wall.
Where the rest goes: points, not their cost. Tables of the 12 grids 22272 to 22793 points a set (fixed
by the study), evaluation 9040 to 9384, and certification 15736 to 44239: the ff sets need 11 to 17
points a side for five cells, and their certification alone is 44239 and 38976 points.

`make bench` (`piecegrid/bench.py`; 2026-12-17, idle machine, 8 cores, `make bench` and
`taskset -c 0,1 .venv/bin/python -m piecegrid.bench -j 2`, after the change to one transient per edge),
147 points (clkinv_8 and nand2_1, 7x7 log/log, both edges a point):

| | 8 cores (`-j 8`) | 2 cores (`-j 2`) |
|---|---|---|
| batched, trimmed models | 15.845 points/s/core (30 processes, 1.2 s) | 25.136 points/s/core (9 processes, 2.9 s) |
| one process per point, trimmed models | 6.561 | 7.369 |
| one process per point, the kit's whole model section | 0.257 | 0.267 |
| batched / one per point, kit's section (goal ≥ 15x) | **61.64x** | **94.14x** |
| batched / one per point, trimmed models | 2.42x | 3.41x |
| floor (model load taken out, one arc's points in one process) | 36.176 points/s/core; achieved 0.44 of it | 35.886; achieved 0.70 |
| merged fingers against as written (ngspice process time) | 1.97x | 2.37x |

(Before the change, the same day: 11.960 and 27.935 points/s/core batched, 53.63x and 85.76x, floor
ratio 0.31 and 0.72: the two runs differ by about what a shared machine's noise does, a 147-point
sample being seconds long.) At 8 cores the 147 points make too few batches to fill the pool
(30 processes, about a second of wall), so the per-core rate there is start-up bound; the 2-core
figure is the one a batch of a study sees. Peak ngspice resident memory 101 MB a process. The
projection (the cost records of the last study, scaled by a timed 90-point sample per set): 176.0 min
on 8 cores with the six sets at once (207.6 one after another), 636.6 min on 2 cores; the measured
six-set run took 123 min, so the projection overstates by about a third (the sample's 3x3 corners of a
9x9 grid include its heaviest loads).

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

## Layout

```
piecegrid/
  kit.py            PDK_ROOT, corners, the cell's subckt, LEF pins and area, the model files a cell needs
  extract/          Magic extraction (extract.tcl), Netgen LVS (lvs_setup.tcl), the R flow's capacitance
                    correction, the shipped comparison of a netlist at several corners (shipped.py)
  tracking.py       corner tracking: the shipped corner's move from tt beyond the kit models' (the k
                    the ss and ff bounds are read after)
  header.py         the shipped Liberty header: units, thresholds, derate
  logic.py          truth tables -> functions, arcs, side vectors
  spice/            deck templates (*.sp), deck.py fills them, ngspice.py runs one process, parallel.py
                    merges parallel identical fingers into one instance with m, history.py probes the
                    second edge against the same edge from steady state (history_edge.sp)
  runner.py         batches, thread pool, cache, progress; Gate: the ngspice slots sets running at
                    once share; process_pool/pool_map: worker processes for fits and placement
  interrupt.py      child processes stopped on SIGINT/SIGTERM
  cache.py          the resumable result cache
  measure.py        what a point measures and how its numbers are checked
  characterize.py   the procedures: logic, max_capacitance, pin caps, tables
  grid.py           index_1/index_2 sizes and spacing
  liberty/          writer.py, reader.py (liberty-parser)
  library.py        one Liberty per grid, the record of what was measured
  checks/           OpenSTA (read_liberty.tcl) and Yosys (map.ys, read.ys, designs/) acceptance
  models/           linear, piecewise, bilinear, spline, surrogate: one model a file; placement.py
                    chooses index values that minimise the bilinear error
  points.py         off-grid, beyond-range and validation points
  compare.py        errors against ngspice and their statistics
  certify.py        the release rule: dense, selection and validation runs, certificates, reach
  rule_cost.py      what a release rule costs: a few cells' certification counted in ngspice points per purpose
  proofs/           report_dcalc equality (every group, by its edge's cond), limits past the reach
                    (limits.tcl), the reference text, whole paths (path.v/.sp/.spef, *.tcl),
                    corners as OpenSTA scenes (scenes.tcl)
  verify.py         `piecegrid verify`: a Liberty (any) against fresh ngspice runs of piecegrid's decks
  power/            internal.py (arc and input pin energy, input_pin.sp), leakage.py (leakage.sp),
                    check.py (shipped comparison, off-grid check), sta.py
                    (report_power.tcl), report.py (reports/power-tt.md)
  sequential/       flip-flops and latches: bench.py (deck cell.sp, waveforms), one module per
                    measurement with its .sp body: state, clock_to_q, constraints (setup/hold by
                    bisection, a latch's against its closing edge; pulse_width uses it), transparent
                    (a latch's D->Q), pin_caps, asynchronous (clear/preset, recovery, removal), power
                    (pin_power.sp, leakage_cell.sp, power_clock.tcl); flop.py calls them; liberty.py
                    writes the cell; evidence.py compares with the shipped tables; semantics.py,
                    check.py (setup/hold against the runs), sta.py with counter.v/.ys, enable_register.v/.ys,
                    latch_register.v/.ys and counter.tcl (dfflibmap, abc, report_checks)
  study.py          the default job; report.py and plots.py write its report
  verilog.py        gate-level Verilog: modules, ports, nets, instances (strict, errors with file:line)
  coverage.py       which of the kit's cells piecegrid characterises, and why not the others
  design/           a routed design: timing.tcl and sta.py (OpenSTA), spef.py, compare.py, referee.py +
                    referee.sp, referee_source.sp (a path in ngspice, a launching flop included), job.py (`piecegrid design`; refuses a library
                    lacking a used cell), release_cost.py (the certified release, measured and projected)
```

Tests: `tests/` (inputs written for the project in `tests/cases/`, files taken from elsewhere in
`tests/fixtures/`, written by `make fixtures` from `../shared/reference`; the deliberate test faults in
`tests/faults/`: `data.py` and one `.patch` a code bug). Generated output goes to
`build/`, which git ignores.
