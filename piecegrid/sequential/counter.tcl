# piecegrid: OpenSTA times the mapped 4-bit counter with a Liberty piecegrid wrote: setup and hold
# checks at every flip-flop's D, from the library's setup_rising / hold_rising tables.
# Filled by piecegrid/sequential/sta.py.
read_liberty {{liberty}}
read_verilog {{netlist}}
link_design counter4
create_clock -name clk -period {{period}} [get_ports clk]
set_clock_transition {{clock_slew}} [get_clocks clk]
set_input_delay {{input_delay}} -clock clk [get_ports en]
set_input_transition {{input_slew}} [get_ports en]
set_output_delay 0 -clock clk [get_ports q*]
set_load {{load}} [all_outputs]
puts "PIECEGRID_SETUP"
report_checks -path_delay max -to [all_registers -data_pins] -group_path_count 8 -endpoint_path_count 2 -fields {slew} -digits 6
puts "PIECEGRID_HOLD"
report_checks -path_delay min -to [all_registers -data_pins] -group_path_count 8 -endpoint_path_count 2 -fields {slew} -digits 6
puts "PIECEGRID_STA_DONE"
