* piecegrid sequential leakage deck: {{cell}} at {{when}}, corner {{corner}}
* Filled by piecegrid/sequential/power.py. A storage element has two operating points wherever it holds a
* value, and an operating point solved from scratch may land in either. So the state is reached as the
* cell would reach it, by a DC sweep of one variable s that moves the inputs along a path, each point
* solved from the one before (a quasi-static run): first a level at which the value is stored (the clock
* or enable high with D at it), then each input in turn to its level. The last point is the state.
.option scale=1e-6
.lib "{{models}}" {{models_section}}
.include "{{netlist}}"
.temp {{temperature}}
* ngspice shunts every pn junction with gmin (default 1e-12 S): more than a cell leaks in some states
.option reltol={{reltol}} gmin={{gmin}}
.param vdd={{vdd}}

VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
VS s 0 0
{{sources}}
CL{{out}} {{out}} 0 1e-15
XDUT {{ports}} {{subckt}}

.control
set num_threads=1
dc VS 0 {{send}} {{step}}
let last = length(v({{out}})) - 1
let p_vpwr = -vpwr#branch[last]
let p_vpb = -vpb#branch[last]
let q_out = v({{out}})[last]
echo "PT 0 vpwr=$&p_vpwr vpb=$&p_vpb q=$&q_out"
echo PIECEGRID_DONE
quit
.endc
.end
