# piecegrid

piecegrid characterises sky130_fd_sc_hd standard cells with ngspice into NLDM Liberty that OpenSTA and Yosys read.
Every number in a cell group comes from its own ngspice runs (of Magic-extracted, LVS-checked netlists by default, or
the kit's plain ones); the kit's shipped tables are only a reference. It also measures what a timer loses between and
beyond a table's points, and certifies per cell the smallest grid that stays within 5 % of ngspice.

## The two commands

```sh
make study   # creates .venv from the registry, then runs the default job: the cell set at tt, ss and ff,
             # on the kit's plain netlists and on Magic-extracted ones (make study CORNERS=tt NETLISTS=plain: a subset)
make test    # the checks CI runs (fresh ngspice runs on a fixed sample, OpenSTA, Yosys, unit tests)
```

| | 8 cores | 2 cores |
|---|---|---|
| `make study`, empty cache | 2 h 03 min wall, 15.8 h of ngspice for 353569 points (the six sets at once; records committed in 0cb796a, 2026-12-17 05:57Z; [docs/costs.md](docs/costs.md)) | not run; projected 636.6 min (`make bench`'s projection from the cost records, 2026-12-17; [docs/costs.md](docs/costs.md)) |
| `make test`, empty cache | not measured | 1474 s, 284 passed (`taskset -c 4,5 .ci/run` on a clean clone at 6dd6276, 2026-12-17, other work on the other cores; [docs/ci.md](docs/ci.md)); tests added since are not in it |

Both take every core they may run on (`-j` defaults to `len(os.sched_getaffinity(0))`, `JOBS` to `nproc`); on
a shared machine pin them, `taskset -c 2,3 make test`, or give `make study JOBS=2`.

Nothing else needs installing by hand: the machine needs `python3`, `ngspice`, `sta` (OpenSTA),
`yosys`, `magic` and `netgen` on `PATH`, and `PDK_ROOT` pointing at the folder that holds `sky130A`
(`make gcd` also needs OpenROAD-flow-scripts in `FLOW_HOME`).

## Quick start: one cell

```sh
make env
.venv/bin/piecegrid characterize --cells inv_1 --size 5 --out build/quick
echo 'read_liberty build/quick/piecegrid_tt_extracted_5x5_log_log.lib; report_lib_cell piecegrid_tt_extracted_5x5_log_log/sky130_fd_sc_hd__inv_1' | sta -no_init -no_splash -exit
```

`make env` makes the Python environment alone (`.venv`). The second line extracts inv_1's layout with Magic,
checks it against the kit's netlist with Netgen LVS, characterises it on a 5x5 grid at tt and writes
`build/quick/piecegrid_tt_extracted_5x5_log_log.lib`; `--netlist-kind plain` characterises the kit's schematic
netlist instead (`piecegrid_tt_5x5_log_log.lib`). The third has OpenSTA read the library and print the cell's
pins and arcs. From an empty cache on 2 cores the second line took 7.4 s wall, 39 ngspice points in 15
processes (`taskset -c 2,3`, at a08b980, 2026-12-18). `tests/test_quick_start.py` runs these lines as written
here (the output and cache folders moved into the test's own) and fails if OpenSTA warns. Results are cached in `<checkout>/build/cache`
(found from the package, whatever the current folder); a rerun simulates nothing.

## Commands

`.venv/bin/piecegrid COMMAND --help` explains every option. `tests/test_cli.py` checks this table against
`piecegrid --help`.

| command | what it does |
|---|---|
| `characterize` | characterise cells (Magic-extracted by default) into one Liberty file |
| `study` | the default job: the cell set at every corner (tt, ss, ff), plain and extracted netlists, all 12 grids, checks, report |
| `coverage` | how many of the kit's cells piecegrid characterises, and why not the others |
| `design` | time a routed design with the kit's Liberty and with piecegrid's; SPICE referee |
| `unmet` | the one list of what is not met or not built yet |
| `verify` | a Liberty (any: piecegrid's, the kit's shipped one) against fresh ngspice runs |
| `check` | OpenSTA reads, Yosys maps: the tool acceptance of Liberty files |
| `extract` | Magic-extract cells into one SPICE file for --netlist, LVS-checked |

## Results

Error = (value - ngspice) / max(|ngspice|, floor). Two runs give every figure here:
**R1** `make study JOBS=6` (`python -m piecegrid study -j 6 --corners tt,ss,ff --netlists plain,extracted`),
commit 09a8209, 2026-12-17T22:54Z, report [reports/release.md](reports/release.md); older than issue 19's
change of pin capacitance and default groups (9cf6aa9) and issue 21's release rule (8c45351), so stale
until rerun, as `piecegrid unmet` lists.
**R2** `PIECEGRID_TEST_CACHE=/tmp/pgcache pytest tests/test_reference.py`, commit 0be6a68 with uncommitted changes (as the report's first line says),
2026-12-18T00:59Z, report [reports/entry-types.md](reports/entry-types.md): each entry
type written for the CI sample against the project's own independent benches (median / worst).

| what is compared | cells | corner, netlists | measured | limit | run |
|---|---|---|---|---|---|
| combinational delay and transition tables as released, at validation runs no fit saw (worst per set) | the ten of the cell set | tt, ss, ff; plain and extracted | 4.47 % (tt extracted) to 4.99 % (ss plain, ss extracted); every cell certified in every set | 5 % | R1 |
| the kit's shipped tables against our ngspice, raw median per table | the ten | tt plain | 9.7 to 23.6 % | 25 % | R1 |
| the same | the ten | tt extracted | 5.4 to 8.5 % | 10 % | R1 |
| the same | the ten | ss plain; ff plain | ss 18.5 to 51.4 % (cell_rise, cell_fall, fall_transition missed); ff 10.9 to 18.1 % | 25 % | R1 |
| the same | the ten | ss extracted; ff extracted | ss 5.5 to 24.1 % (cell_fall, fall_transition missed); ff 8.2 to 21.1 % (three tables missed) | 10 % | R1 |
| cell_rise / cell_fall off the grid; `when` groups | fa_1, nand2_1; fa_1 | tt plain, 5x5 | 0.85 / 4.96 %; 1.02 / 3.14 % | 10 % | R2 |
| rise / fall_transition off the grid; `when` groups | fa_1, nand2_1; fa_1 | tt plain, 5x5 | 0.63 / 5.65 %; 0.60 / 4.27 % | 10 % | R2 |
| internal_power of outputs; of input pins | nand2_1; dfxtp_1, dlxtp_1, nand2_1 | tt | 0.15 / 0.41 %; 0.33 / 1.52 % | 3 % | R2 |
| leakage_power per state | dfxtp_1, dlxtp_1, fa_1, nand2_1 | tt | 0.00 / 0.02 % | 2 % | R2 |
| rise / fall_capacitance; capacitance | dfxtp_1, dlxtp_1, fa_1, nand2_1 | tt | 0.51 / 1.75 %; 0.45 / 1.06 % | 3 % | R2 |
| max_capacitance; max_transition | dfxtp_1, dlxtp_1, nand2_1; fa_1, nand2_1 | tt | 0.00 / 0.02 %; 0.44 / 1.74 % | 2 %; 4 % | R2 |
| flip-flop CLK->Q delay; transition | dfxtp_1 | tt extracted, 3x3 | 0.03 / 0.59 %; 0.13 / 0.72 % | 4 % | R2 |
| setup_rising; hold_rising | dfxtp_1 | tt extracted | 0.20 / 0.57 %; 0.51 / 0.88 % | 12 % | R2 |
| latch GATE->Q delay; D->Q delay; setup_falling; hold_falling | dlxtp_1 | tt extracted | 0.02 / 0.09 %; 0.00 / 0.04 %; 1.17 / 2.06 %; 1.05 / 3.14 % | 4 %; 4 %; 12 %; 12 % | R2 |
| min_pulse_width | dfxtp_1, dlxtp_1 | tt extracted | 0.01 / 0.20 % | 3 % | R2 |
| function, timing_sense, ff and latch groups | fa_1, nand2_1, dfxtp_1, dlxtp_1 | tt | exact | exact | R2 |

Each report's first line names its run; the tolerances' reasons are in [reports/entry-types.md](reports/entry-types.md),
the gates in [docs/method.md](docs/method.md) (item 9) and [docs/ci.md](docs/ci.md).

## What is not met

**What is not done** is one list: `.venv/bin/piecegrid unmet` prints every figure not yet met, every
part of the mission not built yet and every self-made test case that fails, one row each (what,
target, measured, where, the run that measured it, reason). It reads the committed run records under
`reports/` and the register of targets, `piecegrid/targets.toml`, where every limit is stated once (the
code reads its limits from there). CI prints the list at the end of `.ci/run`; `piecegrid unmet
--release` exits 1 while it holds a row, and no release is cut then.

## More

* [docs/method.md](docs/method.md): what `make study` does, step by step; corners and netlist kinds; characterising
  another cell (post-layout by default, what comes from where, the index spacing); `piecegrid verify`.
* [docs/ci.md](docs/ci.md): what CI checks and its gates, the faults it plants, every entry type against an
  independent reference, the shipped-table bounds, what bad input is refused and when.
* [docs/costs.md](docs/costs.md): what the study and `make bench` cost, and what moved it.
* [docs/ngspice.md](docs/ngspice.md): how piecegrid runs ngspice (decks, batches, time steps, the cache).
* [docs/sequential-and-power.md](docs/sequential-and-power.md): internal and leakage power; flip-flops and latches.
* [docs/gcd.md](docs/gcd.md): a routed design (gcd) timed with piecegrid's library, and coverage of the kit.
* [docs/layout.md](docs/layout.md): where each part of the code is.
* [reports/](reports/): every committed run record (`release.md`, `study-*.md`, `entry-types.md`, `gcd-*.md`, ...).
