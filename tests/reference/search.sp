* piecegrid independent reference: {title}
* One bench; every search below re-draws its clock and data waveforms with `alter` and bisects in ngspice's
* own control language (filled by tests/reference/sequential.py). Kit: {kit}.
.lib "{models}" tt
.temp {temp}
.options tnom={temp} reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 method=gear gmin={gmin}
{subckt}
VPWR vpwr 0 {vdd}
VPB vpb 0 {vdd}
VGND vgnd 0 0
VNB vnb 0 0
X1 {ports} {cell}
VCK ck 0 PWL(0 0 1n 0)
VDD dd 0 PWL(0 0 1n 0)
CQ q 0 {load}p
.control
set noaskquit
{blocks}
.endc
.end
