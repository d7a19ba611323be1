"""`make bench`: what an ngspice point costs here, against the floor, and what the full study would take.

Printed with the machine's core count (figures depend on the machine; nothing here is a test):

1. **Batched against one process per point**, on the same points simulated afresh (no cache), with
   the same pool size. One process per point is what other open characterisers do; they load the
   kit's whole model section every time (about 6.5 s for sky130). piecegrid loads only the kit
   files its netlist's devices need (`kit.models_for`, about 0.2 s) and runs a batch of points per
   process. Both baselines are timed: per point with the whole section, and per point with the
   trimmed one (which isolates what batching alone buys).
   Then the batched run again with the kit's netlists as written, each finger its own instance: what
   merging parallel identical devices (`spice/parallel.py`) saves, in ngspice time points and seconds.
2. **The floor**: one arc's points in one process, the model load (a process with no point)
   subtracted: ngspice's own time per point. Achieved points/s/core is printed beside it as a ratio.
3. **A projection of the full release study** (10 cells x tt/ss/ff x plain/extracted): per cell,
   corner and netlist kind a small timed sample (9 points of the cell's first arc, 3x3 across its 9x9 log grid) gives
   seconds per point; the points each cell needs come from the last tt study's cost record
   (`reports/cost-tt.json`, committed by `make study`), assumed the same at every corner and netlist
   kind; the Python phases come from the same record. The sample at tt is printed beside the
   study's measured seconds per point, to show how far the sample stands for the study.

The set-up (logic, max_capacitance) comes from the normal cache.
"""

from __future__ import annotations

import argparse
import json
import os
import resource
import time
from dataclasses import replace
from pathlib import Path

from . import kit
from .cache import Cache, default_folder
from .characterize import Characterizer, set_tag
from .grid import Grid
from .measure import Measurer, run_points
from .runner import Runner, cores
from .spice import deck as decks
from .spice import parallel
from .spice import ngspice
from .cli import CELLS

BENCH_CELLS = ["clkinv_8", "nand2_1"]
BENCH_GRID = Grid(7, "log", "log")
SAMPLE_GRID = Grid(9, "log", "log")
COST_RECORD = Path("reports") / "cost-tt.json"


def timed(runner: Runner, measurers, points) -> float:
    return timed_points(runner, measurers, points)[0]


def timed_points(runner: Runner, measurers, points) -> tuple[float, int]:
    """(wall seconds, ngspice time points of the final runs)."""
    t0 = time.monotonic()
    results = run_points(runner, measurers, points, "bench")
    return time.monotonic() - t0, int(sum((r.raw.get("tp1") or 0) + (r.raw.get("tp2") or 0) for r in results))


def whole_section(ch: Characterizer) -> dict[str, Measurer]:
    """The same cells with the kit's whole model section, as a one-point-per-process tool loads it."""
    out = {}
    for name, cd in ch.cells.items():
        circ = replace(cd.circ, models=kit.models_file())
        out[name] = Measurer(circ, ch.header, circ.netlist.read_text())
        out[name].table = cd.table
    return out


def as_written(ch: Characterizer) -> dict[str, Measurer]:
    """The same cells with the kit's netlists as written: no parallel devices merged."""
    out = {}
    for name, cd in ch.cells.items():
        text = kit.subckt(name).text
        circ = replace(cd.circ, netlist=kit.content_file("piecegrid-netlists", name + "_as_written", ".sp", text))
        out[name] = Measurer(circ, ch.header, text)
    return out


def load_seconds(circ) -> float:
    """One ngspice process that loads the models and the cell and simulates nothing."""
    t0 = time.monotonic()
    ngspice.run(decks.deck(circ, []), f"{circ.cell} (model load only)", timeout=120)
    return time.monotonic() - t0


def floor(ch: Characterizer, points) -> tuple[float, float]:
    """(seconds per point with the model load taken out, load seconds): one process per arc, run alone."""
    by_arc: dict = {}
    for p in points:
        by_arc.setdefault(p.arc, []).append(p)
    one = Runner(Cache(None), jobs=1, progress=False, max_batch=10 ** 6, min_batch=10 ** 6)
    total, loads, n = 0.0, 0.0, 0
    for arc, pts in by_arc.items():
        load = load_seconds(ch.cells[arc.cell].circ)
        total += timed(one, ch.measurers(), pts)
        loads += load
        n += len(pts)
    return (total - loads) / n, loads / len(by_arc)


