# Layout of the code

Moved from the README (issue 23).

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
