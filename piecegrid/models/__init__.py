"""The delay models compared by the study, one idea per file (as OpenSTA's liberty/ keeps them).

Each model is fitted to one table of one arc and predicts it at (input_net_transition,
total_output_net_capacitance) points:

    linear      K1 + K2 x load, least squares on the grid, slew ignored (generic_cmos)
    piecewise   piecewise_cmos: load pieces, each an intercept and a resistance
    bilinear    the NLDM table read as OpenSTA reads it (TableModel.cc), edge extrapolation
    spline      scipy cubic spline on the same table, on linear or log axes
    surrogate   Gaussian process fitted to sparse ngspice samples, not to the table

and the index placement that the release grids use (placement.py): index values chosen to
minimise the bilinear table's worst error against a dense ngspice run.
"""
