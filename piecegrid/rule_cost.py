"""What a release rule costs in ngspice points: the certification of a few cells at one corner, counted per purpose.

    python -m piecegrid.rule_cost --cells buf_1,nand2_1,clkinv_8 -j 2 --cache build/rule_cost/cache.sqlite

runs the logic, max_capacitance and pin capacitance of the cells, then the release rule of the piecegrid that is
imported (certify.Certifier on every arc, the study's 12 grids, then certify.held_out), and prints, per purpose
(dense, table, selection, validation, default, power, reach) the distinct points the rule asked ngspice for, the
held-out points, and per cell the chosen grid and its validation points. The count is of points named, whatever
the cache holds; it does not depend on what an earlier run left there. An earlier rule is counted by running this
file with that version of the package first on the path (PYTHONPATH=<an exported tree> python <this file>).
"""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="piecegrid.rule_cost", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cells", required=True, help="comma-separated cells (short names)")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="ngspice processes at once")
    ap.add_argument("--cache", type=Path, required=True, help="the result cache (SQLite file)")
    args = ap.parse_args(argv)
    import piecegrid
    from piecegrid.cache import Cache
    from piecegrid.certify import Certifier, held_out
    from piecegrid.characterize import Characterizer
    from piecegrid.grid import all_grids
    from piecegrid.runner import Runner
    t0 = time.monotonic()
    runner = Runner(Cache(args.cache), jobs=args.jobs, progress=False)
    ch = Characterizer(args.cells.split(","), args.corner, runner)
    ch.characterize()
    counted: dict = {}
    measure = Certifier.measure

    def counting(self, wanted, purpose, title):
        """The distinct points each purpose adds to what the certifier has run (before they are run)."""
        seen = set()
        for w in wanted:
            arc, s, ld = w[:3]
            why = w[3] if len(w) > 3 else purpose
            key = (float(s), float(ld))
            if key not in self.store[arc] and (arc, key) not in seen:
                seen.add((arc, key))
                counted[why] = counted.get(why, 0) + 1
        return measure(self, wanted, purpose, title)
    Certifier.measure = counting
    cert = Certifier(ch, [a for cd in ch.cells.values() for a in cd.arcs], all_grids(), log=lambda *a: None,
                     jobs=args.jobs)
    before = runner.simulated
    release = cert.run()
    got = held_out(ch, release)
    print(f"piecegrid from {Path(piecegrid.__file__).parent}; cells {args.cells} at {args.corner}, "
          f"{len(cert.arcs)} arcs, {len(all_grids())} grids")
    total = 0
    for why in ("dense", "table", "selection", "validation", "default", "power", "reach"):
        n = counted.get(why, 0)
        total += n
        print(f"  {why:10s} {n:6d} points")
    rest = {k: v for k, v in counted.items() if k not in ("dense", "table", "selection", "validation", "default",
                                                           "power", "reach")}
    for why, n in rest.items():
        total += n
        print(f"  {why:10s} {n:6d} points")
    n_held = sum(v[2] for v in got.values())
    print(f"  {'held-out':10s} {n_held:6d} points")
    print(f"  {'total':10s} {total + n_held:6d} points (simulated now: {runner.simulated - before}, "
          f"the rest from the cache)")
    for c, r in release.items():
        made = getattr(r, "certifications", None)
        validated = [x for x in r.tried if x.validated]
        per = (f"{len(made)} certification(s), points each {[sum(v.n for v in x.certificates.values()) for x in made]}"
               if made is not None else
               f"{len(validated)} candidates validated, "
               f"{sum(sum(v.n for v in x.certificates.values()) for x in validated)} validation points named")
        print(f"  {c.split('__')[-1]}: {'certified ' + r.best.label if r.chosen else 'NOT certified'}, "
              f"worst {100 * r.worst:.2f} %; {per}; held-out worst {100 * got[c][0]:.2f} %")
    print(f"  wall {time.monotonic() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
