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

Units, thresholds (delay at 50 %, transition 20-80 %), `slew_derate_from_library` and nominal PVT
are read from the shipped `sky130_fd_sc_hd__tt_025C_1v80.lib` header with liberty-parser and written
into every library; an index_1 value is the 20-80 % time of the input ramp, whose full length is
scaled to it.

## Characterising another cell

Any combinational sky130_fd_sc_hd cell works the same way; pins and area come from the kit's LEF:

```sh
.venv/bin/piecegrid characterize --cells o21ai_2,nor3_1 --size 7 --spacing log,uniform --out build/mine
.venv/bin/piecegrid check build/mine/piecegrid_tt_7x7_log_uniform.lib   # OpenSTA + Yosys acceptance
```

`--help` on each command explains every option; `-j` sets how many ngspice processes run at once
(default: the core count); `--netlist` takes another SPICE file holding the subckts (for example a
Magic extraction); `--header-liberty` another header.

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
  checks/           OpenSTA (read_liberty.tcl) and Yosys (map.ys, designs/) acceptance
  study.py          the default job; report.py writes its markdown
```

Tests: `tests/` (inputs written for the project in `tests/cases/`, files taken from elsewhere in
`tests/fixtures/`). Generated output goes to `build/`, which git ignores.
