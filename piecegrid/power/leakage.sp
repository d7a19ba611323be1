* point {{id}}: leakage of one input vector, DC (piecegrid/power/leakage.py)
{{alters}}
* ngspice shunts every pn junction with gmin (default 1e-12 S): 1.8 pA at 1.8 V, more than a cell
* leaks in some states, so the operating point is solved with a gmin far below any leakage
option gmin={{gmin}}
op
let p_vpwr = -vpwr#branch
let p_vpb = -vpb#branch
{{lets}}
echo "PT {{id}} vpwr=$&p_vpwr vpb=$&p_vpb {{echoes}}"
* back to ngspice's default for whatever this process runs next
option gmin=1e-12
