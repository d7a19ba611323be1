* point {{id}}: {{what}}
* edge 1: input {{in}} rises at t1; edge 2: it falls at t2={{t2}}; output {{out}}
{{alters}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
delete all
* tl, sl: time and output where the run ended (tstop, or where ngspice gave up);
* tp: how many time points it took (what a run costs, steadier than seconds on a shared machine)
let tl = time[length(time)-1]
let sl = v({{out}})[length(time)-1]
let tp = length(time)
* d: 50 % delay; r: lower-to-upper slew threshold time, negative for a falling output
meas tran d1 TRIG v({{in}}) VAL={{in_mid_1}} RISE=1 TARG v({{out}}) VAL={{out_mid_1}} CROSS=1 TD={{t1}}
meas tran r1 TRIG v({{out}}) VAL={{out_lo_1}} CROSS=1 TD={{t1}} TARG v({{out}}) VAL={{out_hi_1}} CROSS=1 TD={{t1}}
meas tran s1 FIND v({{out}}) AT={{t2}}
meas tran d2 TRIG v({{in}}) VAL={{in_mid_2}} FALL=1 TARG v({{out}}) VAL={{out_mid_2}} CROSS=1 TD={{t2}}
meas tran r2 TRIG v({{out}}) VAL={{out_lo_2}} CROSS=1 TD={{t2}} TARG v({{out}}) VAL={{out_hi_2}} CROSS=1 TD={{t2}}
* power (piecegrid/power/internal.py): charge from VPWR over edge 1's whole hold [t1, t2] and over edge 2's
* [t2, tl], tl where the run ended (tstop, a little past tend)
meas tran e1 INTEG i(VPWR) FROM={{t1}} TO={{t2}}
meas tran e2 INTEG i(VPWR) FROM={{t2}} TO=$&tl
echo "PT {{id}} d1=$&d1 r1=$&r1 s1=$&s1 d2=$&d2 r2=$&r2 s2=$&sl tl=$&tl tp=$&tp e1=$&e1 e2=$&e2"
{{charge}}
