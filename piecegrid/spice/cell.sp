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

* each point sets every input's PWL and every load with alter (spice/alter_*.sp): no re-parse of the deck
.param vdd={{vdd}}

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
