"""The history probe (piecegrid/spice/history.py): the second edge of a point run alone from steady state.

Where a cell has no internal stack node (clkinv_8, buf_1) the edge from steady state is the edge the
two-edge run measures, which checks the probe's deck (direction, thresholds, window); a21oi_1's
figure (the series pull-down's node still drifting after the hold) is printed, the size of the
history effect the library's second edges carry today (README, "How it runs ngspice")."""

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
    for cell, arc, s, ld, d_now, d_steady, t_now, t_steady in rows:
        assert d_steady > 0 and t_steady > 0, (arc, s, ld)
        if "a21oi_1" not in cell:
            assert abs(d_now - d_steady) / max(d_steady, FLOOR_NS) < 5e-4, (arc, s, ld, d_now, d_steady)
            assert abs(t_now - t_steady) / max(t_steady, FLOOR_NS) < 5e-4, (arc, s, ld, t_now, t_steady)
    worst = max((r for r in rows if "a21oi_1" in r[0]), key=lambda r: abs(r[4] - r[5]) / max(r[5], FLOOR_NS))
    figures.append(f"history effect, a21oi_1 second edge after the hold against steady state: {worst[1]} at "
                   f"({worst[2]:g} ns, {worst[3]:g} pF): {worst[4]:.5f} against {worst[5]:.5f} ns "
                   f"({100 * (worst[4] - worst[5]) / max(worst[5], FLOOR_NS):+.2f} %)")
