# CI and its gates

Moved from the README (issue 23). `.ci/run` is the CI entry point: the tools on `PATH`, `PDK_ROOT`, `../shared/reference`, then `make test` and `.venv/bin/piecegrid unmet`.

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
tracking factor k printed beside as a diagnosis); buf_1's own k from the test run's fresh ngspice runs equal to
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
(`tests/test_sequential*.py`): see docs/sequential-and-power.md, "Sequential cells", including every arc type of the extracted latch
against fresh off-grid runs and the extracted edfxtp_1's 16 leakage states. The figures are printed at
the end of the run. Seen on a clean clone, 2 cores (`taskset -c 4,5 .ci/run` with other work on the
other cores, 2026-12-17, at 6dd6276): 284 passed in 1474 s.

### Faults CI plants: the fixed list, on every cell of the sample

Nothing in `piecegrid/` plants a fault. The faults are the tests' own, written once and the same on every
run (never chosen by commit, count or draw): faults in the data, planted by test code
(`tests/faults/data.py`) in copies of the library the CI sample's characterisation wrote
(`tests/test_faults.py`), and bugs in the code, one `.patch` file each under `tests/faults/` whose first
lines say it is a deliberate test bug and what it does (`tests/test_patches.py`). What catches them is the
product's own check, `piecegrid verify` (docs/method.md), run in the test session on the planted copy at the
library's index points against the test run's own ngspice runs: each fault must fail by value on exactly the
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
  that is not a plain file name (letters, digits, `_ . + -`; `--name my.lib` writes `my.lib`), an unknown
  `--corner` (exit 2, like every bad option), and `--corner` given to `study`, which takes `--corners`.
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
