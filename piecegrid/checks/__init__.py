"""Tool acceptance: OpenSTA and Yosys must take every file piecegrid writes."""
