"""What the certified release grid (piecegrid/certify.py, as `piecegrid study` chooses it) would cost for
every cell of a netlist: measured on a sample of its cells, projected over the arcs of all of them.

    python -m piecegrid.design.release_cost --netlist 6_final.v --sample buf_4,clkinv_1,nor2_1 -j 2

The sample is characterised and certified from ngspice runs (the cache serves what was run before, each
point counted at the ngspice time it cost when it ran); the projection scales the sample's ngspice
seconds per arc (one arc: one related pin, output and side vector) by the arcs of every cell the
netlist uses that piecegrid characterises (their DC runs give the arcs).
"""

from __future__ import annotations

import argparse
import time
from pathlib import Path

from ..cache import default_folder


def main(argv=None) -> int:
    from .. import kit
    from ..cache import Cache
    from ..certify import Certifier
    from ..characterize import Characterizer
    from ..cli import netlist_cells
    from ..grid import all_grids
    from ..runner import Runner, cores
    p = argparse.ArgumentParser(prog="python -m piecegrid.design.release_cost")
    p.add_argument("--netlist", type=Path, required=True)
    p.add_argument("--sample", required=True, help="comma-separated cells of the netlist to certify")
    p.add_argument("-j", "--jobs", type=int, default=cores())
    p.add_argument("--cache", type=Path, default=default_folder())
    a = p.parse_args(argv)
    cells = netlist_cells(a.netlist, "tt", True, lambda _: None)
    sample = [c.strip() for c in a.sample.split(",")]
    runner = Runner(Cache(a.cache / "results.sqlite"), jobs=a.jobs, progress=False)
    every = Characterizer(cells, "tt", runner)
    every.derive_logic()
    arcs_all = sum(len(cd.arcs) for cd in every.cells.values())
    t0 = time.monotonic()
    runner = Runner(Cache(a.cache / "results.sqlite"), jobs=a.jobs, progress=False)
    ch = Characterizer(sample, "tt", runner)
    ch.characterize()
    arcs = [x for cd in ch.cells.values() for x in cd.arcs]
    releases = Certifier(ch, arcs, all_grids(), log=lambda _: None).run()
    wall = time.monotonic() - t0
    seconds = sum(runner.cost.values())
    for c, r in releases.items():
        print(f"{kit.short_name(c)}: {'certified ' + r.best.label if r.chosen else 'NOT certified'}, worst "
              f"{100 * r.worst:.2f} %, {sum(r.runs.values())} release runs")
    per_arc = seconds / len(arcs)
    print(f"sample {', '.join(sample)}: {len(arcs)} arcs, {len(runner.used)} ngspice points, {seconds:.0f} s of "
          f"ngspice process time ({per_arc:.0f} s an arc), {wall:.0f} s wall on {a.jobs} jobs "
          f"({runner.simulated} simulated now)")
    total = per_arc * arcs_all
    print(f"projection for the {len(cells)} cells of {a.netlist.name} ({arcs_all} arcs): {total / 3600:.1f} h of "
          f"ngspice process time, {total / 3600 / a.jobs:.1f} h wall on {a.jobs} cores, "
          f"{total / 3600 / 8:.1f} h on 8")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
