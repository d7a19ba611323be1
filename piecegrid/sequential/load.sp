CL{{pin}} {{pin}} 0 {cl_{{pin}}}
