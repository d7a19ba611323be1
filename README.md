# piecegrid

```sh
make study   # creates .venv from the registry, then runs the default job: the cell set at tt, ss and ff,
             # on the kit's plain netlists and on Magic-extracted ones (make study CORNERS=tt NETLISTS=plain: a subset)
make test    # the checks CI runs (fresh ngspice runs on a fixed sample, OpenSTA, Yosys, unit tests)
```

Nothing else needs installing by hand: the machine needs `python3`, `ngspice`, `sta` (OpenSTA) and
`yosys` on `PATH`, and `PDK_ROOT` pointing at the folder that holds `sky130A`.

piecegrid characterises sky130_fd_sc_hd standard cells with ngspice and asks how much accuracy a
timer loses between and beyond the points of an NLDM table. Every number in a Liberty file it writes
comes from its own ngspice runs of the kit's plain (unextracted) netlists; the kit's shipped tables
are only a reference to compare against.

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
3. **Input pin capacitance** (`capacitance`, `rise_capacitance`, `fall_capacitance`): the charge the
   input source delivers over an edge divided by VDD, at 0.1 ns input slew and 0.005 pF output load,
   worst side vector kept.
4. **Tables** cell_rise, cell_fall, rise_transition, fall_transition on 12 grids: 5, 7 and 9 points a
   side, index_1 (input_net_transition, 0.01 ns to max_transition) and index_2
   (total_output_net_capacitance, 0.0005 pF to the output's max_capacitance) each uniform or log-like.
5. One Liberty per grid in `build/study/liberty/`, each read by OpenSTA (no error, no warning) and
   used by Yosys/ABC to map a 4-bit adder and a mux tree. `build/study/characterization.md` reports
   what was measured (functions, max_capacitance and pin capacitance beside the shipped values, worst
   side vectors); `build/study/measured.json` holds the same as data.
6. **The interpolation-loss study.** Five models per arc and table: linear K1 + K2 x load (also
   written as `delay_model : generic_cmos`, and as 2x2 tables that ABC can map with), piecewise
   linear (`piecewise_cmos`, 3 load pieces, played back: OpenSTA does not read it), the NLDM table
   read bilinearly exactly as OpenSTA's `Table2::findValue` (edge segments extended past the range),
   cubic spline (scipy `RectBivariateSpline`, kx = ky = 3, s = 0, on linear and on log axes, continued
   linearly past the range), and a Gaussian-process surrogate fitted to 12, 25 or 49 sparse ngspice
   runs (4 corners + scrambled Sobol), never to the table. They are compared with fresh ngspice runs
   no fit saw: 64 off-grid points per arc (every coordinate > 1 % from every index of every grid),
   beyond-range points (0.5x the first index, 1.5x and 2x the last, on each axis and both), and the
   index points of the kit's shipped tt table. Error = (model - ngspice) / max(|ngspice|, 0.01 ns):
   the floor is the first index_1 value, because delays near zero (they can be negative) make
   relative error unbounded. Outputs: `build/study/errors.csv` (one row per evaluated value),
   `build/study/plots/` (error histograms per model and point kind, a panel per grid; a delay
   surface per cell), `build/study/report.md`, and the short committed summary `reports/study-tt.md`.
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
   group, both edges each, space-filling, drawn after the indices are fixed, none within 1 % of an
   index) give the certificate; after the release, 24 more fresh runs per timing group at random
   points (held out from both) are read with the released tables and reported beside it. Every table
   value is an ngspice run at that exact point. Each timing
   group in `build/study/liberty/piecegrid_tt.lib` carries its certificate as a comment (worst error per
   table, where, how many validation points) and its **extrapolation reach**: how far past the last
   index_1 and index_2 (1.1x, 1.25x, 1.5x, 2x, both at once) every table stays within 5 %; the input
   pins' `max_transition` and the outputs' `max_capacitance` stop there, so OpenSTA's
   `report_check_types -max_slew -max_capacitance` flags a point past it. `plots/errormap_<cell>.png`
   shows where the loss lives: the error over (slew, load) with the index lines, the log/log grid of
   the same size beside the release tables, the validation runs as dots.
