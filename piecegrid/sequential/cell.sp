* piecegrid sequential deck: {{cell}}, corner {{corner}}, {{npoints}} points in one ngspice process
* Filled by piecegrid/sequential/bench.py. Every {{...}} is a placeholder; {...} are SPICE expressions.
* Each input is a PWL source whose breakpoints each point sets with alter (piecegrid/spice/alter_*.sp):
* the waveform a measurement needs (a clock edge, a data change at an offset, ...).
* The kit's netlists give w/l in microns times 1e6 ("w=1e+06u"), so scale=1e-6 is required.
.option scale=1e-6
.lib "{{models}}" {{models_section}}
.include "{{netlist}}"
.temp {{temperature}}
.option reltol={{reltol}} method=gear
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
