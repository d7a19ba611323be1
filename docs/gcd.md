# A routed design: gcd

Moved from the README (issue 23).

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
  internal wiring capacitance: see docs/sequential-and-power.md, "Sequential cells"). **Referee** (the kit's plain cell netlists with the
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
