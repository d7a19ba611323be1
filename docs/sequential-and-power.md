# Power, and sequential cells

Moved from the README (issue 23).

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
.venv/bin/piecegrid characterize --cells dfxtp_1,nand2_1 --size 7 --netlist-kind plain --out build/mine   # plain netlist
.venv/bin/piecegrid extract --cells dfxtp_1 --method c --out build/extracted                  # Magic, LVS-checked
.venv/bin/piecegrid characterize --cells dfxtp_1 --size 7 --netlist build/extracted/extracted_c.spice \
    --netlist-kind extracted --constraint-index 0.01,0.5,1.5 --out build/mine_extracted --check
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
