# piecegrid: OpenSTA times a mapped design (the 4-bit counter, or the enable register) with a Liberty
# piecegrid wrote: setup and hold checks at every flip-flop's data pins (D, and DE of an enable flop),
# from the library's setup_rising / hold_rising tables.
# Filled by piecegrid/sequential/sta.py.
read_liberty {{liberty}}
read_verilog {{netlist}}
link_design {{top}}
create_clock -name clk -period {{period}} [get_ports clk]
set_clock_transition {{clock_slew}} [get_clocks clk]
set_input_delay {{input_delay}} -clock clk [get_ports [list {{inputs}}]]
set_input_transition {{input_slew}} [get_ports [list {{inputs}}]]
set_output_delay 0 -clock clk [get_ports q*]
set_load {{load}} [all_outputs]
puts "PIECEGRID_SETUP"
report_checks -path_delay max -to [all_registers -data_pins] -group_path_count {{paths}} -endpoint_path_count 2 -fields {slew} -digits 6
puts "PIECEGRID_HOLD"
report_checks -path_delay min -to [all_registers -data_pins] -group_path_count {{paths}} -endpoint_path_count 2 -fields {slew} -digits 6
puts "PIECEGRID_STA_DONE"
