* point {{id}}: {{what}}
* input {{in}} rises at t1 and falls at t2={{t2}}, no output switching (piecegrid/power/internal.py)
{{alters}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
* charge from VPWR over each edge's window, [t1, t2] and [t2, tend]
meas tran e1 INTEG i(VPWR) FROM={{t1}} TO={{t2}}
meas tran e2 INTEG i(VPWR) FROM={{t2}} TO={{tend}}
{{finds}}
echo "PT {{id}} e1=$&e1 e2=$&e2 {{echoes}}"
