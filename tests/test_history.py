"""Each edge of a point from steady state (piecegrid/spice/history.py): a point's input-falling edge against
the same edge run alone from the DC state with the input high.

Until 2026-12-17 both edges ran in one transient and the second began after a finite hold, with the
stack node of a21oi_1's pull-down still drifting: its A1->Y rising-output delay at (0.01 ns, 0.0005 pF)
was 0.04718 ns against 0.05005 ns from steady state (-5.73 %). Each edge now has its own transient, and
the two must agree on every cell, a21oi_1 (a series stack) as well as clkinv_8 and buf_1 (none)."""

from __future__ import annotations

from piecegrid.characterize import Characterizer
from piecegrid.runner import Runner, cores
from piecegrid.spice.history import FLOOR_NS, probe


def test_second_edge_from_steady_state(sample_cache, figures):
    ch = Characterizer(["clkinv_8", "buf_1", "a21oi_1"], "tt", Runner(sample_cache, jobs=cores(), progress=False))
    ch.derive_logic()
    ch.find_max_capacitance()
    rows = probe(ch, [(0, 0), (1, 1)])
    assert len(rows) == 2 * sum(len(cd.arcs) for cd in ch.cells.values())
    worst = 0.0
    for cell, arc, s, ld, d_now, d_steady, t_now, t_steady in rows:
        assert d_steady > 0 and t_steady > 0, (arc, s, ld)
        ed = abs(d_now - d_steady) / max(d_steady, FLOOR_NS)
        et = abs(t_now - t_steady) / max(t_steady, FLOOR_NS)
        assert ed < 5e-4 and et < 5e-4, (arc, s, ld, d_now, d_steady, t_now, t_steady)
        worst = max(worst, ed, et)
    figures.append(f"second edge against the same edge from steady state, {len(rows)} points of clkinv_8, buf_1, "
                   f"a21oi_1: worst {100 * worst:.4f} %")
