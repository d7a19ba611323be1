* charge drawn from the input source on edge {{n}} from the ramp's start to the input's delay threshold (input
* pin capacitance: that charge over the volts swung there, characterize.py)
meas tran q{{n}} INTEG i(V{{in}}) FROM={{ta}} TO={{tb}}
echo "PT {{id}} q{{n}}=$&q{{n}}"
