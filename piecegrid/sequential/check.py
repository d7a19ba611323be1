"""A flip-flop's or latch's setup and hold tables, as written, against the bisection results of this run.

The check reads a library back and compares every value of the cell's setup and hold tables
(setup_rising/hold_rising; a latch's setup_falling/hold_falling) at its index points with the fresh
ngspice bisection results the library was written from (FlopData.constraint): a value further than the
bisection resolution from its own run is reported, naming the arc, table and point. `piecegrid verify`
makes the same comparison from runs of its own, for any library.
"""

from __future__ import annotations

from pathlib import Path

import numpy as np

from ..liberty.reader import read_library
from .constraints import CONSTRAINT_TABLES, RESOLUTION_PS
from .liberty import timing_types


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
