"""An independent reference for the Liberty piecegrid writes (issue 19).

Our own ngspice benches (deck templates *.sp beside this file, filled by spice.py, combinational.py,
sequential.py, logic.py, pincap.py) and our own reading of each Liberty convention; nothing here reads or
imports piecegrid's measurement code or decks. What it reads: the written Liberty files (liberty-parser), the
netlist each was characterised on (the kit's plain cell netlists, or a Magic-extracted SPICE file whose path
the caller passes), the kit's models (sky130.lib.spice section tt) and shipped Liberty header (thresholds,
units, the kit's practice where the manual is silent). `run.measure(sources, jobs)` measures (a `run.Source`
a library); `compare.Check` compares; `report` writes reports/entry-types.md; tests/test_reference.py runs it
in CI on the libraries of the suite's session fixtures (sample, flop, latch).

Per entry type: the convention used, where it is defined, and (where the manual leaves it open) the kit's
practice we infer and measured. "Manual" = the Liberty Reference Manual; "header" = the kit's
sky130_fd_sc_hd__tt_025C_1v80.lib library group.

entry type                  | convention (ours)                                   | defined in
--------------------------- | --------------------------------------------------- | ---------------------------------
all timing                  | ideal ramp inputs; delay 50 % in -> 50 % out;        | header: input/output_threshold_pct
                            | transition 20-80 % as measured (derate 1)            | 50, slew_*_threshold_pct 20/80,
                            |                                                      | slew_derate_from_library 1,
                            |                                                      | driver_model "ramp"
units                       | ns, pF, V; energy pJ = pF V^2; leakage nW            | header time_unit, capacitive_load
                            |                                                      | _unit, leakage_power_unit; manual
                            |                                                      | (internal_power units derived)
function                    | the output's value for every input vector (DC)       | manual, pin group, function
timing_sense                | from the simulated truth table over side vectors;    | manual, timing group, timing_sense;
                            | where vectors disagree, the set of senses (one group | the split: kit practice (fa_1 SUM)
                            | a sense)                                             |
cell_rise/fall, rise/fall_  | per `when`: that side vector; no `when`: the worst   | manual, timing group (when); the
transition (+ when)         | (largest) over sensitising vectors, per point        | default's content is open: header
                            |                                                      | default_arc_mode "worst_edges"
internal_power output       | VPWR energy - C_load V^2/2 - related pin's own      | manual, internal_power group; what
                            | energy; mean over side vectors; one-output cells     | is subtracted is OPEN: kit tables
                            | only (two outputs: the split is open, not checked)   | tend to +-C V^2/2 (measured reading
                            |                                                      | in combinational.py)
internal_power input        | VPWR energy of the pin's edge with the output held,  | manual, internal_power (no
                            | mean over holding side vectors                       | related_pin); side state OPEN
VPWR only (internal power)  | VPB (nwell bias) carries +-0.0005 pJ an edge,        | manual, internal_power:
                            | returned next edge: measured, not counted            | related_pg_pin default = primary
rise/fall_capacitance,      | the equivalent capacitance: the linear capacitor     | manual, pin group (the window is
capacitance                 | giving a kit driver (buf_1, buf_2; two input ramps)  | OPEN); what it is FOR: the lumped
                            | the same delay into the net as the real pin, rising  | load a delay calculator puts on
                            | and falling net; mean over drives and side vectors;  | the net's driver (OpenSTA);
                            | capacitance = mean(rise, fall)                       | mean: kit practice (nand2_1 A)
leakage_power (when)        | VDD x (VPWR + VPB) DC current in the state, gmin     | manual, leakage_power group; VPB:
                            | 1e-19 S                                              | kit practice (nand2_1 A&B)
cell_leakage_power          | mean of the states                                   | OPEN; kit practice (nand2_1 mean)
max_capacitance             | load at which the slowest output transition, at the  | manual, pin max_capacitance (a
                            | input's max_transition, reaches the header's         | design rule); the limit: header
                            | default_max_transition (1.5 ns)                      | default_max_transition
max_transition (inputs)     | the pin's, else the library default_max_transition;  | manual, library group
                            | must be the kit's 1.5 ns, inside the tables, and the | default_max_transition; header
                            | tables must hold there (delay/transition at the limit)|
flop CLK->Q, latch GATE->Q, | clock (gate) 50 % -> Q 50 %, Q 20-80 %; latch D->Q   | manual, "Timing Arcs" (rising_edge,
D->Q                        | with GATE open                                       | combinational)
setup/hold rising/falling   | rise_constraint = data RISING; 10 % output-delay     | manual, timing_type; criterion
                            | pushout (latch hold: no 10 % VDD excursion)          | OPEN: header violation_delay_
                            |                                                      | degrade_pct 10
min_pulse_width             | high (rise_constraint) / low (fall_constraint) pulse | manual, timing_type min_pulse_width;
                            | still transfers D=0 AND D=1 (max of the two), 10 %   | criterion OPEN; full-ramp floor:
                            | rule; not narrower than the clock's full ramp        | kit tables (0.8333 at 0.5 ns)
ff / latch group            | loads on CLK rise, not on fall / transparent at      | manual, ff group (clocked_on,
                            | GATE=1, holds at 0; Q takes D                        | next_state), latch group (enable,
                            |                                                      | data_in)

Not covered: dfrtp_1's clear arc, recovery_rising / removal_rising (time); output max_transition; fa_1's output
internal_power (see combinational.py) and max_capacitance (time; run._limit_checks); the cells of the
fixtures' libraries other than nand2_1, fa_1, dfxtp_1 and dlxtp_1.
"""
