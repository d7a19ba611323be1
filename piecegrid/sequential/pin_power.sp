* point {{id}}: {{what}}
* the input {{pin}} rises (window 1) and falls (window 2), the output staying put; e: charge from VPWR over each
* window, q: the output at each window's end
{{alters}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran e1 INTEG i(VPWR) FROM={{a1}} TO={{b1}}
meas tran e2 INTEG i(VPWR) FROM={{a2}} TO={{b2}}
meas tran q1 FIND v({{out}}) AT={{b1}}
meas tran q2 FIND v({{out}}) AT={{b2}}
echo "PT {{id}} e1=$&e1 e2=$&e2 q1=$&q1 q2=$&q2"
