# piecegrid: the release libraries of several corners read together as OpenSTA scenes, one path
# timed in each. Filled by piecegrid/proofs/scenes.py; each scene's arrival must equal the
# arrival OpenSTA gives with that library alone (path_sta.tcl), and no warning may be printed.
{{read_libraries}}
read_verilog {{verilog}}
link_design {{top}}
{{parasitics}}
{{define_scenes}}
set_input_transition {{slew}} [get_ports in]
set_load {{load}} [get_ports out]
{{reports}}
puts "PIECEGRID_SCENES_DONE"
