"""Cubic spline interpolation of an NLDM table (scipy RectBivariateSpline, kx = ky = 3, s = 0).

The spline interpolates every table point exactly. On 'log' axes it is fitted in
(ln input_net_transition, ln total_output_net_capacitance); on 'linear' axes in
the plain values. scipy clamps outside the knots, which would make a cell look
load-independent past its table, so beyond either edge the spline is continued
linearly with its edge slope (in the same axes), as a timer extrapolating would.
"""

from __future__ import annotations

import numpy as np
from scipy.interpolate import RectBivariateSpline


class Spline:
    def __init__(self, index_1, index_2, values, axes: str = "log"):
        self.axes = axes
        self.name = f"spline_{axes}"
        self.lo = np.array([self._t(index_1[0]), self._t(index_2[0])])
        self.hi = np.array([self._t(index_1[-1]), self._t(index_2[-1])])
        self.s = RectBivariateSpline(self._t(np.asarray(index_1, float)), self._t(np.asarray(index_2, float)),
                                     np.asarray(values, float), kx=3, ky=3, s=0)

    def _t(self, x):
        return np.log(x) if self.axes == "log" else np.asarray(x, float)

    def __call__(self, slew, load):
        slew, load = np.broadcast_arrays(np.asarray(slew, float), np.asarray(load, float))
        u, v = self._t(slew), self._t(load)
        uc = np.clip(u, self.lo[0], self.hi[0])
        vc = np.clip(v, self.lo[1], self.hi[1])
        val = self.s(uc, vc, grid=False)
        val = val + np.where(u != uc, self.s(uc, vc, dx=1, grid=False) * (u - uc), 0.0)
        val = val + np.where(v != vc, self.s(uc, vc, dy=1, grid=False) * (v - vc), 0.0)
        return val
