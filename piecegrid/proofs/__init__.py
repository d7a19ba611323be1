"""Proofs against OpenSTA: its lookup equals ours, the reference text recomputes, paths match ngspice."""
