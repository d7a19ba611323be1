* [crossing] the time v({node}) crosses {volts} V on its {nth}th {edge} edge after {after} ns
.meas tran {name} WHEN v({node})={volts} {edge}={nth} TD={after}n
* [charge] charge into the + terminal of V{source} from {t0} to {t1} ns (C; the supply's delivered charge is its negative)
.meas tran {name} INTEG i(V{source}) FROM={t0}n TO={t1}n
* [final] v({node}) at {at} ns
.meas tran {name} FIND v({node}) AT={at}n
* [current] mean current into the + terminal of V{source} from {t0} to {t1} ns
.meas tran {name} AVG i(V{source}) FROM={t0}n TO={t1}n
* [max] the largest v({node}) from {t0} to {t1} ns
.meas tran {name} MAX v({node}) FROM={t0}n TO={t1}n
* [min] the smallest v({node}) from {t0} to {t1} ns
.meas tran {name} MIN v({node}) FROM={t0}n TO={t1}n
