# piecegrid: time a path with OpenSTA, with the same stimulus the ngspice deck gets.
# Filled by piecegrid/proofs/paths.py.
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
{{parasitics}}
set_input_transition {{slew}} [get_ports in]
set_load {{load}} [get_ports out]
puts "PIECEGRID_PATH rise"
report_checks -rise_from [get_ports in] -to [get_ports out] -unconstrained -format full -fields {slew cap input_pins} -digits 6
puts "PIECEGRID_PATH fall"
report_checks -fall_from [get_ports in] -to [get_ports out] -unconstrained -format full -fields {slew cap input_pins} -digits 6
write_sdf -digits 6 {{sdf}}
puts "PIECEGRID_PATH_DONE"
