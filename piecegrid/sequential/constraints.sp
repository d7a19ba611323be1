* point {{id}}: {{what}}
* one capture: the edge measured ({{trig}}, usually the clock) starts at {{tclk}}; did the output go
* to the value it should hold (or, for removal, stay)?
{{alters}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
* cq: clock-to-output delay of the capture; qend: the output at the end, after it had time to settle
* (names that are not nodes: $&d would print the node D's vector)
meas tran qstart FIND v({{out}}) AT={{tclk}}
meas tran cq TRIG v({{trig}}) VAL={{in_mid}} {{trig_dir}}=1 TD={{tclk}} TARG v({{out}}) VAL={{out_mid}} {{out_dir}}=1 TD={{tclk}}
meas tran qend FIND v({{out}}) AT={{tend}}
echo "PT {{id}} qstart=$&qstart cq=$&cq qend=$&qend"