8. **Proofs against OpenSTA.** `report_dcalc -digits 6` (lumped_cap) against piecegrid's lookup at
   more than 100 points per table, inside, on grid lines and past both edges (OpenSTA extrapolates
   silently; piecegrid does the same and warns), for every timing group, `when` groups included: report_dcalc prints one block per group of a pin
   pair without naming it, so the Tcl first lists the pair's timing edges with their `cond` (OpenSTA's
   copy of `when`) in the order report_dcalc prints them, and each block is compared with its own
   group (`set_case_analysis` does not do it: report_dcalc still prints every group); the reference text's INV_X2 cut out of
   `../shared/reference` and its worked numbers recomputed by piecegrid and by OpenSTA; and whole
   paths (5 to 10 stages, side fanout, one with RC wires written as SPEF) timed by OpenSTA with the
   release library and simulated at transistor level in ngspice with the same ramp and load
   (arrival at the end within 10 %); OpenSTA writes SDF for each and reads it back silently.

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

## Characterising another cell

Any combinational sky130_fd_sc_hd cell works the same way; pins and area come from the kit's LEF:

```sh
.venv/bin/piecegrid characterize --cells o21ai_2,nor3_1 --size 7 --spacing log,uniform --out build/mine
.venv/bin/piecegrid check build/mine/piecegrid_tt_7x7_log_uniform.lib   # OpenSTA + Yosys acceptance
```

`--help` on each command explains every option; `-j` sets how many ngspice processes run at once
(default: the core count); `--netlist` takes another SPICE file holding the subckts (for example a
Magic extraction); `--header-liberty` another header.

## What CI checks (`make test`)

