"""min_pulse_width of the clock: the narrowest high pulse (rise_constraint) and low pulse
(fall_constraint) over clock slew, by the same capture test and bisection as setup/hold; a latch's
enable: the narrowest high pulse that lets D through (the kit writes only that one).

High pulse: D is at the value to capture well before, the clock rises and falls after `width` (50 % to
50 %); the flop must capture it as constraints.py's criterion says (CLK->Q within 10 % of a wide pulse's,
Q still there at the end). Low pulse: the clock (high, D changed to the value to capture meanwhile) falls
and rises after `width`; the master must have taken the value in that time. Each pulse is searched
capturing a 1 and capturing a 0 (the first pulse stores the other value, so a pass is a transition of Q),
and the table holds the larger of the two widths: Liberty's min_pulse_width (timing_type min_pulse_width,
rise_constraint / fall_constraint) is one value a pin and slew whatever the data, so it must be the width
that captures either (the kit's header declares min_pulse_width_mode : "max"). Measured on dfxtp_1 (plain,
tt; docs/sequential-and-power.md, "Sequential cells"): capturing a 0 needs the wider low pulse, 35 ps wider at a 0.01 ns clock
slew; until 2026-12-17 only a 1 was searched and the low pulse was written that much too narrow.
A pulse narrower than its own two ramps does not reach the rail at that slew, so the search starts there
(the full-swing floor); where even that pulse captures, the value is the floor and the report says so.
"""

from __future__ import annotations

import numpy as np

from ..grid import SLEW_MIN
from ..runner import Runner
from .bench import Bench
from .constraints import Probe, Search, bisect, floor

WIDE_S = 1.0e-9           # the far end: a pulse this much wider than its floor
TABLES = {"high": "rise_constraint", "low": "fall_constraint"}
CAPTURED = (1, 0)         # each pulse is searched capturing a 1 and capturing a 0; the table keeps the larger


def searches(b: Bench, clk_slews, load: float, est: float) -> list[Search]:
    """A flop's clock high and low; a latch's enable high only (the pulse that lets D through); each capturing
    a 1 and a 0."""
    out = []
    for kind in ("high",) if b.latch else TABLES:
        for cs in clk_slews:
            lo = floor(b, float(cs), kind)
            for value in CAPTURED:
                out.append(Search(Probe(b.cell, kind, bool(value), float(cs), SLEW_MIN * 1e-9 / b.ts, 0.0, load,
                                        est), lo, lo + b.lib_time(WIDE_S), floor=lo))
    return out


def widest(found: list[Search], cell: str, kind: str) -> np.ndarray | None:
    """Per clock slew (in search order), the larger width of the two captured values: the pulse that
    captures either."""
    vals: dict = {}
    for s in found:
        if s.probe.cell == cell and s.probe.kind == kind:
            vals[s.probe.clk_slew] = max(vals.get(s.probe.clk_slew, -np.inf), s.value)
    return np.array(list(vals.values())) if vals else None


def tables(runner: Runner, benches: dict[str, Bench], axes: dict, load: dict, est: dict) -> tuple[dict, list]:
    """Per cell: {rise_constraint|fall_constraint: 1-D array over clock slews}."""
    found = []
    for c, i1 in axes.items():
        found += searches(benches[c], i1, load[c], est[c])
    bisect(runner, benches, found, "min_pulse_width")
    out = {}
    for c, i1 in axes.items():
        for kind, table in TABLES.items():
            mine = widest(found, c, kind)
            if mine is not None:
                out.setdefault(c, {})[table] = mine
    return out, found
