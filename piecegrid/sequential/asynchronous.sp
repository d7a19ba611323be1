* point {{id}}: {{what}}
* the asynchronous pin {{pin}} asserts (its ramp starts at {{t1}}); the output goes to the value it forces
{{alters}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
* delay: pin to output; slew: the output's time between its slew thresholds (names that are no node)
meas tran qstart FIND v({{out}}) AT={{t1}}
meas tran delay TRIG v({{pin}}) VAL={{in_mid}} {{in_dir}}=1 TD={{t1}} TARG v({{out}}) VAL={{out_mid}} {{out_dir}}=1 TD={{t1}}
meas tran slew TRIG v({{out}}) VAL={{out_a}} {{out_dir}}=1 TD={{t1}} TARG v({{out}}) VAL={{out_b}} {{out_dir}}=1 TD={{t1}}
meas tran qend FIND v({{out}}) AT={{tend}}
echo "PT {{id}} qstart=$&qstart delay=$&delay slew=$&slew qend=$&qend"
