* charge drawn from the input source over edge {{n}}'s whole window (input pin capacitance)
meas tran q{{n}} INTEG i(V{{in}}) FROM={{t1}} TO={{tend}}
echo "PT {{id}} q{{n}}=$&q{{n}}"
