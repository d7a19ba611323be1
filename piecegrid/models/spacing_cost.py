"""What the minimum index spacing (placement.MIN_GAP_FRACTION, MIN_GAP_RATIO) costs: the certified release of a
few cells at tt, plain netlists, with the constraint and without it (both limits off), everything else equal.

    python -m piecegrid.models.spacing_cost CELLS [CACHE_FOLDER] [JOBS]

Prints, per variant and cell, the released size, grid and worst error, whether every index keeps the spacing,
the table points of one table of each arc, and the ngspice points the run rested on. The placements run in
this process (the limits are set here; worker processes would import their own).
"""

from __future__ import annotations

import sys
import time
from pathlib import Path

from ..cache import Cache, default_folder
from ..certify import Certifier
from ..characterize import Characterizer
from ..grid import all_grids
from ..runner import Runner, cores
from . import placement


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    cells = argv[0].split(",")
    cache = Path(argv[1]) if len(argv) > 1 else default_folder()
    jobs = int(argv[2]) if len(argv) > 2 else cores()
    for label, frac, ratio in (("with the spacing", 0.05, 1.25), ("without", 0.0, 1.0)):
        placement.MIN_GAP_FRACTION, placement.MIN_GAP_RATIO = frac, ratio
        runner = Runner(Cache(cache / "results.sqlite"), jobs=jobs, progress=False)
        ch = Characterizer(cells, "tt", runner)
        ch.characterize()
        t0 = time.monotonic()
        release = Certifier(ch, [a for cd in ch.cells.values() for a in cd.arcs], all_grids(), log=lambda m: None,
                            jobs=1).run()
        points = 0
        for c, r in release.items():
            spaced = all(placement.spaced(i) for at in r.tables for t in ("cell_rise", "cell_fall", "rise_transition",
                                                                           "fall_transition") for i in at.indices(t))
            n = sum(len(at.indices("cell_rise")[0]) * len(at.indices("cell_rise")[1]) for at in r.tables)
            points += n
            print(f"{label}: {c} size {r.size} {r.best.label} worst {100 * r.worst:.2f} % table points (cell_rise "
                  f"of each arc) {n} spaced {spaced}")
        print(f"{label}: table points {points}; ngspice points used {len(runner.used)}, simulated in this run "
              f"{runner.simulated}; certification {time.monotonic() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
