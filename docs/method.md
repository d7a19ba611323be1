# The method: what `make study` does, corners and netlist kinds, other cells, `piecegrid verify`

Moved from the README (issue 23).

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
   reference" in docs/ci.md). Until 2026-12-17 both were the charge over the whole edge, DC state to DC state,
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
.venv/bin/piecegrid check build/mine/piecegrid_tt_extracted_7x7_log_uniform.lib   # OpenSTA + Yosys acceptance
```

**Post-layout by default** (issue 23): `characterize` first extracts the cells' layouts with Magic (C only,
the library's method) and checks each against the kit's netlist with Netgen LVS (`piecegrid extract`, below;
kept in `CACHE/extracted/`, where `CACHE` is `--cache`), then characterises the extraction; the library's
name carries `_extracted` and its header comment names the netlists. `--netlist-kind plain` characterises
the kit's schematic netlists instead (no parasitics: issue 23's trial at bbbc202 measured o21ba_2 A1->X rise
0.1433 ns plain, 0.1690 ns extracted, 0.1769 ns shipped). With `--netlist FILE` nothing is extracted and
`--netlist-kind` says what FILE holds. The study keeps both kinds (`--netlists`).

**What a cell group holds, and from where.** Every table, capacitance, max_capacitance, leakage value and
function comes from piecegrid's ngspice runs; `area` from the kit's LEF; `cell_footprint` from the kit's
shipped Liberty of the corner, read from that file by `kit.cell_footprint` (nand2_1: `sky130_fd_sc_hd__nand2`;
bufbuf_8: `sky130_fd_sc_hd__buf`), the cell's name without its drive strength only where that Liberty
gives none (then said in a comment); units, thresholds, derate, operating conditions and output
`max_transition` from the header's Liberty. The library's header comment says the same. Release index
values (regular or optimised) keep a minimum spacing: two neighbours at least 5 % of the axis's range or a
factor 1.25 apart (`models/placement.py`, `MIN_GAP_FRACTION`, `MIN_GAP_RATIO`); issue 23 found an
optimised inv_1 table with 0.01 and 0.0110987 ns side by side. Its cost in points, measured on nand2_1,
buf_1 and clkinv_8 at tt, plain (`python -m piecegrid.models.spacing_cost nand2_1,buf_1,clkinv_8 /tmp/pgcache 2`
at de7cab0, 2026-12-18): none in table points (the same sizes, 9x9, 5x5, 9x9: 268 points of one table per
arc either way), 8 more ngspice points used (3481 against 3473); certified worst 4.52 / 4.50 / 4.61 %
against 4.30 / 4.51 / 4.66 % without it. No larger case was run.

`--help` on each command explains every option; `-j` sets how many ngspice processes run at once
(default: the cores the process may run on, `os.sched_getaffinity`; on a shared machine pin the run,
`taskset -c 2,3 .venv/bin/piecegrid ...`, or give `-j 2`); `--netlist` takes another SPICE file holding the subckts (for example a
Magic extraction); `--header-liberty` another header.

## Checking a library against fresh runs: `piecegrid verify`

```sh
.venv/bin/piecegrid verify build/mine/piecegrid_tt_extracted_7x7_log_uniform.lib --cells o21ai_2,nor3_1 -j 4 \
    --netlist build/cache/extracted/extracted_c.spice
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
