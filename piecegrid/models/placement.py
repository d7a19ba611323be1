"""Index placement by optimisation: index_1/index_2 values chosen continuously to minimise the worst
bilinear error (OpenSTA's Table2::findValue) of every table of every arc that shares them.

The error is judged against a dense ngspice run of each arc (a tensor of points, read between
its points by tensor PCHIP on log axes: `Dense`). The dense run only steers the placement; the
values written at the chosen indices are ngspice runs at those exact points, and the grid is
then checked on fresh runs at its cell centres (selection) and certified on others (validation),
see certify.py.

The search: interior index values move one at a time, each to the position in the open
interval between its neighbours that minimises the worst error over the band of the surface
that index touches (the two intervals either side of it), sweeping both axes until nothing
moves; started from the log grid and from a curvature-equidistributed grid, the better kept.

Minimum spacing: two neighbouring index values a < b of an axis whose first and last values are lo and hi
differ by at least MIN_GAP_FRACTION x (hi - lo), or by a factor of at least MIN_GAP_RATIO (b / a). The search
moves an index only within what its neighbours allow, and a start is first pushed apart to meet it
(spaced()); the regular grids of 5 to 17 points meet it too, log spacing by its ratio, uniform by its share
of the range. Without it the search put 0.01 and 0.0110987 ns side by side (inv_1, 11x11, issue 23).
Its cost, measured (`python -m piecegrid.models.spacing_cost nand2_1,buf_1,clkinv_8 /tmp/pgcache 2` at de7cab0,
2026-12-18, tt, plain netlists): the same released sizes with and without it (nand2_1 9x9, buf_1 5x5, clkinv_8
9x9), 268 table points either way, 3481 ngspice points used against 3473 (+8); certified worst 4.52 / 4.50 /
4.61 % against 4.30 / 4.51 / 4.66 %. There the unconstrained release kept the spacing too; the constraint
changed the placements (its starts are pushed apart), not the sizes.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from ..grid import round_sig

LATTICE = 96           # evaluation points a side (log-spaced) on which the dense surface is judged
SWEEPS = 8
TRIALS = 12            # positions tried per move before the local refinement
MIN_GAP_FRACTION = 0.05     # neighbouring index values at least this share of the axis's range apart ...
MIN_GAP_RATIO = 1.25        # ... or at least this factor apart


def _lower(prev: float, span: float) -> float:
    """The least value the index after `prev` may take."""
    return min(prev + MIN_GAP_FRACTION * span, prev * MIN_GAP_RATIO)


def _upper(nxt: float, span: float) -> float:
    """The greatest value the index before `nxt` may take."""
    return max(nxt - MIN_GAP_FRACTION * span, nxt / MIN_GAP_RATIO)


def spaced(axis) -> bool:
    """True when no two neighbouring values of the axis are closer than the minimum spacing (see the module's
    text); 6-significant-digit rounding of the values is allowed for (a relative 1e-5)."""
    x = np.asarray(axis, float)
    span = x[-1] - x[0]
    gap, ratio = np.diff(x), x[1:] / x[:-1]
    return bool(np.all((gap >= MIN_GAP_FRACTION * span * (1 - 1e-5)) | (ratio >= MIN_GAP_RATIO * (1 - 1e-5))))


def spread(axis) -> np.ndarray:
    """The axis with its interior values pushed apart to the minimum spacing, ends kept; ValueError where the
    range is too short for that many values."""
    x = np.array(axis, float)
    span = x[-1] - x[0]
    for k in range(1, len(x) - 1):
        x[k] = max(x[k], _lower(x[k - 1], span))
    for k in range(len(x) - 2, 0, -1):
        x[k] = min(x[k], _upper(x[k + 1], span))
    if not spaced(x):
        raise ValueError(f"{len(x)} index values between {x[0]:g} and {x[-1]:g} cannot keep the minimum spacing")
    return x


class Dense:
    """One arc's four tables on a dense tensor of ngspice runs, continuous between its points.

    Tensor-product PCHIP on (ln slew, ln load): shape-preserving, so no overshoot between the
    dense points where the surface bends sharply (slow input, light load).
    """

    def __init__(self, axis_1, axis_2, values: dict):
        self.axis_1 = np.asarray(axis_1, float)
        self.axis_2 = np.asarray(axis_2, float)
        self.values = {t: np.asarray(v, float) for t, v in values.items()}
        self._x = np.log(self.axis_1)
        self._y = np.log(self.axis_2)
        self._first = {t: PchipInterpolator(self._x, v, axis=0) for t, v in self.values.items()}

    def at(self, table: str, s, ld) -> np.ndarray:
        """Values on the tensor s x ld (1-D arrays, inside the dense range)."""
        rows = self._first[table](np.log(np.asarray(s, float)))
        return PchipInterpolator(self._y, rows, axis=1)(np.log(np.asarray(ld, float)))

    def tables(self):
        return self.values.keys()


def bilinear_tensor(i1, i2, v, s, ld) -> np.ndarray:
    """OpenSTA's bilinear lookup of table (i1, i2, v) on the tensor s x ld, in double precision."""
    a = np.clip(np.searchsorted(i1, s, side="right") - 1, 0, len(i1) - 2)
    b = np.clip(np.searchsorted(i2, ld, side="right") - 1, 0, len(i2) - 2)
    d1 = ((s - i1[a]) / (i1[a + 1] - i1[a]))[:, None]
    d2 = ((ld - i2[b]) / (i2[b + 1] - i2[b]))[None, :]
    A, B = a[:, None], b[None, :]
    return ((1 - d1) * (1 - d2) * v[A, B] + d1 * (1 - d2) * v[A + 1, B]
            + d1 * d2 * v[A + 1, B + 1] + (1 - d1) * d2 * v[A, B + 1])


