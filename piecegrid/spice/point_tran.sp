* point {{id}}: {{what}}
* each edge from steady state, in its own transient: the related pin {{in}} rises at t1 from the DC state
* with it low (edge 1), then falls at t1 from the DC state with it high (edge 2); output {{out}}.
* (one transient with both edges started the second from what the first left: internal stack nodes
* still drifting after the hold moved its delay by up to 6 %, piecegrid/spice/history.py)
{{alters_1}}
tran {{tmax}} {{tstop_1}} 0 {{tmax}}
* tl, sl: time and output where the run ended (tstop, or where ngspice gave up);
* tp: how many time points it took (what a run costs, steadier than seconds on a shared machine)
let tl1 = time[length(time)-1]
let tp1 = length(time)
* d: 50 % delay; r: lower-to-upper slew threshold time, negative for a falling output; s: the output at
* the window's end (settled?); e: charge from VPWR over the edge's whole window (piecegrid/power/internal.py)
meas tran d1 TRIG v({{in}}) VAL={{in_mid_1}} RISE=1 TARG v({{out}}) VAL={{out_mid_1}} CROSS=1 TD={{t1}}
meas tran r1 TRIG v({{out}}) VAL={{out_lo_1}} CROSS=1 TD={{t1}} TARG v({{out}}) VAL={{out_hi_1}} CROSS=1 TD={{t1}}
meas tran s1 FIND v({{out}}) AT={{tend_1}}
meas tran e1 INTEG i(VPWR) FROM={{t1}} TO={{tend_1}}
echo "PT {{id}} d1=$&d1 r1=$&r1 s1=$&s1 tl1=$&tl1 tp1=$&tp1 e1=$&e1"
{{charge_1}}
{{alters_2}}
tran {{tmax}} {{tstop_2}} 0 {{tmax}}
let tl2 = time[length(time)-1]
let tp2 = length(time)
meas tran d2 TRIG v({{in}}) VAL={{in_mid_2}} FALL=1 TARG v({{out}}) VAL={{out_mid_2}} CROSS=1 TD={{t1}}
meas tran r2 TRIG v({{out}}) VAL={{out_lo_2}} CROSS=1 TD={{t1}} TARG v({{out}}) VAL={{out_hi_2}} CROSS=1 TD={{t1}}
meas tran s2 FIND v({{out}}) AT={{tend_2}}
meas tran e2 INTEG i(VPWR) FROM={{t1}} TO={{tend_2}}
echo "PT {{id}} d2=$&d2 r2=$&r2 s2=$&s2 tl2=$&tl2 tp2=$&tp2 e2=$&e2"
{{charge_2}}
