# piecegrid: OpenSTA reads back the SDF it wrote for a path; any warning fails the check.
# Filled by piecegrid/proofs/paths.py.
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
read_sdf {{sdf}}
report_annotated_delay
puts "PIECEGRID_SDF_DONE"
