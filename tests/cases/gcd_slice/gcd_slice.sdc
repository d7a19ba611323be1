# piecegrid test constraints for gcd_slice.v
create_clock -name clk -period 1.0 [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports {a b}]
set_output_delay 0.1 -clock clk [get_ports y]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [get_ports y]
