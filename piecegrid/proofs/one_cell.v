// piecegrid: one instance of one cell, every pin a port. Filled by piecegrid/proofs/dcalc.py.
module {{top}} ({{ports}});
{{declarations}}
  {{cell}} u1 ({{connections}});
endmodule
