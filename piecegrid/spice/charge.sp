* charge drawn from the input source over each whole edge (input pin capacitance): this run kept its whole hold
meas tran q1 INTEG i(V{{in}}) FROM={{t1}} TO={{t2}}
meas tran q2 INTEG i(V{{in}}) FROM={{t2}} TO={{tend}}
echo "PT {{id}} q1=$&q1 q2=$&q2"
