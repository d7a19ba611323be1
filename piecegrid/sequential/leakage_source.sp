B{{pin}} {{pin}} 0 V=pwl(V(s), {{pwl}})
