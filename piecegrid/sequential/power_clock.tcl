# piecegrid: OpenSTA's report_power on one instance of a flip-flop or latch, only its clock (or enable)
# toggling: every figure then comes from the clock pin's own internal_power and the leakage states.
# Filled by piecegrid/sequential/power.py.
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
set_input_transition {{slew}} [all_inputs]
set_load {{load}} [all_outputs]
set_power_activity -input -density 0 -duty 0.5
set_power_activity -input_ports [get_ports {{clock}}] -density {{density}} -duty 0.5
report_power -instances u1 -digits 9
puts "PIECEGRID_POWER_CLOCK_DONE"
