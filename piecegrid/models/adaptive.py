"""Adaptive index placement: index_1/index_2 chosen to minimise the bilinear error of a dense reference.

The dense reference is the tensor grid on the union of the uniform and log index
values of the largest size (its four spacing combinations together cover every
point of that grid, so it costs no extra run). Indices are picked from its axes,
per arc and for the four tables at once: the range ends first, then greedily the
index (on either axis) that most lowers the worst relative error over the dense
points, until each axis has `size` indices; then each interior index is moved to
its best position in turn until nothing improves. The picked table's values are
the dense run's own values at those indices. The regular grids of that size are
candidates too, so the placement is never worse on the dense run than they are.
"""

from __future__ import annotations

import numpy as np

from .bilinear import lookup


def dense_table(members) -> tuple[np.ndarray, np.ndarray, dict]:
    """members: ArcTables of one arc on several grids; returns the tensor grid their points fill."""
    i1 = np.unique(np.concatenate([m.index_1 for m in members]))
    i2 = np.unique(np.concatenate([m.index_2 for m in members]))
    tables = members[0].values.keys()
    vals = {t: np.full((len(i1), len(i2)), np.nan) for t in tables}
    for m in members:
        a = np.searchsorted(i1, m.index_1)
        b = np.searchsorted(i2, m.index_2)
        for t in tables:
            vals[t][np.ix_(a, b)] = m.values[t]
    if any(np.isnan(v).any() for v in vals.values()):
        raise ValueError("the grids given do not fill a tensor grid")
    return i1, i2, vals


def worst_error(i1, i2, vals, pick1, pick2, floor) -> float:
    S, L = np.meshgrid(i1, i2, indexing="ij")
    worst = 0.0
    for v in vals.values():
        pred = lookup(i1[pick1], i2[pick2], v[np.ix_(pick1, pick2)], S, L)
        worst = max(worst, float(np.max(np.abs(pred - v) / np.maximum(np.abs(v), floor))))
    return worst


def place(i1, i2, vals, size: int, floor: float, starts=()) -> tuple[list[int], list[int], float]:
    """Indices (positions on the dense axes) of a size x size table and its worst dense error.

    `starts`: index sets (positions) to consider besides the greedy one, e.g. the regular grids',
    so the result is never worse on the dense run than any of them.
    """
    pick = [[0, len(i1) - 1], [0, len(i2) - 1]]
    axes = (len(i1), len(i2))

    def score(p):
        return worst_error(i1, i2, vals, sorted(p[0]), sorted(p[1]), floor)

    while len(pick[0]) < size or len(pick[1]) < size:
        best = None
        for ax in (0, 1):
            if len(pick[ax]) >= size:
                continue
            for k in range(axes[ax]):
                if k in pick[ax]:
                    continue
                trial = [list(pick[0]), list(pick[1])]
                trial[ax].append(k)
                s = score(trial)
                if best is None or s < best[0]:
                    best = (s, trial)
        pick = best[1]
    current = score(pick)
    for st in starts:
        s = score([list(st[0]), list(st[1])])
        if s < current:
            pick, current = [list(st[0]), list(st[1])], s
    improved = True
    while improved:
        improved = False
        for ax in (0, 1):
            for pos in sorted(pick[ax])[1:-1]:
                best_k, best_s = None, current
                for k in range(axes[ax]):
                    if k in pick[ax]:
                        continue
                    trial = [list(pick[0]), list(pick[1])]
                    trial[ax][trial[ax].index(pos)] = k
                    s = score(trial)
                    if s < best_s - 1e-12:
                        best_k, best_s = k, s
                if best_k is not None:
                    pick[ax][pick[ax].index(pos)] = best_k
                    current, improved = best_s, True
    return sorted(pick[0]), sorted(pick[1]), current
