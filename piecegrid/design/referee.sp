* piecegrid referee deck: {{title}}
* Filled by piecegrid/design/referee.py: the kit's cell netlists, the path's nets from SPEF as R and C
* (coupling capacitors to ground), side inputs tied to the sensitising vector, the launch pin driven
* by a ramp of the slew OpenSTA reports there (a launching flip-flop: its clock pin, after a first pulse
* that stores the value the edge replaces), one 50 % crossing measured at every pin of the path after
* the measured edge starts.
.option scale=1e-6
.lib "{{models}}" {{models_section}}
{{includes}}
.temp {{temperature}}
.option reltol=1e-5 method=gear
.param vdd={{vdd}}
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
{{sources}}
{{instances}}
{{parasitics}}

.control
set num_threads=1
tran {{tmax}} {{tstop}} 0 {{tmax}}
{{measures}}
echo "PT path {{echoes}}"
echo PIECEGRID_DONE
quit
.endc
.end
