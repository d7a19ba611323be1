* point {{id}}: {{what}}
* clock edge 1 (starts at {{t1}}) captures 1: the output rises; edge 2 (at {{t2}}) captures 0: it falls
{{alters}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
* d: clock-to-output delay; r: the output's time between its slew thresholds
meas tran s0 FIND v({{out}}) AT={{t1}}
meas tran d1 TRIG v({{clk}}) VAL={{in_mid}} RISE=1 TD={{t1}} TARG v({{out}}) VAL={{out_mid_r}} RISE=1 TD={{t1}}
meas tran r1 TRIG v({{out}}) VAL={{out_lo_r}} RISE=1 TD={{t1}} TARG v({{out}}) VAL={{out_hi_r}} RISE=1 TD={{t1}}
meas tran s1 FIND v({{out}}) AT={{t1end}}
meas tran d2 TRIG v({{clk}}) VAL={{in_mid}} RISE=1 TD={{t2}} TARG v({{out}}) VAL={{out_mid_f}} FALL=1 TD={{t2}}
meas tran r2 TRIG v({{out}}) VAL={{out_hi_f}} FALL=1 TD={{t2}} TARG v({{out}}) VAL={{out_lo_f}} FALL=1 TD={{t2}}
meas tran s2 FIND v({{out}}) AT={{tend}}
* power (sequential/power.py): charge from VPWR over each edge's window, [t1, t1end] and [t2, tend]
meas tran e1 INTEG i(VPWR) FROM={{t1}} TO={{t1end}}
meas tran e2 INTEG i(VPWR) FROM={{t2}} TO={{tend}}
echo "PT {{id}} s0=$&s0 d1=$&d1 r1=$&r1 s1=$&s1 d2=$&d2 r2=$&r2 s2=$&s2 e1=$&e1 e2=$&e2"
