* history probe {{id}}: {{what}}
* the input {{in}} starts at its high level, so the transient's operating point is the DC state with it high;
* it falls at t1, once: the edge that point_tran.sp runs second, here from steady state
{{alters}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran d TRIG v({{in}}) VAL={{in_mid}} FALL=1 TARG v({{out}}) VAL={{out_mid}} CROSS=1 TD={{t1}}
meas tran r TRIG v({{out}}) VAL={{out_lo}} CROSS=1 TD={{t1}} TARG v({{out}}) VAL={{out_hi}} CROSS=1 TD={{t1}}
echo "PT {{id}} d=$&d r=$&r"
