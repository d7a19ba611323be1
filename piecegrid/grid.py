"""Table indices: 5, 7 or 9 points a side, spaced uniformly or log-like (geometric).

Index values are rounded to 6 significant digits before anything is simulated,
so the numbers printed in index_1/index_2 are exactly the points that ran.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .errors import PiecegridError

SIZES = (5, 7, 9)
SPACINGS = ("uniform", "log")
SLEW_MIN = 0.01        # ns, first index_1 value (converted to the header's unit where used)
LOAD_MIN = 0.0005      # pF, first index_2 value


def round_sig(x, digits: int = 6):
    x = np.asarray(x, dtype=float)
    with np.errstate(divide="ignore"):
        mag = np.where(x == 0, 0, np.floor(np.log10(np.abs(np.where(x == 0, 1, x)))))
    factor = 10.0 ** (digits - 1 - mag)
    return np.round(x * factor) / factor


def index(lo: float, hi: float, n: int, spacing: str) -> np.ndarray:
    if n < 2:
        raise PiecegridError(f"a table side needs at least 2 points, not {n}")
    if not 0 < lo < hi:
        raise PiecegridError(f"index range must satisfy 0 < {lo} < {hi}")
    if spacing == "uniform":
        values = np.linspace(lo, hi, n)
    elif spacing == "log":
        values = np.geomspace(lo, hi, n)
    else:
        raise PiecegridError(f"unknown spacing '{spacing}' (use uniform or log)")
    return round_sig(values)


@dataclass(frozen=True)
class Grid:
    size: int
    spacing_1: str        # index_1: input_net_transition
    spacing_2: str        # index_2: total_output_net_capacitance

    @property
    def name(self) -> str:
        return f"{self.size}x{self.size}_{self.spacing_1}_{self.spacing_2}"

    def index_1(self, lo: float, max_transition: float) -> np.ndarray:
        return index(lo, max_transition, self.size, self.spacing_1)

    def index_2(self, lo: float, max_capacitance: float) -> np.ndarray:
        return index(lo, max_capacitance, self.size, self.spacing_2)


def all_grids() -> list[Grid]:
    return [Grid(n, s1, s2) for n in SIZES for s1 in SPACINGS for s2 in SPACINGS]


SIZE_MAX = 15           # above this a table side only with --force (and a word on the number of points)


def parse_spacing(text: str) -> tuple[str, str]:
    """'log' -> (log, log); 'uniform,log' -> (uniform, log). Anything else, even 'log,' or 'LOG', is refused."""
    parts = [p.strip() for p in str(text).split(",")]
    if len(parts) == 1:
        parts = parts * 2
    if len(parts) != 2 or any(p not in SPACINGS for p in parts):
        raise PiecegridError(f"--spacing '{text}': want SPACING_1[,SPACING_2], each one of {', '.join(SPACINGS)}")
    return parts[0], parts[1]


def check_size(n: int) -> None:
    """Refuse a table side below 2 points (nothing to interpolate between)."""
    if n < 2:
        raise PiecegridError(f"--size {n}: a table needs at least 2 points a side")