@dataclass
class Placement:
    index_1: np.ndarray
    index_2: np.ndarray
    worst: float               # worst relative error against the dense surfaces, on the lattice
    where: tuple               # (arc position, table, slew, load) of it


def _weights(lattice_log, x) -> tuple:
    """Lower neighbour and weight of each x on a sorted lattice (log coordinates)."""
    lx = np.log(np.asarray(x, float))
    a = np.clip(np.searchsorted(lattice_log, lx, side="right") - 1, 0, len(lattice_log) - 2)
    w = (lx - lattice_log[a]) / (lattice_log[a + 1] - lattice_log[a])
    return a, w


class Placer:
    """Minimax index placement for a set of surfaces (tables) that share one index_1 and one index_2.

    The surfaces are sampled once on a fine log lattice (LATTICE a side); a candidate table's
    values are read from that lattice (bilinear in log coordinates, far finer than any table),
    and its error is judged at every lattice point.
    """

    def __init__(self, surfaces: list[Dense], range_1, range_2, floor: float, lattice: int = LATTICE):
        self.floor = floor
        self.s = np.geomspace(range_1[0], range_1[1], lattice)
        self.ld = np.geomspace(range_2[0], range_2[1], lattice)
        self.s[-1], self.ld[-1] = range_1[1], range_2[1]
        self._ls, self._ll = np.log(self.s), np.log(self.ld)
        self.names = [(k, t) for k, d in enumerate(surfaces) for t in d.tables()]
        self.truth = np.array([surfaces[k].at(t, self.s, self.ld) for k, t in self.names])   # (tables, M, M)
        self.scale = np.maximum(np.abs(self.truth), floor)

    def values(self, i1, i2) -> np.ndarray:
        """(tables, len(i1), len(i2)): the surfaces at the index points."""
        a, u = _weights(self._ls, i1)
        b, w = _weights(self._ll, i2)
        u, w = u[:, None], w[None, :]
        A, B = a[:, None], b[None, :]
        T = self.truth
        return ((1 - u) * (1 - w) * T[:, A, B] + u * (1 - w) * T[:, A + 1, B]
                + u * w * T[:, A + 1, B + 1] + (1 - u) * w * T[:, A, B + 1])

    def _error(self, i1, i2, rows=slice(None), cols=slice(None)):
        """Worst relative error over the lattice (or a band of it), and where."""
        s, ld = self.s[rows], self.ld[cols]
        v = self.values(i1, i2)
        a = np.clip(np.searchsorted(i1, s, side="right") - 1, 0, len(i1) - 2)
        b = np.clip(np.searchsorted(i2, ld, side="right") - 1, 0, len(i2) - 2)
        d1 = ((s - i1[a]) / (i1[a + 1] - i1[a]))[None, :, None]
        d2 = ((ld - i2[b]) / (i2[b + 1] - i2[b]))[None, None, :]
        A, B = a[:, None], b[None, :]
        pred = ((1 - d1) * (1 - d2) * v[:, A, B] + d1 * (1 - d2) * v[:, A + 1, B]
                + d1 * d2 * v[:, A + 1, B + 1] + (1 - d1) * d2 * v[:, A, B + 1])
        e = np.abs(pred - self.truth[:, rows, cols]) / self.scale[:, rows, cols]
        m = int(np.argmax(e))
        k, p, q = np.unravel_index(m, e.shape)
        surface, table = self.names[k]
        return float(e.flat[m]), (surface, table, float(s[p]), float(ld[q]))

    def error(self, i1, i2):
        return self._error(np.asarray(i1, float), np.asarray(i2, float))

    def error_map(self, i1, i2) -> np.ndarray:
        """Worst relative error over the tables at each lattice point (M, M)."""
        i1, i2 = np.asarray(i1, float), np.asarray(i2, float)
        v = self.values(i1, i2)
        pred = np.array([bilinear_tensor(i1, i2, v[k], self.s, self.ld) for k in range(len(v))])
        return np.max(np.abs(pred - self.truth) / self.scale, axis=0)

    def _band(self, axis: int, idx, k):
        grid = self.s if axis == 0 else self.ld
        # one lattice point beyond each neighbour: never empty, however close the indices sit
        lo = max(0, int(np.searchsorted(grid, idx[k - 1])) - 1)
        hi = min(len(grid), int(np.searchsorted(grid, idx[k + 1], side="right")) + 1)
        band = slice(lo, hi)
        return (band, slice(None)) if axis == 0 else (slice(None), band)

    def _move(self, axes: list, axis: int, k: int) -> bool:
        """Move index k of `axis` to where the worst error of its band is least; True if it moved."""
        idx = axes[axis]
        rows, cols = self._band(axis, idx, k)
        span = idx[-1] - idx[0]
        low, high = _lower(idx[k - 1], span), _upper(idx[k + 1], span)   # the minimum spacing
        if not low < high:
            return False
        lo, hi = np.log(low), np.log(high)

        def band_error(x):
            trial = idx.copy()
            trial[k] = np.exp(x)
            both = [axes[0], axes[1]]
            both[axis] = trial
            return self._error(both[0], both[1], rows, cols)[0]

        current = band_error(np.log(idx[k]))
        xs = lo + (hi - lo) * (np.arange(1, TRIALS + 1) / (TRIALS + 1))
        errs = [band_error(x) for x in xs]
        j = int(np.argmin(errs))
        # refine between the neighbours of the best trial (golden section on a unimodal stretch)
        a, b = (xs[j - 1] if j > 0 else lo), (xs[j + 1] if j < TRIALS - 1 else hi)
        g = (np.sqrt(5) - 1) / 2
        c, d = b - g * (b - a), a + g * (b - a)
        fc, fd = band_error(c), band_error(d)
        for _ in range(8):
            if fc < fd:
                b, d, fd = d, c, fc
                c = b - g * (b - a)
                fc = band_error(c)
            else:
                a, c, fc = c, d, fd
                d = a + g * (b - a)
                fd = band_error(d)
        best_x, best = min([(xs[j], errs[j]), (c, fc), (d, fd)], key=lambda p: p[1])
        if best < current * (1 - 1e-6):
            idx[k] = np.exp(best_x)
            return True
        return False

    def optimise(self, starts: list[tuple]) -> Placement:
        """Best placement reached from each start (index_1, index_2), ends fixed; values rounded as simulated."""
        best = None
        for i1, i2 in starts:
            try:
                axes = [spread(i1), spread(i2)]
            except ValueError:
                continue
            for _ in range(SWEEPS):
                moved = False
                for axis in (0, 1):
                    for k in range(1, len(axes[axis]) - 1):
                        moved |= self._move(axes, axis, k)
                if not moved:
                    break
            try:
                a1, a2 = _rounded(axes[0]), _rounded(axes[1])
            except ValueError:
                continue
            if not (spaced(a1) and spaced(a2)):
                continue
            worst, where = self.error(a1, a2)
            if best is None or worst < best.worst:
                best = Placement(a1, a2, worst, where)
        if best is None:
            raise ValueError("no start gave distinct index values at the minimum spacing")
        return best


