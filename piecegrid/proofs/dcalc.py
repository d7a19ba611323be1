"""Does OpenSTA read a table as piecegrid does? report_dcalc's table values against our bilinear lookup.

OpenSTA prints its lookups with -digits 6; piecegrid's lookup (models/bilinear.py,
single precision like OpenSTA's Table2::findValue) is compared to the printed
digits, at grid points, on grid lines, inside cells and past both edges, where
OpenSTA extrapolates without a word and piecegrid warns.
"""

from __future__ import annotations

import re
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import qmc

from ..errors import PiecegridError
from ..models.bilinear import lookup, outside
from .one_cell import run_sta

DIGITS = 6


class ExtrapolationWarning(UserWarning):
    """A lookup past the table's index range: OpenSTA extrapolates silently; piecegrid says so."""


def lookup_warned(table, slew, load, label: str = "") -> np.ndarray:
    """Bilinear lookup as OpenSTA does it, warning for every query past the table's range."""
    out = outside(table.index_1, table.index_2, slew, load)
    if np.any(out):
        n = int(np.count_nonzero(out))
        warnings.warn(ExtrapolationWarning(
            f"{label}: {n} lookup(s) past the table (input_net_transition {table.index_1[0]:g}..{table.index_1[-1]:g}, "
            f"total_output_net_capacitance {table.index_2[0]:g}..{table.index_2[-1]:g}): extrapolated linearly"),
            stacklevel=2)
    return lookup(table.index_1, table.index_2, table.values, slew, load)


