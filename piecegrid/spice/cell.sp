* piecegrid deck: {{cell}}, corner {{corner}}, {{npoints}} points in one ngspice process
* Filled by piecegrid/spice/deck.py. Every {{...}} is a placeholder; {...} are SPICE expressions.
* The kit's netlists give w/l in microns times 1e6 ("w=1e+06u"), so scale=1e-6 is required.
.option scale=1e-6
.lib "{{models}}" {{models_section}}
.include "{{netlist}}"
.temp {{temperature}}
* trapezoidal integration: at max step = transition/35 it holds a /400 reference as closely as Gear at
* /50 (measured on 400 points of the ten cells), with 30 % fewer time points (piecegrid/measure.py)
.option reltol={{reltol}} method=trap

* ramp timing, altered per point: t1 first edge start, trr/trf full 0-100 % ramps, tw hold
.param vdd={{vdd}} t1={{t1}} trr=1e-10 trf=1e-10 tw=1e-9
{{params}}

VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
{{sources}}
{{loads}}
XDUT {{ports}} {{subckt}}

.control
set num_threads=1
{{points}}
echo PIECEGRID_DONE
quit
.endc
.end
