"""The linear delay model: value = K1 + K2 x load, least squares on the grid, slew ignored.

This is the reference text's "Delay = K1 + K2 x Load" and Liberty's generic_cmos
(intrinsic_rise/fall = K1, rise/fall_resistance = K2). OpenSTA's GateLinearModel
computes intrinsic + resistance x load and gives no output slew, so the
transition tables of this model are only played back by piecegrid.
"""

from __future__ import annotations

import numpy as np


class Linear:
    name = "linear"

    def __init__(self, index_1, index_2, values):
        loads = np.broadcast_to(np.asarray(index_2, float), np.shape(values)).ravel()
        self.k2, self.k1 = np.polyfit(loads, np.asarray(values, float).ravel(), 1)

    def __call__(self, slew, load):
        slew, load = np.broadcast_arrays(np.asarray(slew, float), np.asarray(load, float))
        return self.k1 + self.k2 * load
