* point {{id}}: {{what}}
* the input {{pin}} rises (window 1) and falls (window 2); q: the charge its source delivers
{{alters}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran q1 INTEG i(V{{pin}}) FROM={{a1}} TO={{b1}}
meas tran q2 INTEG i(V{{pin}}) FROM={{a2}} TO={{b2}}
echo "PT {{id}} q1=$&q1 q2=$&q2"
