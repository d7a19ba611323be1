"""min_pulse_width of the clock: the narrowest high pulse (rise_constraint) and low pulse
(fall_constraint) over clock slew, by the same capture test and bisection as setup/hold; a latch's
enable: the narrowest high pulse that lets D through (the kit writes only that one).

High pulse: D is 1 well before, the clock rises and falls after `width` (50 % to 50 %); the flop
must capture 1 as constraints.py's criterion says (CLK->Q within 10 % of a wide pulse's, Q still 1
at the end). Low pulse: the clock (high, D changed to 1 meanwhile) falls and rises after `width`;
the master must have taken the 1 in that time. A pulse narrower than its own two ramps does not
reach the rail at that slew, so the search starts there (the full-swing floor); where even that
pulse captures, the value is the floor and the report says so.
"""

from __future__ import annotations

import numpy as np

from ..grid import SLEW_MIN
from ..runner import Runner
from .bench import Bench
from .constraints import Probe, Search, bisect, floor

WIDE_S = 1.0e-9           # the far end: a pulse this much wider than its floor
TABLES = {"high": "rise_constraint", "low": "fall_constraint"}


def searches(b: Bench, clk_slews, load: float, est: float) -> list[Search]:
    """A flop's clock high and low; a latch's enable high only (the pulse that lets D through)."""
    out = []
    for kind in ("high",) if b.latch else TABLES:
        for cs in clk_slews:
            lo = floor(b, float(cs), kind)
            out.append(Search(Probe(b.cell, kind, True, float(cs), SLEW_MIN * 1e-9 / b.ts, 0.0, load, est),
                              lo, lo + b.lib_time(WIDE_S), floor=lo))
    return out


def tables(runner: Runner, benches: dict[str, Bench], axes: dict, load: dict, est: dict) -> tuple[dict, list]:
    """Per cell: {rise_constraint|fall_constraint: 1-D array over clock slews}."""
    found = []
    for c, i1 in axes.items():
        found += searches(benches[c], i1, load[c], est[c])
    bisect(runner, benches, found, "min_pulse_width")
    out = {}
    for c, i1 in axes.items():
        for kind, table in TABLES.items():
            mine = [s.value for s in found if s.probe.cell == c and s.probe.kind == kind]
            if mine:
                out.setdefault(c, {})[table] = np.array(mine)
    return out, found
