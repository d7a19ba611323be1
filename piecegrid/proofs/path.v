// piecegrid: a timed path of cells, for OpenSTA; the same circuit is simulated by path.sp.
// Filled by piecegrid/proofs/paths.py.
module {{top}} (in, out);
  input in;
  output out;
{{wires}}
{{instances}}
endmodule
