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

## Sequential cells

```sh
.venv/bin/piecegrid characterize --cells dfxtp_1,nand2_1 --size 7 --out build/mine          # plain netlist
.venv/bin/piecegrid extract --cells dfxtp_1 --method c --out build/extracted                  # Magic, LVS-checked
.venv/bin/piecegrid characterize --cells dfxtp_1 --size 7 --netlist build/extracted/extracted_c.spice \
    --constraint-index 0.01,0.5,1.5 --out build/mine_extracted --check
.venv/bin/python -m piecegrid.sequential.evidence --netlist build/extracted/extracted_c.spice  # against shipped
```

Flip-flops with one clock, one data input, at most one active-low asynchronous clear or preset and
one output (dfxtp_1, dfrtp_1, dfstp_2 and their sizes) are characterised with `characterize` (the
first command above: 1251 ngspice points, 266 s on 2 cores, CLK->Q 7x7, constraints 5x5: they default
to `--size` points a side, at most 5, spaced as index_1, or take `--constraint-index`); latches
(dlxtp_1), scan and enable flops, both set and reset, and a second output are refused before any run,
in one line naming the cell (not done yet). `study` refuses flip-flops (it measures combinational
interpolation loss). What is measured, each by its own module in
`piecegrid/sequential/` with its point body (`.sp`) beside it, every number from ngspice runs:

* **State element** (`state.py`): one run changes CLK and D one at a time and samples Q; of Liberty's
  eight one-bit candidates (`ff` or `latch`, clock and data of either polarity) exactly one must
  match. dfxtp_1 gives `ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }` (checked in CI
  against the kit's Liberty and its Verilog's `udp_dff$P`); Q's function is `"IQ"`, CLK has `clock : true`.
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
  clock slew, by the same capture test and bisection; a pulse narrower than its own two ramps does not
  reach the rail, so the search starts at that full-swing floor (slew / 0.6 here), and where even that
  pulse captures, the floor is the value (as in the shipped tables at 0.5 and 1.5 ns).
