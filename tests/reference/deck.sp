* piecegrid independent reference deck: {title}
* Filled by tests/reference/spice.py. Kit: {kit}. Models: sky130.lib.spice section {corner}.
.lib "{models}" {corner}
.temp {temp}
.options tnom={temp} reltol={reltol} abstol={abstol} vntol={vntol} chgtol={chgtol} method={method} gmin={gmin}
{subckts}
{benches}
{analysis}
.end
