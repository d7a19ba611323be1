* early stop: past the second ramp and the output's edge (t_after), with the output within {{pct}} % of
* its rail, every value above is measured, and the rest of the hold is not simulated. ngspice makes
* each time condition a breakpoint: right after the ramp (inside the output's edge) one changed delays
* by 1.9e-4; at t_after, two estimated transitions later, the largest change seen was 1.1e-4 on a
* transition. tend keeps the stop off the run's last step, where a stop met is not taken and pauses
* the next point's run at its start instead.
stop when time > {{t_after}} when time < {{tend}} when v({{out}}) {{cmp}} {{level}}
