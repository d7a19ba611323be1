"""A latch's D -> Q while it is open (GATE high): `timing_type : combinational`, positive_unate,
cell_rise, cell_fall, rise_transition and fall_transition over D's input_net_transition x Q's load.

While the enable is high the latch is a buffer from D to Q, so the arc is measured exactly as a
combinational arc is (measure.py, spice/point_tran.sp: D rises, holds, falls, with GATE held at 1 as
the side input, the delay and transition of both edges from one run, the same time step rule and
settling checks), on the latch's own netlist.
"""

from __future__ import annotations

from dataclasses import fields

import numpy as np

from ..logic import POSITIVE, Arc
from ..measure import Measurer, Point, run_points
from ..runner import Runner
from ..spice.deck import Circuit


def arc(b) -> Arc:
    """D -> Q under GATE = 1."""
    return Arc(b.cell, b.data, b.out, POSITIVE, ((b.clock, 1),))


def measurer(b) -> Measurer:
    """The combinational deck (spice/cell.sp) of the latch's circuit."""
    circ = Circuit(**{f.name: getattr(b.circ, f.name) for f in fields(Circuit)})
    return Measurer(circ, b.header, b.netlist_text)


def tables(runner: Runner, flops: dict, axes: dict[str, tuple]) -> dict[str, dict]:
    """Per latch: table name -> array over (D slews, loads): the four timing tables, and the energy from VPWR
    of Q's rising and falling edges with Q's level where the rising edge's window ends (power.py)."""
    measurers, points, plan = {}, [], []
    for c, f in flops.items():
        measurers[c] = measurer(f.bench)
        a = arc(f.bench)
        i1, i2 = axes[c]
        pts = [Point(a, float(s), float(ld), float(ld), f.est(float(ld))) for s in i1 for ld in i2]
        plan.append((c, len(i1), len(i2), len(points)))
        points += pts
    results = run_points(runner, measurers, points, "D->Q while the latch is open")
    out = {}
    for c, n1, n2, k in plan:
        mine = results[k:k + n1 * n2]
        vals = {"cell_rise": [r.edge_out(True).delay for r in mine], "cell_fall": [r.edge_out(False).delay for r in mine],
                "rise_transition": [r.edge_out(True).transition for r in mine],
                "fall_transition": [r.edge_out(False).transition for r in mine],
                # D rises first (positive_unate): edge 1 is Q's rise; its window ends at t2, where s1 is Q
                "energy_rise": [r.edge_out(True).energy for r in mine],
                "energy_fall": [r.edge_out(False).energy for r in mine],
                "end_rise": [r.raw["s1"] for r in mine]}
        out[c] = {t: np.array(v).reshape(n1, n2) for t, v in vals.items()}
    return out
