# piecegrid: OpenSTA reads every Liberty piecegrid writes; any warning or error fails the check.
# Filled by piecegrid/checks/sta.py.
foreach lib {{{libraries}}} {
  read_liberty $lib
  puts "PIECEGRID_READ $lib"
}
puts "PIECEGRID_STA_DONE"
