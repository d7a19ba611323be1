* [voltage] v({node}) at the operating point (a two-point .dc sweep of an idle source, at its first point)
.meas dc {name} FIND v({node}) AT=0
* [current] current into the + terminal of V{source} at the operating point
.meas dc {name} FIND i(V{source}) AT=0
