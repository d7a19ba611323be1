# piecegrid: OpenSTA's report_power on one instance, from the library's internal_power and leakage_power.
# Filled by piecegrid/power/sta.py: every input at one slew, density (toggles per ns) and duty 0.5.
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
set_input_transition {{slew}} [all_inputs]
set_load {{load}} [all_outputs]
set_power_activity -input -density {{density}} -duty 0.5
report_power -instances u1 -digits 9
puts "PIECEGRID_REPORT_POWER_DONE"
