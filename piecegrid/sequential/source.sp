V{{pin}} {{pin}} 0 PWL(0 0 1e-9 0)
