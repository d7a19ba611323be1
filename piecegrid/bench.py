"""`make bench`: points per second per core, batched runner against one ngspice process per point.

One process per point is what other open characterisers do; it pays the model
load (about 5 s for sky130) every time. Both runs simulate the same points afresh
(no cache) with the same pool size; the set-up (logic, max_capacitance) comes from
the normal cache. Not a test: figures depend on the machine and are printed with
its core count.
"""

from __future__ import annotations

import argparse
import os
import resource
import time
from pathlib import Path

from .cache import Cache
from .characterize import Characterizer
from .grid import Grid
from .measure import run_points
from .runner import Runner, cores

BENCH_CELLS = ["clkinv_8", "nand2_1"]
BENCH_GRID = Grid(5, "log", "log")


def timed(runner: Runner, ch: Characterizer, points) -> float:
    t0 = time.monotonic()
    run_points(runner, ch.measurers(), points, "bench")
    return time.monotonic() - t0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="piecegrid.bench", description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=cores())
    ap.add_argument("--cache", type=Path, default=Path("build/cache"))
    args = ap.parse_args(argv)
    setup = Runner(Cache(args.cache / "results.sqlite"), jobs=args.jobs, progress=False)
    ch = Characterizer(BENCH_CELLS, "tt", setup)
    ch.characterize()
    points = []
    for cd in ch.cells.values():
        for arc in cd.arcs:
            i1, i2 = ch.grid_indices(cd, arc.out, BENCH_GRID)
            points += ch.points_at([arc], i1, i2)
    batched = Runner(Cache(None), jobs=args.jobs, progress=False)
    t_batch = timed(batched, ch, points)
    single = Runner(Cache(None), jobs=args.jobs, progress=False, max_batch=1, min_batch=1)
    t_single = timed(single, ch, points)
    peak_mb = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    n, j = len(points), args.jobs
    print(f"machine: {os.cpu_count()} cores, {cores()} available to this run; pool: {j} ngspice processes at once")
    print(f"points: {n} ({', '.join(BENCH_CELLS)}, {BENCH_GRID.name}, both edges per point)")
    print(f"batched runner:        {batched.processes:4d} processes, {t_batch:7.1f} s, "
          f"{n / t_batch / j:.3f} points/s/core")
    print(f"one process per point: {single.processes:4d} processes, {t_single:7.1f} s, "
          f"{n / t_single / j:.3f} points/s/core")
    print(f"ratio (batched / one per point): {t_single / t_batch:.2f}x")
    print(f"peak ngspice resident memory: {peak_mb:.0f} MB per process")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