def sample_points(ch: Characterizer) -> dict[str, list]:
    out = {}
    for name, cd in ch.cells.items():
        arc = cd.arcs[0]
        i1, i2 = ch.grid_indices(cd, arc.out, SAMPLE_GRID)
        pick = [0, len(i1) // 2, len(i1) - 1]
        out[name] = ch.points_at([arc], i1[pick], i2[pick])
    return out


def seconds_per_point(measurers, points, jobs: int) -> float:
    r = Runner(Cache(None), jobs=jobs, progress=False)
    run_points(r, measurers, points, "bench sample")
    return r.simulated_seconds / len(points)


def _cost(tag: str) -> dict | None:
    """The committed cost record of one set (reports/cost-<tag>.json), if the study has written it."""
    path = COST_RECORD.with_name(f"cost-{tag}.json")
    return json.loads(path.read_text()) if path.is_file() else None


def projection(args, setup: Runner) -> None:
    if not COST_RECORD.is_file():
        print(f"projection: {COST_RECORD} missing (written by `make study`); no projection")
        return
    tt = json.loads(COST_RECORD.read_text())
    ch = Characterizer(CELLS, "tt", setup)
    ch.characterize()
    sample = sample_points(ch)
    from .extract import LIBRARY_METHOD, extract_library
    extracted = extract_library(CELLS, LIBRARY_METHOD, Path("build/study/extracted"), log=lambda *a: None)
    kinds, costs = {}, {}
    for kind, netlist in (("plain", None), ("extracted", extracted)):
        for corner in ("tt", "ss", "ff"):
            other = Characterizer(CELLS, corner, setup, netlist, kind=kind)
            kinds[f"{corner} {kind}"] = other.measurers()
            # each set's own points where its record is committed, else the tt study's
            costs[f"{corner} {kind}"] = _cost(set_tag(corner, kind)) or tt
    spp: dict[str, dict[str, float]] = {}
    for kind, measurers in kinds.items():
        spp[kind] = {name: seconds_per_point(measurers, pts, args.jobs) for name, pts in sample.items()}
    print(f"\nprojection sample: {sum(map(len, sample.values()))} points per corner "
          f"(9 per cell, first arc, 3x3 of its {SAMPLE_GRID.name} grid)")
    per_cell = tt["ngspice_points_per_cell"]
    print(f"{'cell':12s} {'study points':>12s} {'study s/pt':>10s} " + " ".join(f"{k + ' s/pt':>14s}" for k in kinds))
    for name in ch.cells:
        pts = per_cell.get(name, 0)
        study = tt.get("ngspice_seconds_per_cell", {}).get(name, 0) / pts if pts else float("nan")
        print(f"{kit.short_name(name):12s} {pts:12d} {study:10.3f} " + " ".join(f"{spp[k][name]:14.3f}" for k in kinds))
    alone, ngspice, pythons = 0.0, 0.0, []
    for kind in kinds:
        cost = costs[kind]
        # python_s: the set's wall time outside ngspice batches; older records: wall less ngspice / jobs
        py = cost.get("python_s", cost["wall_time_s"] - cost.get("ngspice_seconds_simulated", 0) / max(cost["jobs"], 1))
        ng = sum(cost["ngspice_points_per_cell"].get(n, 0) * spp[kind][n] for n in ch.cells) / args.jobs
        alone += ng + py
        ngspice += ng
        pythons.append(py)
        print(f"  {kind:13s}: {sum(cost['ngspice_points_per_cell'].values()):6d} points "
              f"({'its own record' if cost is not tt else 'the tt record'}), ngspice {ng / 60:6.1f} min on "
              f"{args.jobs} cores, Python {py / 60:.1f} min")
    print(f"projected study, {', '.join(kinds)} on {args.jobs} cores: {alone / 60:.1f} min one set after another; "
          f"{(ngspice + max(pythons)) / 60:.1f} min with the sets at once as `make study` runs them (every set's "
          f"ngspice / {args.jobs} cores + the longest set's Python, which the others' runs do not cover at the end)")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="piecegrid.bench", description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=cores())
    ap.add_argument("--cache", type=Path, default=default_folder())
    ap.add_argument("--no-projection", action="store_true", help="skip the full-study projection")
    args = ap.parse_args(argv)
    setup = Runner(Cache(args.cache / "results.sqlite"), jobs=args.jobs, progress=False)
    ch = Characterizer(BENCH_CELLS, "tt", setup)
    ch.characterize()
    points = []
    for cd in ch.cells.values():
        for arc in cd.arcs:
            i1, i2 = ch.grid_indices(cd, arc.out, BENCH_GRID)
            points += ch.points_at([arc], i1, i2)
    n, j = len(points), args.jobs
    print(f"machine: {os.cpu_count()} cores, {cores()} available to this run; pool: {j} ngspice processes at once")
    print(f"points: {n} ({', '.join(BENCH_CELLS)}, {BENCH_GRID.name}, both edges per point)")

    batched = Runner(Cache(None), jobs=j, progress=False)
    t_batch, tp_batch = timed_points(batched, ch.measurers(), points)
    unmerged = Runner(Cache(None), jobs=j, progress=False)
    t_unmerged, tp_unmerged = timed_points(unmerged, as_written(ch), points)
    devices = ", ".join(f"{kit.short_name(c)} {parallel.merge(kit.subckt(c).text)[1]} -> "
                        f"{parallel.merge(kit.subckt(c).text)[2]}" for c in ch.cells)
    print(f"parallel devices merged ({devices} devices): {batched.simulated_seconds:.1f} s of ngspice process time "
          f"against {unmerged.simulated_seconds:.1f} s with the netlists as written "
          f"({unmerged.simulated_seconds / batched.simulated_seconds:.2f}x; time points {tp_batch} and {tp_unmerged}), "
          f"{t_unmerged / t_batch:.2f}x wall")
    rows = [("batched, trimmed models", batched.processes, t_batch)]
    for label, measurers in (("one per point, trimmed models", ch.measurers()),
                             ("one per point, kit's whole section", whole_section(ch))):
        single = Runner(Cache(None), jobs=j, progress=False, max_batch=1, min_batch=1)
        t = timed(single, measurers, points)
        rows.append((label, single.processes, t))
    for label, procs, t in rows:
        print(f"{label:36s} {procs:4d} processes, {t:7.1f} s, {n / t / j:.3f} points/s/core")
    print(f"ratio, batched / one per point with the kit's whole section: {rows[2][2] / t_batch:.2f}x")
    print(f"ratio, batched / one per point with trimmed models:          {rows[1][2] / t_batch:.2f}x")

    per_point, load = floor(ch, points)
    achieved = n / t_batch / j
    print(f"floor: {per_point:.3f} s per point with the model load ({load:.2f} s a process) taken out, one arc's "
          f"points in one process = {1 / per_point:.3f} points/s/core; achieved {achieved:.3f}, "
          f"{achieved * per_point:.2f} of the floor")
    peak_mb = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    print(f"peak ngspice resident memory: {peak_mb:.0f} MB per process")
    if not args.no_projection:
        projection(args, setup)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
