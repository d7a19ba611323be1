# piecegrid: OpenSTA's own table lookups, one report_dcalc per query point.
# Filled by piecegrid/proofs/dcalc.py. lumped_cap: the load is exactly set_load, no wire model.
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
set_delay_calculator lumped_cap
foreach {slew load} {{{queries}}} {
  set_input_transition $slew [get_ports {{in}}]
  set_load $load [get_ports {{out}}]
  puts "PIECEGRID_QUERY $slew $load"
  report_dcalc -from [get_pins u1/{{in}}] -to [get_pins u1/{{out}}] -digits 6
}
puts "PIECEGRID_DCALC_DONE"