* **Pin capacitance** (`pin_caps.py`): CLK, D (and RESET_B or SET_B), charge over an edge / VDD at
  0.1 ns and 0.005 pF, worst over the other pin's two levels.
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
log/log grid, constraints and pulse widths at the shipped index points 0.01, 0.5, 1.5 ns, 532 ngspice
runs in 42 bisections plus 49 CLK->Q runs at the shipped 7x7 points): OpenSTA reads the Liberty
with no warning and Yosys imports it; a 4-bit counter (`counter.v`) mapped by Yosys `dfflibmap -liberty`
and `abc -liberty` (`counter.ys`) with dfxtp_1 and nand2_1, clkinv_8, buf_1 (extracted, 3x3) is timed by
OpenSTA `report_checks` (`counter.tcl`): every "library setup time" and "library hold time" it
prints equals the bilinear lookup of piecegrid's table at the printed clock and data slews (seen:
8 setup and 8 hold checks, within 5.7e-07 ns); at transistor level, D moved at the library's value
+ 5 ps is captured within the criterion and at - 5 ps it is not, for setup and hold, rise and fall,
at the three diagonal index points (`semantics.py`; all 12 held); the setup and hold tables swapped (`faults.py`) are caught by value against this
run's bisections on both arcs (e.g. setup rise_constraint -0.1648 ns in the library against 0.2514 ns
from ngspice at (0.01, 1.5)) while the unplanted library passes the same check; `characterize --cells
dfxtp_1,...` writes the same tables. `tests/test_sequential_async.py`: the clear and preset found by
the runs of dfrtp_1 and dfstp_2 equal the kit's Liberty (`clear : "!RESET_B"`, `preset : "!SET_B"`) and
Verilog (`udp_dff$PR` / `$PS` behind a `not` of the pin); the extracted dfrtp_1 on a 2x2 grid
(constraints at 0.01 and 1.5 ns) is written and read by OpenSTA with no warning, and its clear arc is
held to the extracted 10 % median at the shipped 7x7 points (seen: delay 1.1 %, transition 4.1 %;
recovery 54.2 / 94.3 ps, removal 25.3 / 56.4 ps median / worst). The two files took 7 min 10 s from an
empty cache on 2 cores of a loaded 8-core machine (the fixtures' characterisation 3.6 and 1.6 min).

Against the kit's shipped tt tables at the shipped index points (`reports/sequential-tt.md`, the
evidence command above with `--cells dfxtp_1,dfrtp_1,dfstp_2`, 2026-12-17; median / worst of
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
capacitance 26 % and 35 % below the shipped values, 13.5 % and 9.0 % above them extracted). The
extracted dfxtp_1 and dfrtp_1 are held to the mission's 10 % median per arc type in CI (their CLK->Q
and dfrtp_1's clear arc). **Missed:** extracted dfrtp_1's CLK->Q transition median is 11.2 % (its
rise_transition 17.7 %; dfxtp_1's 12.7 %, within the bound only because fall_transition is 4.3 %), so
`tests/test_sequential_async.py::test_clear_flop_against_the_shipped_tables` fails; dfstp_2 is within
the bound on every arc type but is not in CI.

The same command reads the written tables (CLK->Q on 7x7 log/log, constraints on the 3x3 shipped
index points) at off-grid points, > 1 % from every index, against fresh runs there (16 CLK->Q points,
4 bisected (clock slew, data slew) points per cell): extracted, CLK->Q delay worst 0.8 %, transition
1.2 % over the three cells (the release rule's 5 % holds), setup worst 9.1 ps, hold 7.7 ps (a 3x3
constraint table's interpolation, plus the 1 ps resolution); plain, delay 1.0 %, transition 1.1 %,
setup 11.9 ps, hold 7.9 ps. This part is not in CI.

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
  undefined subckt, sequential cells other than flip-flops with one clock, one data input, at most one
  active-low clear or preset and one output (latches, scan, both set and reset, two outputs: `is
  sequential ... not supported yet`), fill/decap/tap/diode cells (`fill/decap/tap cell:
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
floor (one arc's points in one process, model load taken out), and a projection of the full release
study from a 9-point sample per cell, corner and netlist kind times the points each cell needed in
the last tt study (`reports/cost-tt.json`). Seen on 2026-12-16, 8 idle cores, `make bench`:

* batched 3.123 points/s/core; one process per point loading the kit's whole model section 0.171
  (**18.25x**); one process per point with the trimmed model files 2.438 (1.28x: with a 0.2 s model
  load, batching buys little more).
* floor 0.218 s a point (4.582 points/s/core); achieved 0.68 of it.
* projection: tt plain 73.4 min, ss plain 80.1, ff plain 84.7, tt extracted 80.9, ss extracted
  130.1, ff extracted 85.1; **all six sets 534 min** on 8 cores (the goal of 60 min is missed by 9x;
  ngspice per point, not job control, is what it costs: fa_1 and xnor2_4 alone are half of it).

Each study report states the wall time and the ngspice points of every phase. The fresh tt plain
study (`make study CORNERS=tt NETLISTS=plain`, empty cache, 8 cores shared with 3 other ngspice jobs):
55561 points, 9.53 h of ngspice process time (the same points cost 11.28 h with the kit's whole
model section), 82 min wall: tables 1599 s (22272 points), evaluation 872 s (9042), certification
2206 s (23650), Python phases 624 s in all. The tt extracted study (6 jobs, cache holding 595 set-up
points): 56 min wall.

## How it runs ngspice

* Deck templates are `.sp` files in `piecegrid/spice/` (`cell.sp`, `source.sp`, `load.sp`,
  `point_tran.sp`, `point_op.sp`), filled by `piecegrid/spice/deck.py`. Placeholders are `{{name}}`.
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
* The time step is set per point: max step = expected output transition / 50, reltol 1e-5. Measured
  against a /400 reference on 240 points (6 cells, first arc each, the 4 table corners and 36
  interior points of the 9x9 log range, measured 2026-12-16): /50 is within 0.142 % on delay
  and 0.138 % on transition. Cheaper settings tried and **not** kept because they miss the 0.2 % rule:
  /25 (0.25 % delay, 0.53 % transition, 38 % less ngspice time), /10 (3.3 %), reltol 1e-4 (0.28 %,
  9 % less time), reltol 1e-3 (0.29 %), a shorter hold after each edge (5x the estimate + 50 ps:
  5.2 % on delay, because internal nodes of multi-stage cells had not settled though the output
  had; 3x: 0.70 % and more reruns). `trtol=1` was more accurate (0.056 %) at the same cost. After each run the
  result is checked: fewer than 25 steps in the measured transition, or an output that had not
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
  sequential/       flip-flops: bench.py (deck cell.sp, waveforms), one module per measurement with its
                    .sp body: state, clock_to_q, constraints (setup/hold by bisection; pulse_width uses
                    it), pin_caps, asynchronous (clear/preset, recovery, removal); flop.py calls them;
                    liberty.py writes the cell; evidence.py compares with the shipped tables;
                    semantics.py, faults.py (setup/hold swap), sta.py with counter.v/.ys/.tcl
                    (dfflibmap, abc, report_checks)
  study.py          the default job; report.py and plots.py write its report
```

Tests: `tests/` (inputs written for the project in `tests/cases/`, files taken from elsewhere in
`tests/fixtures/`, written by `make fixtures` from `../shared/reference`). Generated output goes to
`build/`, which git ignores.