Fresh ngspice runs (an empty cache) on a fixed sample: clkinv_8, nand2_1, fa_1 and buf_1 on a 5x5
log/log grid (functions against the kit's, Liberty round trip through liberty-parser, OpenSTA reads
with no warning, Yosys maps, max_capacitance, the time-step rule against a /400 run, the cache), and
the study on four arcs (nand2_1 A and B, buf_1 A, clkinv_8 A; 5x5 and 7x7 log/log and the four 9x9
grids): shipped tables within a 25 % median; every cell of the sample certified (none skipped: a cell
without a certified grid fails), its release Liberty read back and within 5 % at the validation runs,
and within 5 % at an independent random sample of fresh runs; validation disjoint from selection and
table points; optimised indices better than the log grid on the dense run; OpenSTA flagging a load or
an input slew just past the certified reach and nothing just inside; a transposed table flagged; the
proofs above (every `when` group of fa_1 by itself, and a planted change to one `when` group caught on
that group alone); and planted faults (rise/fall swapped, a unit off by 1000, a transposed table, a
wrong timing_sense, a transistor's length doubled), each caught by value against the validation runs on
the arc that carries it while the unplanted release library passes the same 5 % check.
At ss and ff (`tests/test_corners.py`): buf_1's study at each corner, with that corner's supply,
temperature and thresholds in its Liberty, the shipped tables within a 25 % median per table, the
release certified within 5 % at validation runs, a 3-stage RC path within 10 % of ngspice at the
corner, and the tt, ss and ff release libraries read together as OpenSTA scenes (each scene's arrival
equal to the library's alone; ss slowest, ff fastest). Extraction (`tests/test_extract.py`): nand2_1
extracted by Magic both ways, Netgen LVS clean, a planted W/L or wiring change caught by LVS, the
R flow's capacitance corrected, the same DC drive as the plain netlist, and the extracted nand2_1
characterised against the shipped tt tables (median within 10 % per table). The kit's whole model
section and the trimmed one give the same ngspice numbers (`tests/test_kit.py`). The figures are
printed at the end of the run.

Two of these bounds are missed by the data today and their tests fail (they are not skipped):
buf_1 at ss, plain netlist, cell_rise median 34.5 % against the shipped ss table (the shipped ss
buf_1 is 1.75x slower at the lightest load than the kit's plain netlist with the kit's ss models;
the kit's other model set, `libs.tech/ngspice`, is 14 % slower there, not 75 %); and extracted
nand2_1 at tt, cell_rise 15.2 % and rise_transition 16.5 % against the 10 % bound (pooled over the
ten cells the extracted medians are 6.7 / 5.5 / 8.5 / 5.4 %, reports/extraction-tt.md).

Bad input gives one line, `piecegrid: error: ...` naming the
thing, a non-zero exit (2 for a bad option, 1 otherwise), no traceback and nothing written in `--out`;
everything below except an ngspice failure is refused before the first ngspice process starts.
`tests/cases/bad_input.json` is that corpus: `tests/test_bad_input.py` runs each case with a counting
ngspice stand-in first on `PATH` and asserts it was never started.

### What is refused, and when

* **Options, as they are parsed:** `--spacing` other than `uniform` or `log` (or two of them, comma
  separated; `LOG`, `log,` and `log,log,log` too), `--cells` empty or with an empty or repeated name,
  `--size` below 2 (above 15 it warns and goes on), `--sizes` outside 5, 7, 9, `-j` below 1, `--name`
  that is not a plain file name (letters, digits, `_ . + -`).
* **Where results go, before any simulation:** `--out` or `--cache` that is a file, lies under a file or
  in a folder that cannot be written. `--out` already holding the library of **another cell set** under
  the same name (for `study`, a `measured.json` of other cells) is refused; `--force` overwrites it. A
  rerun of the same cells rewrites the file.
* **Cells and kit, before any simulation:** unknown cell, missing kit (`PDK_ROOT`), netlist with an
  undefined subckt, sequential cells (a clock pin), fill/decap/tap/diode cells (`fill/decap/tap cell:
  no timing`), tie cells (no input), tri-state outputs (`tri-state output Z: not supported yet`, from the
  kit's Liberty `three_state`).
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

`make bench` prints, with the machine's core count: points/s/core of the batched runner against one
ngspice process per point on the same 147 fresh points (clkinv_8 and nand2_1 on 7x7 log/log), the
same batched run without the early stop, the floor (one arc's points in one process, model load
taken out), and a projection of the full release study from a 9-point sample per cell, corner and
netlist kind times the points each cell needed in the last tt study (`reports/cost-tt.json`). Seen on
2026-12-16, `taskset -c 0,1 make bench JOBS=2` (8-core machine, 2 cores available to the run,
shared with other ngspice jobs):

* batched 5.605 points/s/core; one process per point loading the kit's whole model section 0.197
  (**28.52x**); one process per point with the trimmed model files 2.658 (2.11x).
* early stop: the batched run without it 5.033 points/s/core; with it **1.29x fewer time points**
  (187372 against 242343), 1.11x fewer ngspice process seconds (23.1 s against 25.7 s), 1.11x wall.
* floor 0.094 s a point (10.631 points/s/core, model load 0.14 s a process); achieved 0.53 of it.
* projection on 2 cores: tt plain 181.5 min, ss plain 200.5, ff plain 216.3, tt extracted 215.9,
  ss extracted 289.3, ff extracted 204.2; **all six sets 1307.9 min** on 2 cores, of which Python
  10.4 min a set (the goal of 60 min on 8 cores is still missed by far: ngspice per point is what it
  costs; fa_1 and xnor2_4 alone are about half of it).

The same command earlier that day, with Gear integration at /50 and the early stop (the rule before
the one below): batched 4.389 points/s/core, floor 0.153 s a point, projection 1730.2 min on 2 cores;
the early stop there 1.20x fewer ngspice process seconds (28.8 s against 34.6 s), 1.16x wall.

Each study report states the wall time and the ngspice points of every phase. The fresh tt plain
study (`make study CORNERS=tt NETLISTS=plain`, empty cache, 8 cores shared with 3 other ngspice jobs):
55561 points, 9.53 h of ngspice process time (the same points cost 11.28 h with the kit's whole
model section), 82 min wall: tables 1599 s (22272 points), evaluation 872 s (9042), certification
2206 s (23650), Python phases 624 s in all. The tt extracted study (6 jobs, cache holding 595 set-up
points): 56 min wall.

## How it runs ngspice

* Deck templates are `.sp` files in `piecegrid/spice/` (`cell.sp`, `source.sp`, `load.sp`,
  `point_tran.sp`, `early_stop.sp`, `charge.sp`, `point_op.sp`), filled by `piecegrid/spice/deck.py`.
  Placeholders are `{{name}}`.
* Many points run in one ngspice process: each point body changes `.param` values with
  `alterparam` and `reset`s, so the models load once per process; `num_threads=1` per process and a
  thread pool keeps one process per core busy, about four batches a core so the slowest batch does
  not leave cores idle at the end.
* ngspice loads only the kit's model files that the netlist's devices need (`kit.models_for`): the
  kit's section (e.g. `.lib tt` of `libs.tech/combined/sky130.lib.spice`) with its `.param` lines,
  its `parameters_*` and `models_global` files, and each other file that defines a device the cell
  uses (for the hd cells: `models_fet.spice`); BJTs, diodes, resistors, capacitors and the legacy
  discrete and RF models are left out. Loading drops from about 6.5 s to 0.2 s a process. The file
  only names the kit's files by path, and a device no kept file defines is refused. Results are
  identical to the digit ngspice prints: `tests/test_kit.py` simulates the same points with the
  whole section and the trimmed one and compares them (also checked by hand at ss and ff).
* Each transient drives the related pin up, holds, and drives it down: one run gives both edges.
* **Early stop** (`spice/early_stop.sp`, `measure.EARLY_STOP`): the run stops once the output is within
  1 % of its rail after the second edge (an ngspice `stop when` with three conditions: past the second
  ramp plus two estimated transitions, before the hold's end, the output level), so the hold after
  the second edge is not simulated to its end; every delay and transition has been measured by then.
  The hold after the first edge is kept whole: the second edge starts from the state the first leaves,
  and cutting that hold at 1 % (the source's PWL altered at the pause) moved a heavy-load nand2_1
  delay by 1.8 % (the output starts 18 mV from its rail). Pin-capacitance points integrate the input's
  charge over both whole holds and never stop early (`Point.charge`). ngspice details: a time
  condition is also a breakpoint, and one right after the ramp (inside the output's edge) changed
  buf_1 delays by 1.9e-4, so the stop waits two estimated transitions; a stop met on a run's very last
  step is not taken but pauses the next point's run at its start, so the stop must come before the
  hold's end; and a stop time put mid-way through the first hold made ngspice abort a nand3b_1 run
  ("Timestep too small" at that time), so a run with the stop that ngspice aborts is run again
  without it (aborted again, it is refused). Measured with and without it on 250 points, the ten
  cells (first arc, 5x5 of the 9x9 log/log range), 2026-12-16: with trapezoidal integration at /35
  (below) delays within 8.6e-6 and transitions within 1.1e-4 relative (buf_1, 0.01 ns, 0.0075 pF),
  1.18x fewer time points (404504 against 478674), but no ngspice CPU time saved that this shared
  machine showed on that run (60.5 s against 59.8 s); one process alone on a core, 4 points each:
  clkinv_8 1.09 s against 1.26 s user time (30 % fewer Newton iterations), nand2_1 0.28 s against
  0.32 s. With the former Gear /50: delays within 9.3e-6 and transitions within 4.7e-5, and 1.25x
  and 1.29x less CPU time (two runs). `tests/test_characterize.py::
  test_the_early_stop_changes_no_measured_value` checks nand2_1 and fa_1 (tables within 1e-4 relative,
  pin capacitance within 0.1 %). Each run echoes where it ended (`tl`) and its time points (`tp`): a
  run that is neither at tstop nor at its early stop is refused, and ngspice writes its log with `-o`,
  stdout and stderr in order, so an aborted analysis ("Timestep too small") is refused by name for the
  point it belongs to (`tests/cases/aborted_tran.log`).
* The time step is set per point: max step = expected output transition / 35, reltol 1e-5,
  trapezoidal integration (`method=trap` in `cell.sp`). Measured against a Gear /400 reference on
  400 points (the ten cells, first arc each, the 4 table corners and 36 interior points of the 9x9
  log range, with the early stop, 2026-12-16): trap /35 is within 0.074 % on delay and 0.124 % on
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
  multi-stage cells had not settled though the output had; 3x: 0.70 % and more reruns). After each run the
  result is checked: fewer than 17 steps in the measured transition, or an output that had not
  settled within 2 % of its rail before the next edge, reruns the point with a corrected step or hold.
  Anything else that cannot be measured, and any ngspice failure, raises an error naming cell, arc,
  side vector and point. Nothing is defaulted or dropped.
* Results are cached (SQLite, `build/cache/`) by netlist, deck templates and point: an interrupted
  run resumes, a rerun costs nothing. Liberty files are written atomically.

## Layout

```
piecegrid/
  kit.py            PDK_ROOT, corners, the cell's subckt, LEF pins and area, the model files a cell needs
  extract/          Magic extraction (extract.tcl), Netgen LVS (lvs_setup.tcl), the R flow's capacitance
                    correction, the shipped comparison of an extracted netlist
  header.py         the shipped Liberty header: units, thresholds, derate
  logic.py          truth tables -> functions, arcs, side vectors
  spice/            deck templates (*.sp), deck.py fills them, ngspice.py runs one process
  runner.py         batches, thread pool, cache, progress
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
  proofs/           report_dcalc equality (every group, by its edge's cond), limits past the reach
                    (limits.tcl), the reference text, whole paths (path.v/.sp/.spef, *.tcl),
                    corners as OpenSTA scenes (scenes.tcl)
  faults.py         planted faults and the library check that must catch them
  study.py          the default job; report.py and plots.py write its report
```

Tests: `tests/` (inputs written for the project in `tests/cases/`, files taken from elsewhere in
`tests/fixtures/`, written by `make fixtures` from `../shared/reference`). Generated output goes to
`build/`, which git ignores.