def query_points(index_1, index_2, n_total: int = 110, seed: int = 3) -> list[tuple[float, float]]:
    """Grid points, points on grid lines, points inside cells, and points past both edges of both axes."""
    i1, i2 = np.asarray(index_1, float), np.asarray(index_2, float)
    pts = [(a, b) for a in i1[::2] for b in i2[::2]]                        # on grid points
    mid1 = np.sqrt(i1[:-1] * i1[1:])
    mid2 = np.sqrt(i2[:-1] * i2[1:])
    pts += [(a, b) for a in i1[1::2] for b in mid2[::2]]                     # on index_1 lines
    pts += [(a, b) for a in mid1[::2] for b in i2[1::2]]                     # on index_2 lines
    lo1, hi1, lo2, hi2 = i1[0] / 2, i1[-1] * 2, i2[0] / 2, i2[-1] * 2
    for a in (lo1, i1[len(i1) // 2], hi1):                                  # beyond both edges
        for b in (lo2, i2[len(i2) // 2], hi2):
            if a in (lo1, hi1) or b in (lo2, hi2):
                pts.append((a, b))
    pts += [(a, b) for a in (lo1, hi1) for b in mid2[::2]]
    pts += [(a, b) for a in mid1[::2] for b in (lo2, hi2)]
    n_inside = max(20, n_total - len(pts))                                   # inside cells, space-filling
    u = qmc.Sobol(d=2, scramble=True, seed=seed).random(128)[:n_inside]
    pts += [(i1[0] * (i1[-1] / i1[0]) ** x, i2[0] * (i2[-1] / i2[0]) ** y) for x, y in u]
    # OpenSTA reads the query values from text: use what it reads
    return [(float(f"{a:.6g}"), float(f"{b:.6g}")) for a, b in pts]


@dataclass
class Dcalc:
    slew: float
    load: float
    in_edge: str       # '^' or 'v'
    out_edge: str
    delay: float       # the table value OpenSTA printed
    out_slew: float
    delay_text: str
    slew_text: str
    sense: str = ""    # of the timing edge (group) that printed it
    cond: str = ""     # that group's `when`, as OpenSTA holds it ('' for the default group)


_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")


def same_when(cond: str, when: str) -> bool:
    """OpenSTA's cond text (B*!CIN, (A*B)*!C) names the same conjunction as piecegrid's when (B&!CIN)."""
    def terms(x):
        if "+" in x or "|" in x or "^" in x:
            raise PiecegridError(f"cond '{x}' is not a conjunction")
        x = x.replace(" ", "").replace("(", "").replace(")", "")
        return frozenset(t for t in re.split(r"[*&]", x) if t)
    return terms(cond) == terms(when)


def parse(output: str) -> list[Dcalc]:
    """Every printed lookup, labelled with the timing edge (sense, cond) whose block printed it."""
    edges = [(m.group(1), m.group(2)) for m in re.finditer(r"^PIECEGRID_EDGE (\S+) cond=(.*)$", output, re.M)]
    found = []
    slew = load = None
    arc = None
    block = -1
    pending: dict = {}
    for line in output.splitlines():
        line = line.strip()
        if line.startswith("PIECEGRID_QUERY"):
            _, s, ld = line.split()
            slew, load = float(s), float(ld)
            block = -1
            continue
        if line.startswith("Library: "):
            block += 1
            if block >= len(edges):
                raise PiecegridError(f"report_dcalc printed more blocks than the {len(edges)} timing edges listed")
            continue
        m = _ARC.match(line)
        if m:
            arc = (m.group(2), m.group(4))
            pending = {}
            continue
        for key in ("Delay", "Slew"):
            if line.startswith(key + " = ") and arc is not None:
                pending[key] = line.split("=", 1)[1].strip()
        if arc and "Delay" in pending and "Slew" in pending:
            sense, cond = edges[block] if 0 <= block < len(edges) else ("", "")
            found.append(Dcalc(slew, load, arc[0], arc[1], float(pending["Delay"]), float(pending["Slew"]),
                               pending["Delay"], pending["Slew"], sense, cond.strip()))
            arc, pending = None, {}
    return found


def opensta_lookups(liberty: Path, cell: str, inputs: list[str], outputs: list[str], pin: str, out: str,
                    queries: list[tuple[float, float]]) -> list[Dcalc]:
    q = " ".join(f"{s:.6g} {ld:.6g}" for s, ld in queries)
    text = run_sta("dcalc.tcl", liberty, cell, inputs, outputs, f"report_dcalc {pin}->{out}", queries=q,
                   **{"in": pin}, out=out)
    return parse(text)


ULPS = 4    # float rounding per lookup term, in units of the last place


def float_bound(index_1, index_2, values, slew, load) -> np.ndarray:
    """What single-precision arithmetic can put between two correct lookups, plus the print rounding.

    OpenSTA keeps times and capacitances as float seconds and farads. A lookup sums four
    corner values weighted by (1-dx1)(1-dx2), dx1(1-dx2), ...; past an edge the weights grow
    (dx > 1 or < 0) and so does the rounding: the bound is ULPS float ulps of the largest
    corner value times the sum of the weights' magnitudes (1 inside the table), plus one unit
    of the last printed decimal.
    """
    from ..models.bilinear import axis_index
    i1, i2 = np.asarray(index_1, float), np.asarray(index_2, float)
    v = np.asarray(values, float)
    i = axis_index(i1, slew)
    j = axis_index(i2, load)
    d1 = (np.asarray(slew) - i1[i]) / (i1[i + 1] - i1[i])
    d2 = (np.asarray(load) - i2[j]) / (i2[j + 1] - i2[j])
    weight = (np.abs(1 - d1) + np.abs(d1)) * (np.abs(1 - d2) + np.abs(d2))
    corner = np.max(np.abs([v[i, j], v[i + 1, j], v[i, j + 1], v[i + 1, j + 1]]), axis=0)
    return 10.0 ** -DIGITS + ULPS * weight * np.spacing(corner.astype(np.float32)).astype(float)


@dataclass
class Agreement:
    table: str
    n: int
    equal: int             # our value printed with 6 decimals is OpenSTA's text, character for character
    worst_diff: float      # largest |ours - OpenSTA's printed value| in library units
    beyond: int            # queries past the table (OpenSTA silent, piecegrid warned)
    within: int = 0        # queries within the printed digit and the float bound (see float_bound)

    @property
    def agrees(self) -> bool:
        """Every query equal to the printed digits, up to OpenSTA's own single-precision rounding."""
        return self.within == self.n


def compare(dc: list[Dcalc], timing) -> list[Agreement]:
    """OpenSTA's printed values of one timing group (picked out by its edge's sense and cond) against
    piecegrid's lookup of the same Liberty tables."""
    out = []
    dc = [d for d in dc if d.sense == timing.sense and same_when(d.cond, timing.when)]
    for table, edge, attr in (("cell_rise", "^", "delay"), ("cell_fall", "v", "delay"),
                              ("rise_transition", "^", "out_slew"), ("fall_transition", "v", "out_slew")):
        rows = [d for d in dc if d.out_edge == edge]
        if not rows:
            continue
        tab = timing.tables[table]
        s = np.array([d.slew for d in rows])
        ld = np.array([d.load for d in rows])
        with warnings.catch_warnings(record=True) as caught:
            warnings.simplefilter("always")
            ours = lookup_warned(tab, s, ld, table)
        theirs = np.array([getattr(d, attr) for d in rows])
        text = [f"{float(v):.{DIGITS}f}" for v in ours]
        printed = [d.delay_text if attr == "delay" else d.slew_text for d in rows]
        beyond = int(np.count_nonzero(outside(tab.index_1, tab.index_2, s, ld)))
        if beyond and not any(issubclass(w.category, ExtrapolationWarning) for w in caught):
            raise PiecegridError(f"{table}: {beyond} queries past the table but no warning was given")
        diff = np.abs(ours.astype(float) - theirs)
        bound = float_bound(tab.index_1, tab.index_2, tab.values, s, ld)
        out.append(Agreement(table, len(rows), sum(a == b for a, b in zip(text, printed)),
                             float(np.max(diff)), beyond, int(np.count_nonzero(diff <= bound))))
    return out
