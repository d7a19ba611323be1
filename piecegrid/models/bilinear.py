"""NLDM bilinear lookup exactly as OpenSTA's Table2::findValue does it.

OpenSTA (liberty/TableModel.cc): TableAxis::findAxisIndex returns 0 at or below
the first index and size-2 at or above the last, so past either edge the edge
segment is extended linearly (dx < 0 or dx > 1) and nothing is clamped; the
arithmetic is single precision. OpenSTA says nothing when it extrapolates;
`outside` tells which points were extrapolated so that callers can warn.
"""

from __future__ import annotations

import numpy as np


def axis_index(axis: np.ndarray, x: np.ndarray) -> np.ndarray:
    """Lower interpolation index per value (OpenSTA's findAxisIndex)."""
    n = len(axis)
    if n == 1:
        return np.zeros(np.shape(x), dtype=int)
    idx = np.searchsorted(axis, x, side="right") - 1
    return np.clip(idx, 0, n - 2)


def lookup(index_1, index_2, values, x1, x2) -> np.ndarray:
    """Table value at (x1, x2) (arrays broadcast), single precision like OpenSTA."""
    a1 = np.asarray(index_1, dtype=np.float32)
    a2 = np.asarray(index_2, dtype=np.float32)
    v = np.asarray(values, dtype=np.float32)
    x1 = np.asarray(x1, dtype=np.float32)
    x2 = np.asarray(x2, dtype=np.float32)
    x1, x2 = np.broadcast_arrays(x1, x2)
    if len(a1) == 1 and len(a2) == 1:
        return np.full(x1.shape, v[0, 0], dtype=np.float32)
    i = axis_index(a1, x1)
    j = axis_index(a2, x2)
    one = np.float32(1)
    if len(a1) == 1:
        d2 = (x2 - a2[j]) / (a2[j + 1] - a2[j])
        return (one - d2) * v[0, j] + d2 * v[0, j + 1]
    if len(a2) == 1:
        d1 = (x1 - a1[i]) / (a1[i + 1] - a1[i])
        return (one - d1) * v[i, 0] + d1 * v[i + 1, 0]
    d1 = (x1 - a1[i]) / (a1[i + 1] - a1[i])
    d2 = (x2 - a2[j]) / (a2[j + 1] - a2[j])
    return ((one - d1) * (one - d2) * v[i, j]
            + d1 * (one - d2) * v[i + 1, j]
            + d1 * d2 * v[i + 1, j + 1]
            + (one - d1) * d2 * v[i, j + 1])


def lookup_1d(index, values, x) -> np.ndarray:
    """A table of one variable (min_pulse_width, an input pin's internal_power over input_transition_time) as
    OpenSTA's Table1::findValue reads it (liberty/TableModel.cc): linear between the two indices around x, the
    end segment extended past either end (never clamped), single precision; one index: its value."""
    a = np.asarray(index, dtype=np.float32)
    v = np.asarray(values, dtype=np.float32).ravel()
    x = np.asarray(x, dtype=np.float32)
    if len(a) == 1:
        return np.full(x.shape, v[0], dtype=np.float32)
    i = axis_index(a, x)
    d = (x - a[i]) / (a[i + 1] - a[i])
    return (np.float32(1) - d) * v[i] + d * v[i + 1]


def outside(index_1, index_2, x1, x2) -> np.ndarray:
    """True where the lookup extrapolates (beyond either axis)."""
    x1, x2 = np.broadcast_arrays(np.asarray(x1, float), np.asarray(x2, float))
    return ((x1 < index_1[0]) | (x1 > index_1[-1]) | (x2 < index_2[0]) | (x2 > index_2[-1]))


class Bilinear:
    name = "bilinear"

    def __init__(self, index_1, index_2, values):
        self.index_1, self.index_2, self.values = np.asarray(index_1), np.asarray(index_2), np.asarray(values)

    def __call__(self, slew, load):
        return lookup(self.index_1, self.index_2, self.values, slew, load).astype(float)
