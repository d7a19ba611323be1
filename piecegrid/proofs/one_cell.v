// piecegrid: one instance of one cell, every pin a port. Filled by piecegrid/proofs/one_cell.py.
module {{top}} ({{ports}});
{{declarations}}
  {{cell}} u1 ({{connections}});
endmodule
