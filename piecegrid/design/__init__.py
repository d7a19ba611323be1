"""A routed design timed with piecegrid's library against the kit's, and refereed by ngspice (`piecegrid design`)."""
