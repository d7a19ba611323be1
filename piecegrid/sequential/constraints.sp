* point {{id}}: {{what}}
* one capture: the clock edge measured starts at {{tclk}}; did the output go to the value it should hold?
{{alters}}
reset
tran {{tmax}} {{tstop}} 0 {{tmax}}
* cq: clock-to-output delay of the capture; qend: the output at the end, after it had time to settle
* (names that are not nodes: $&d would print the node D's vector)
meas tran qstart FIND v({{out}}) AT={{tclk}}
meas tran cq TRIG v({{clk}}) VAL={{in_mid}} RISE=1 TD={{tclk}} TARG v({{out}}) VAL={{out_mid}} {{out_dir}}=1 TD={{tclk}}
meas tran qend FIND v({{out}}) AT={{tend}}
echo "PT {{id}} qstart=$&qstart cq=$&cq qend=$&qend"
