# piecegrid

```sh
make study   # creates .venv from the registry, then runs the default job: the cell set at tt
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
7. **Release grid.** Per cell, the smallest size, then spacing, whose bilinear tables keep the worst
   off-grid error within 5 %, written as `build/study/liberty/piecegrid_tt.lib`. Where no grid of 9
   or fewer points does, the report says by how much, and adaptive index placement (indices picked
   from the dense union of the 9-point uniform and log axes, whose tensor grid the four 9x9 runs
   already fill, to minimise the bilinear error of that dense run) is evaluated as a further model.
8. **Proofs against OpenSTA.** `report_dcalc -digits 6` (lumped_cap) against piecegrid's lookup at
   more than 100 points per table, inside, on grid lines and past both edges (OpenSTA extrapolates
   silently; piecegrid does the same and warns); the reference text's INV_X2 cut out of
   `../shared/reference` and its worked numbers recomputed by piecegrid and by OpenSTA; and whole
   paths (5 to 10 stages, side fanout, one with RC wires written as SPEF) timed by OpenSTA with the
   release library and simulated at transistor level in ngspice with the same ramp and load
   (arrival at the end within 10 %); OpenSTA writes SDF for each and reads it back silently.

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
the study on three arcs (nand2_1 A, buf_1 A, clkinv_8 A; 5x5 and 7x7 log/log and the four 9x9 grids):
shipped tables within a 25 % median, the release grid within 5 % at unseen points read back from the
written file, a transposed table flagged, the proofs above, and planted faults (rise/fall swapped,
a unit off by 1000, a transposed table, a wrong timing_sense, a transistor's length doubled), each
caught by value on the arc that carries it while the unplanted library passes the same check. The
figures are printed at the end of the run. Bad input (unknown cell, missing kit, broken netlist,
malformed Liberty header, an ngspice crash) gives a one-line error and writes nothing.

For local runs `PIECEGRID_TEST_CACHE=DIR make test` keeps the test results between runs; CI leaves it
unset. `make bench` prints points per second per core, batched against one process per point.

## How it runs ngspice

* Deck templates are `.sp` files in `piecegrid/spice/` (`cell.sp`, `source.sp`, `load.sp`,
  `point_tran.sp`, `point_op.sp`), filled by `piecegrid/spice/deck.py`. Placeholders are `{{name}}`.
* Many points run in one ngspice process: each point body changes `.param` values with
  `alterparam` and `reset`s, so the models load once (about 5 s) per process; `num_threads=1` per
  process and a thread pool keeps one process per core busy.
* Each transient drives the related pin up, holds, and drives it down: one run gives both edges.
* The time step is set per point: max step = expected output transition / 50, reltol 1e-5 (a
  /400 reference run agreed within 0.14 % on 36 points; /10 was off by 1 %). After each run the
  result is checked: fewer than 25 steps in the measured transition, or an output that had not
  settled within 2 % of its rail before the next edge, reruns the point with a corrected step or hold.
  Anything else that cannot be measured, and any ngspice failure, raises an error naming cell, arc,
  side vector and point. Nothing is defaulted or dropped.
* Results are cached (SQLite, `build/cache/`) by netlist, deck templates and point: an interrupted
  run resumes, a rerun costs nothing. Liberty files are written atomically.

## Layout

```
piecegrid/
  kit.py            PDK_ROOT, corners, the cell's subckt, LEF pins and area
  header.py         the shipped Liberty header: units, thresholds, derate
  logic.py          truth tables -> functions, arcs, side vectors
  spice/            deck templates (*.sp), deck.py fills them, ngspice.py runs one process
  runner.py         batches, thread pool, cache, progress
  cache.py          the resumable result cache
  measure.py        what a point measures and how its numbers are checked
  characterize.py   the procedures: logic, max_capacitance, pin caps, tables
  grid.py           index_1/index_2 sizes and spacing
  liberty/          writer.py, reader.py (liberty-parser)
  library.py        one Liberty per grid, the record of what was measured
  checks/           OpenSTA (read_liberty.tcl) and Yosys (map.ys, read.ys, designs/) acceptance
  models/           linear, piecewise, bilinear, spline, surrogate, adaptive: one model a file
  points.py         off-grid and beyond-range evaluation points
  compare.py        errors against ngspice, their statistics, the release grid
  proofs/           report_dcalc equality, the reference text, whole paths (path.v/.sp/.spef, *.tcl)
  faults.py         planted faults and the library check that must catch them
  study.py          the default job; report.py and plots.py write its report
```

Tests: `tests/` (inputs written for the project in `tests/cases/`, files taken from elsewhere in
`tests/fixtures/`, written by `make fixtures` from `../shared/reference`). Generated output goes to
`build/`, which git ignores.
