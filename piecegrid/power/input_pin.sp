* point {{id}}: {{what}}
* each edge from steady state, in its own transient, as the arc tables (spice/point_tran.sp): input {{in}} rises
* at t1 from the DC state with it low (window 1, [t1, tend_1]), then falls at t1 from the DC state with it high
* (window 2, [t1, tend_2]); no output switches (piecegrid/power/internal.py). One transient with the fall 2 ns
* after the rise made the falling edge's energy depend on what the rise left behind (a21oi_1 A1, A2: up to 7.9 %).
{{alters_1}}
tran {{tmax}} {{tstop_1}} 0 {{tmax}}
* tl: where the run ended (tstop, or where ngspice gave up); e: charge from VPWR over the window; outputs at its end
let tl1 = time[length(time)-1]
meas tran e1 INTEG i(VPWR) FROM={{t1}} TO={{tend_1}}
{{finds_1}}
echo "PT {{id}} e1=$&e1 tl1=$&tl1 {{echoes_1}}"
{{alters_2}}
tran {{tmax}} {{tstop_2}} 0 {{tmax}}
let tl2 = time[length(time)-1]
meas tran e2 INTEG i(VPWR) FROM={{t1}} TO={{tend_2}}
{{finds_2}}
echo "PT {{id}} e2=$&e2 tl2=$&tl2 {{echoes_2}}"
