# piecegrid: OpenSTA's own table lookups, one report_dcalc per query point.
# Filled by piecegrid/proofs/dcalc.py. lumped_cap: the load is exactly set_load, no wire model.
# report_dcalc prints one block per timing edge from {{in}} to {{out}} (one edge per timing group),
# in the order of the edge iterator, without naming the group: the edges are listed first, in
# that order, with their sense and `cond` (the group's `when`), so each block can be labelled.
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
set_delay_calculator lumped_cap
foreach from_vertex [[get_pins u1/{{in}}] vertices] {
  foreach to_vertex [[get_pins u1/{{out}}] vertices] {
    set iter [$from_vertex out_edge_iterator]
    while {[$iter has_next]} {
      set edge [$iter next]
      if { [$edge to] == $to_vertex && [$edge role] != "wire" } {
        puts "PIECEGRID_EDGE [$edge sense] cond=[$edge cond]"
      }
    }
    $iter finish
  }
}
foreach {slew load} {{{queries}}} {
  set_input_transition $slew [get_ports {{in}}]
  set_load $load [get_ports {{out}}]
  puts "PIECEGRID_QUERY $slew $load"
  report_dcalc -from [get_pins u1/{{in}}] -to [get_pins u1/{{out}}] -digits 6
}
puts "PIECEGRID_DCALC_DONE"
