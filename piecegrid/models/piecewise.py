"""Piecewise linear: Liberty's piecewise_cmos, load pieces each with an intercept and a resistance.

The pieces split index_2 into PIECES parts at index points (piece_define gives
their lower load bounds); each piece is fitted by least squares on the grid
points it holds (both bounding columns), slew ignored, as the linear model.
Past the last bound the last piece continues; below the first, the first.
OpenSTA does not read piecewise_cmos, so this model is played back by piecegrid.
"""

from __future__ import annotations

import numpy as np

PIECES = 3


class Piecewise:
    name = "piecewise"

    def __init__(self, index_1, index_2, values, pieces: int = PIECES):
        index_2 = np.asarray(index_2, float)
        values = np.asarray(values, float)
        n = len(index_2)
        pieces = max(1, min(pieces, n - 1))
        cuts = np.unique(np.round(np.linspace(0, n - 1, pieces + 1)).astype(int))
        self.bounds = index_2[cuts[:-1]]            # piece_define: lower bound of each piece
        self.intercept, self.resistance = [], []
        for a, b in zip(cuts[:-1], cuts[1:]):
            cols = values[:, a:b + 1]
            loads = np.broadcast_to(index_2[a:b + 1], cols.shape)
            k2, k1 = np.polyfit(loads.ravel(), cols.ravel(), 1)
            self.intercept.append(k1)
            self.resistance.append(k2)
        self.intercept = np.array(self.intercept)
        self.resistance = np.array(self.resistance)

    def __call__(self, slew, load):
        slew, load = np.broadcast_arrays(np.asarray(slew, float), np.asarray(load, float))
        piece = np.clip(np.searchsorted(self.bounds, load, side="right") - 1, 0, len(self.bounds) - 1)
        return self.intercept[piece] + self.resistance[piece] * load
