# piecegrid: time a routed design with OpenSTA (setup and hold), once per library set.
# Filled by piecegrid/design/sta.py; every PIECEGRID_ line is read back by it.
{{read_liberties}}
read_verilog {{verilog}}
link_design {{top}}
read_spef {{spef}}
read_sdc {{sdc}}
puts "PIECEGRID_INSTANCES [llength [get_cells -hierarchical *]]"
puts "PIECEGRID_WNS [sta::format_time [sta::worst_slack_cmd max] 6]"
puts "PIECEGRID_TNS [sta::format_time [sta::total_negative_slack_cmd max] 6]"
puts "PIECEGRID_HOLD_WNS [sta::format_time [sta::worst_slack_cmd min] 6]"
puts "PIECEGRID_ENDPOINTS max"
report_checks -path_delay max -group_path_count 1000000 -endpoint_path_count 1 -format end -digits 6
puts "PIECEGRID_ENDPOINTS min"
report_checks -path_delay min -group_path_count 1000000 -endpoint_path_count 1 -format end -digits 6
puts "PIECEGRID_PATHS max"
report_checks -path_delay max -group_path_count {{paths}} -endpoint_path_count 1 -format full -fields {slew cap input_pins} -digits 6
puts "PIECEGRID_PATHS min"
report_checks -path_delay min -group_path_count {{hold_paths}} -endpoint_path_count 1 -format full -fields {slew cap input_pins} -digits 6
proc pin_or_port {name} {
  set found [get_pins -quiet $name]
  if {[llength $found]} { return $found }
  return [get_ports $name]
}
set through [list {{through}}]
if {[llength $through] > 0} {
  # one given path (the referee's): through each pin with the edge given (rise/fall), to the last
  set args [list -path_delay {{through_delay}} -format full -fields {slew cap input_pins} -digits 6]
  foreach {pin edge} [lrange $through 0 end-2] { lappend args -${edge}_through [pin_or_port $pin] }
  lappend args -[lindex $through end]_to [pin_or_port [lindex $through end-1]]
  puts "PIECEGRID_PATHS given"
  report_checks {*}$args
}
puts "PIECEGRID_DONE"
