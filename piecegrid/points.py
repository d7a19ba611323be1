"""Evaluation points: where models are checked against fresh ngspice runs that no fit saw.

offgrid  inside the table range, space-filling, avoiding every index of every grid
beyond   input_net_transition or total_output_net_capacitance (or both) outside the range,
         from half the first index to twice the last, reported apart from in-range points
shipped  the index points of the kit's shipped table for the same arc
validation  the points that certify a release grid (one fresh draw per certification, validation_seed(k))
"""

from __future__ import annotations

import math

import numpy as np
from scipy.stats import qmc

OFFGRID_PER_ARC = 64          # at least 50 asked; half log-, half linearly-distributed
OFFGRID_SEED = 11
MIN_GAP = 0.01                # relative distance an off-grid coordinate keeps from any index value
BEYOND_LOW = 0.5              # x the first index
BEYOND_HIGH = (1.5, 2.0)      # x the last index


def _far(x: float, indices: np.ndarray) -> bool:
    return bool(np.all(np.abs(x - indices) > MIN_GAP * np.maximum(np.abs(indices), 1e-30)))


def _sobol(seed: int, n: int) -> np.ndarray:
    """The first 2^m >= n points of a scrambled Sobol sequence: a whole power of two keeps its balance
    (and scipy's warning away); its first n are the points `random(n)` gives, so nothing placed moves."""
    return qmc.Sobol(d=2, scramble=True, seed=seed).random_base2(max(1, math.ceil(math.log2(n))))


def offgrid(slew_range, load_range, slew_indices, load_indices, n: int = OFFGRID_PER_ARC):
    """n in-range points whose slew and load each differ by > 1 % from every grid index value."""
    (s0, s1), (l0, l1) = slew_range, load_range
    sob = _sobol(OFFGRID_SEED, 4 * n)
    out = []
    for k, (u, v) in enumerate(sob):
        if k % 2 == 0:   # log-distributed: where log grids are dense
            s, ld = s0 * (s1 / s0) ** u, l0 * (l1 / l0) ** v
        else:            # linearly distributed: where uniform grids are dense
            s, ld = s0 + (s1 - s0) * u, l0 + (l1 - l0) * v
        s, ld = float(f"{s:.6g}"), float(f"{ld:.6g}")
        if _far(s, slew_indices) and _far(ld, load_indices):
            out.append((s, ld))
        if len(out) == n:
            return out
    raise ValueError("could not place enough off-grid points")


def beyond(slew_range, load_range, inside: list[tuple[float, float]]):
    """Points past the range: each axis alone (the other in range), and both at once."""
    (s0, s1), (l0, l1) = slew_range, load_range
    slews_out = [s0 * BEYOND_LOW] + [s1 * f for f in BEYOND_HIGH]
    loads_out = [l0 * BEYOND_LOW] + [l1 * f for f in BEYOND_HIGH]
    mids = inside[:3]
    pts = [(s, ld) for s in slews_out for _, ld in mids]
    pts += [(s, ld) for s, _ in mids for ld in loads_out]
    pts += [(s, ld) for s in (slews_out[0], slews_out[-1]) for ld in (loads_out[0], loads_out[-1])]
    return [(float(f"{s:.6g}"), float(f"{ld:.6g}")) for s, ld in pts]


def is_beyond(slew, load, slew_range, load_range) -> bool:
    return not (slew_range[0] <= slew <= slew_range[1] and load_range[0] <= load <= load_range[1])


VALIDATION_PER_ARC = 128      # both edges each: 128 per arc and edge
VALIDATION_SEED = 29          # not the off-grid seed: a different, independent sample
MAX_CERTIFICATIONS = 5        # fresh validation draws a cell may use (certify.py): a limit by count


def validation_seed(k: int) -> int:
    """The seed of a cell's k-th certification (k = 0, 1, ...): a fixed sequence, one fresh draw each."""
    if not 0 <= k < MAX_CERTIFICATIONS:
        raise ValueError(f"certification {k}: only {MAX_CERTIFICATIONS} are allowed a cell")
    return VALIDATION_SEED + k


def validation(slew_range, load_range, index_1, index_2, n: int = VALIDATION_PER_ARC, seed: int = VALIDATION_SEED,
               avoid=()):
    """Fresh points that certify a grid: drawn after its indices are fixed, never used to choose them.

    Space-filling (scrambled Sobol, `seed`), half log-distributed (dense at fast input and light load,
    where the delay surface bends and relative errors grow), half linearly distributed (slow
    input, heavy load); none within 1 % of any index value of the grid, so none is a table point,
    and none of the points in `avoid` (those already run: dense, table, selection, earlier draws).
    """
    (s0, s1), (l0, l1) = slew_range, load_range
    avoid = set(avoid)
    sob = _sobol(seed, 8 * n)
    out, seen = [], set()
    for k, (u, v) in enumerate(sob):
        if k % 2 == 0:
            s, ld = s0 * (s1 / s0) ** u, l0 * (l1 / l0) ** v
        else:
            s, ld = s0 + (s1 - s0) * u, l0 + (l1 - l0) * v
        s, ld = float(f"{s:.6g}"), float(f"{ld:.6g}")
        if (s, ld) not in seen and (s, ld) not in avoid and _far(s, np.asarray(index_1)) and _far(ld, np.asarray(index_2)):
            seen.add((s, ld))
            out.append((s, ld))
        if len(out) == n:
            return out
    raise ValueError("could not place enough validation points")


def check_apart(points, index_1, index_2, seen, what: str) -> None:
    """Refuse (ValueError, naming the point) a point of `points` that is also in `seen` (points run before:
    selection, validation, dense, table points) or lies within MIN_GAP (1 %) of an index value on either axis."""
    i1, i2 = np.asarray(index_1, dtype=float), np.asarray(index_2, dtype=float)
    seen = set(seen)
    for s, ld in points:
        if (float(s), float(ld)) in seen:
            raise ValueError(f"{what}: ({s:g} ns, {ld:g} pF) was run before (selection, validation or another set)")
        if not _far(float(s), i1):
            raise ValueError(f"{what}: slew {s:g} ns lies within {100 * MIN_GAP:g} % of an index_1 value")
        if not _far(float(ld), i2):
            raise ValueError(f"{what}: load {ld:g} pF lies within {100 * MIN_GAP:g} % of an index_2 value")


def log_uniform_apart(rng, slew_range, load_range, index_1, index_2, n: int, avoid=(), load_first: bool = False,
                      tries: int = 50):
    """n random points, log-uniform in the ranges, each kept only if it is > 1 % from every index value and not in
    `avoid`; drawn a pair at a time from `rng` (slew then load, or load then slew), at most tries x n pairs."""
    (s0, s1), (l0, l1) = slew_range, load_range
    i1, i2 = np.asarray(index_1, dtype=float), np.asarray(index_2, dtype=float)
    avoid = set(avoid)
    out = []
    for _ in range(tries * n):
        a, b = rng.uniform(0.0, 1.0, 2)
        if load_first:
            a, b = b, a
        s = float(f"{s0 * (s1 / s0) ** a:.6g}")
        ld = float(f"{l0 * (l1 / l0) ** b:.6g}")
        if (s, ld) not in avoid and _far(s, i1) and _far(ld, i2):
            avoid.add((s, ld))
            out.append((s, ld))
            if len(out) == n:
                return out
    raise ValueError(f"could not place {n} random points apart from the indices and earlier runs in {tries * n} draws")
