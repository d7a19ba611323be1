# piecegrid: OpenSTA reads every Liberty piecegrid writes; any warning or error fails the check.
# Filled by piecegrid/checks/sta.py. Prints how many cells each library it read holds.
foreach lib {{{libraries}}} {
  read_liberty $lib
  puts "PIECEGRID_READ $lib"
}
foreach l [get_libs *] {
  puts "PIECEGRID_CELLS [llength [get_lib_cells -quiet "[get_name $l]/*"]] [get_name $l]"
}
puts "PIECEGRID_STA_DONE"