def _rounded(axis) -> np.ndarray:
    """6 significant digits, as written and simulated; strictly increasing."""
    r = round_sig(np.asarray(axis, float))
    if np.any(np.diff(r) <= 0):
        raise ValueError(f"index values collapse when rounded: {axis}")
    return r


def equidistributed(surfaces: list[Dense], range_1, range_2, n1: int, n2: int, floor: float, m: int = 256):
    """A start: indices spaced so that each interval holds an equal share of sqrt(|curvature| / |value|).

    Bilinear error on an interval of width h is about h^2/8 |f''|: equal shares of
    sqrt(|f''| / max(|f|, floor)) give every interval the same relative error (1-D, per axis,
    worst over the other axis, the tables and the arcs).
    """
    out = []
    for axis, (rng, n) in enumerate(((range_1, n1), (range_2, n2))):
        x = np.geomspace(rng[0], rng[1], m)
        other = np.geomspace(*(range_2 if axis == 0 else range_1), 24)
        dens = np.zeros(m)
        for d in surfaces:
            for t in d.tables():
                v = d.at(t, x, other) if axis == 0 else d.at(t, other, x).T
                f2 = np.abs(np.gradient(np.gradient(v, x, axis=0), x, axis=0))
                dens = np.maximum(dens, np.max(np.sqrt(f2 / np.maximum(np.abs(v), floor)), axis=1))
        dens = np.maximum(dens, 1e-3 * dens.max() + 1e-12)
        cum = np.concatenate([[0], np.cumsum(0.5 * (dens[1:] + dens[:-1]) * np.diff(x))])
        # the inverse of the cumulative density: np.interp clamps past its ends, and that is right here, since
        # every value asked for lies in [0, cum[-1]] (the whole density), so none is past either end
        pos = np.interp(np.linspace(0, cum[-1], n), cum, x)
        pos[0], pos[-1] = rng
        out.append(pos)
    return out[0], out[1]


def place(surfaces: list[Dense], range_1, range_2, n: int, floor: float, starts=()) -> Placement:
    """An n x n placement for surfaces that share their indices: from the log grid, from the
    curvature-equidistributed grid and from any `starts` given (e.g. a coarser sharing's indices),
    the best kept."""
    placer = Placer(surfaces, range_1, range_2, floor)
    starts = [(np.geomspace(*range_1, n), np.geomspace(*range_2, n)),
              equidistributed(surfaces, range_1, range_2, n, n, floor), *starts]
    return placer.optimise(starts)
