"""A planted fault on a flip-flop's constraint arcs, and the check by value that must catch it.

The fault: the setup_rising and hold_rising tables (a latch's setup_falling and hold_falling) swapped (their timing_type exchanged), a file
OpenSTA still reads without complaint. The check reads a library back and compares every value of
the flop's setup and hold tables at its index points with the fresh ngspice bisection results of
this run (FlopData.constraint): a value further than the bisection resolution from its own run is
caught, naming the arc, table and point. The unplanted library passes the same check.
"""

from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from ..liberty.reader import read_library
from ..liberty.text import find_group
from .constraints import CONSTRAINT_TABLES, RESOLUTION_PS
from .liberty import timing_types


def swap_setup_hold(text: str, cell: str, edge: str = "rising") -> str:
    """The library text with the cell's setup_<edge> and hold_<edge> timing types exchanged (a latch's are
    falling: against its enable's closing edge)."""
    a, b = find_group(text, r'cell\s*\(\s*"' + re.escape(cell) + r'"\s*\)\s*\{')
    body = text[a:b].replace(f"timing_type : setup_{edge};", "timing_type : @HOLD@;")
    body = body.replace(f"timing_type : hold_{edge};", f"timing_type : setup_{edge};").replace("@HOLD@", f"hold_{edge}")
    if body == text[a:b]:
        raise ValueError(f"{cell}: no setup_{edge}/hold_{edge} to swap")
    return text[:a] + body + text[b:]


def check(liberty: Path, flop) -> list[str]:
    """Every disagreement (library vs this run's bisection) on the flop's setup and hold tables."""
    cell = read_library(liberty)[1][flop.name]
    tol = RESOLUTION_PS * 1e-12 / flop.bench.ts
    bad = []
    i1, i2 = flop.constraint_index
    for kind, ttype in timing_types(flop.bench).items():
        groups = [t for t in cell.timing if t.out == flop.bench.data and t.timing_type == ttype]
        if len(groups) != 1:
            bad.append(f"{flop.name} D {ttype}: {len(groups)} timing groups")
            continue
        for table in CONSTRAINT_TABLES:
            lib = groups[0].tables[table]
            ran = flop.constraint[kind][table]
            if not (np.allclose(lib.index_1, i1) and np.allclose(lib.index_2, i2)):
                bad.append(f"{flop.name} D {ttype} {table}: index values differ from the runs'")
                continue
            diff = np.abs(lib.values - ran)
            if diff.max() > tol:
                a, c = np.unravel_index(np.argmax(diff), diff.shape)
                bad.append(f"{flop.name} D {ttype} {table}: library {lib.values[a, c]:.6g} ns vs ngspice bisection "
                           f"{ran[a, c]:.6g} ns at (related_pin_transition {i1[a]:g}, constrained_pin_transition "
                           f"{i2[c]:g}): {1e3 * diff[a, c]:.1f} ps > {RESOLUTION_PS:g} ps")
    return bad
