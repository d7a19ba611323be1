"""The history effect: does a point's second edge owe anything to the edge before it?

Until 2026-12-17 point_tran.sp ran both edges of a point in one transient: the input rose from the DC
state, held for 10 x the estimated output transition + 100 ps (measure.py), then fell. In a series stack
the node between the transistors drifts on for nanoseconds after the output has settled, so the second
edge's delay depended on the hold: up to -6.40 % (fa_1), -5.73 % (a21oi_1) and transitions up to
-8.59 % (mux2i_1) at the fast, light corner, against the same edge from steady state. Each edge now runs
in its own transient from its DC state. This probe runs a point's input-falling edge alone from the DC
state with the input high (history_edge.sp) and prints the difference per cell: zero is the check.

    python -m piecegrid.spice.history --cells a21oi_1,fa_1 [-j 8]
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from .. import cache as cachemod
from .. import templates
from ..cache import Cache, default_folder
from ..characterize import Characterizer
from ..errors import PiecegridError
from ..grid import LOAD_MIN, SLEW_MIN, Grid
from ..logic import POSITIVE
from ..measure import Point, run_points
from ..runner import Runner, Task, cores
from . import deck as decks

HERE = Path(__file__).parent
FLOOR_NS = 0.01


def steady_task(m, p: Point) -> Task:
    """The point's input-falling edge alone, from the DC state with the input high."""
    arc, n = p.arc, decks.num
    tm = m._timing(p)
    t1 = m.circ.t1
    out_rise = arc.sense != POSITIVE              # the output's direction when the input falls
    mid, lo, hi = m._thresholds(out_rise)
    alters = decks.alters(m.edge_waves(arc, False, tm), m.loads(p))
    fixed = dict(what=p.label, alters=alters, t1=n(t1), tstop=n(tm["tstop_2"]), tmax=n(tm["tmax"]), **{"in": arc.pin},
                 out=arc.out, in_mid=n(m.vdd * m.h.input_threshold_pct_fall / 100), out_mid=n(mid), out_lo=n(lo),
                 out_hi=n(hi))
    key = cachemod.key(m.base_key, "history", templates.read(HERE / "history_edge.sp"), fixed)
    return Task(m.circ, key, lambda i: templates.fill(HERE / "history_edge.sp", id=i, **fixed), p.label)


def probe(ch: Characterizer, corners: list[tuple[float, float]]) -> list[tuple]:
    """(cell, arc, slew, load, delay now, delay steady, transition now, transition steady) per arc and
    corner (fractions of the slew and load range, 0 = the first index)."""
    points = []
    g = Grid(2, "log", "log")
    for cd in ch.cells.values():
        s0, s1 = g.index_1(ch.ns(SLEW_MIN), ch.header.max_transition)
        for arc in cd.arcs:
            l0, l1 = g.index_2(ch.pf(LOAD_MIN), cd.max_capacitance[arc.out])
            for fs, fl in corners:
                s, ld = float(s0 * (s1 / s0) ** fs), float(l0 * (l1 / l0) ** fl)
                points.append(Point(arc, s, ld, ch.pf(LOAD_MIN), ch.estimate(cd, arc.out, ld, s)))
    both = run_points(ch.runner, ch.measurers(), points, "the points as measure.py runs them")
    # a rerun may have corrected the estimate or the hold: the steady run takes the final point's
    tasks = [steady_task(ch.cells[r.point.arc.cell].measurer, r.point) for r in both]
    raws = ch.runner.run(tasks, "the second edge from steady state")
    out = []
    for r, raw, t in zip(both, raws, tasks):
        if raw.get("d") is None or raw.get("r") is None:
            raise PiecegridError(f"unmeasurable point: {t.label}: ngspice could not measure the steady edge")
        m = ch.cells[r.point.arc.cell].measurer
        steady_d = raw["d"] / m.ts
        steady_t = abs(raw["r"]) / m.h.slew_derate_from_library / m.ts
        out.append((r.point.arc.cell, r.point.arc.name, r.point.slew, r.point.load, r.fall_in.delay, steady_d,
                    r.fall_in.transition, steady_t))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m piecegrid.spice.history", description=__doc__.splitlines()[0])
    ap.add_argument("--cells", required=True)
    ap.add_argument("-j", "--jobs", type=int, default=cores())
    ap.add_argument("--cache", type=Path, default=default_folder())
    args = ap.parse_args(argv)
    try:
        runner = Runner(Cache(args.cache / "results.sqlite"), jobs=args.jobs, progress=False)
        ch = Characterizer(args.cells.split(","), "tt", runner)
        ch.derive_logic()
        ch.find_max_capacitance()
        rows = probe(ch, [(0, 0), (0.5, 0), (0, 0.5), (1, 1)])
    except PiecegridError as exc:
        print(f"piecegrid: error: {exc}", file=sys.stderr)
        return 1
    print("a point's second edge (input falling), against the same edge run alone from steady state: "
          f"(now - steady) / max(|steady|, {FLOOR_NS} ns), worst per cell")
    for cell in dict.fromkeys(r[0] for r in rows):
        mine = [r for r in rows if r[0] == cell]
        ed = np.array([(r[4] - r[5]) / max(abs(r[5]), FLOOR_NS) for r in mine])
        et = np.array([(r[6] - r[7]) / max(abs(r[7]), FLOOR_NS) for r in mine])
        w = mine[int(np.argmax(np.abs(ed)))]
        print(f"  {cell.split('__')[-1]:10s} delay {100 * ed[np.argmax(np.abs(ed))]:+.2f} % "
              f"(median {100 * np.median(np.abs(ed)):.2f} %), transition {100 * et[np.argmax(np.abs(et))]:+.2f} % "
              f"over {len(mine)} points; worst at {w[1]} ({w[2]:g} ns, {w[3]:g} pF): {w[4]:.5f} against {w[5]:.5f} ns")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
