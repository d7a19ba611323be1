"""Regression surrogate: a Gaussian process fitted to sparse ngspice samples, not to a table.

Inputs are ln(input_net_transition) and ln(total_output_net_capacitance) scaled
to [0, 1] over the table's range; kernel: constant x anisotropic RBF + white
noise, normalised targets, fixed seeds. Samples: the four range corners plus a
scrambled Sobol sequence (seeded), so the 12-, 25- and 49-run sets are nested. Past the range of
its samples it is continued linearly from its edge (see __call__).
"""

from __future__ import annotations

import warnings

import numpy as np
from scipy.stats import qmc
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import RBF, ConstantKernel, WhiteKernel

RUNS = (12, 25, 49)
SEED = 7
EDGE_STEP = 1e-3         # scaled log axes: the step inward over which the edge slope is taken


def sample_points(slew_range, load_range, n: int) -> list[tuple[float, float]]:
    """n space-filling (slew, load) points: corners first, then Sobol, in log space."""
    corners = [(0.0, 0.0), (0.0, 1.0), (1.0, 0.0), (1.0, 1.0)]
    sob = qmc.Sobol(d=2, scramble=True, seed=SEED).random(64)
    unit = (corners + [tuple(p) for p in sob])[:n]
    (s0, s1), (l0, l1) = slew_range, load_range
    return [(float(s0 * (s1 / s0) ** u), float(l0 * (l1 / l0) ** v)) for u, v in unit]


class Surrogate:
    def __init__(self, slews, loads, values, slew_range, load_range):
        self.name = f"surrogate_{len(values)}"
        self.runs = len(values)
        self.lo = np.log([slew_range[0], load_range[0]])
        self.span = np.log([slew_range[1], load_range[1]]) - self.lo
        kernel = ConstantKernel(1.0, (1e-3, 1e3)) * RBF([0.5, 0.5], (1e-2, 1e2)) + WhiteKernel(1e-6, (1e-10, 1e-2))
        self.gp = GaussianProcessRegressor(kernel, normalize_y=True, n_restarts_optimizer=3, random_state=SEED)
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", ConvergenceWarning)
            self.gp.fit(self._x(slews, loads), np.asarray(values, float))

    def _x(self, slew, load):
        x = np.column_stack([np.log(np.ravel(slew)), np.log(np.ravel(load))])
        return (x - self.lo) / self.span

    def __call__(self, slew, load):
        """The GP's mean inside the range of its samples; past either end of either axis (in the same scaled
        log axes) the value at the nearest edge continued linearly with the GP's slope there, as the spline
        (models/spline.py) and a timer's table lookup continue: an RBF process left to itself returns to the
        mean of its samples a length scale past them, which would make a cell look load-independent there."""
        slew, load = np.broadcast_arrays(np.asarray(slew, float), np.asarray(load, float))
        x = self._x(slew, load)
        xc = np.clip(x, 0.0, 1.0)
        edge = self.gp.predict(xc)
        val = edge.copy()
        for axis in (0, 1):
            d = x[:, axis] - xc[:, axis]
            past = d != 0
            if np.any(past):
                step = EDGE_STEP * np.sign(d[past])
                inward = xc[past].copy()
                inward[:, axis] -= step
                val[past] += (edge[past] - self.gp.predict(inward)) / step * d[past]
        return val.reshape(slew.shape)
