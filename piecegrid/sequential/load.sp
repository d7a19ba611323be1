CL{{pin}} {{pin}} 0 1e-15
