# piecegrid: does OpenSTA flag a load or an input slew past the release library's limits?
# Filled by piecegrid/proofs/limits.py: one instance, one input slew, one load.
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
set_input_transition {{slew}} [get_ports {{in}}]
set_load {{load}} [get_ports {{out}}]
report_check_types -max_slew -max_capacitance -violators
puts "PIECEGRID_LIMITS_DONE"
