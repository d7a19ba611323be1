* piecegrid path deck: {{top}}, the circuit of path.v (and of path.spef's wires) in ngspice.
* Filled by piecegrid/proofs/paths.py. Edge 1: input rises at t1; edge 2: it falls at t2.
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
Vin in 0 PWL(0 0 {{t1}} 0 {{t1r}} {vdd} {{t2}} {vdd} {{t2f}} 0)
{{instances}}
{{wires}}
Cout out 0 {{load}}

.control
set num_threads=1
tran {{tmax}} {{tstop}} 0 {{tmax}}
{{measures}}
echo "PT path {{echoes}}"
echo PIECEGRID_DONE
quit
.endc
.end
