V{{pin}} {{pin}} 0 PWL(0 {v0_{{pin}}} {t1} {v0_{{pin}}} {t1+trr} {v1_{{pin}}} {t1+trr+tw} {v1_{{pin}}} {t1+trr+tw+trf} {v0_{{pin}}})
