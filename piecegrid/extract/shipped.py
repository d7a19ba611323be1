"""Extracted (or plain) netlists against the kit's shipped tables, at the shipped index points.

    python -m piecegrid.extract.shipped --netlist build/extracted/extracted_c.spice -j 3

The study's own machinery, narrowed to what this comparison needs: the Characterizer
(logic, max_capacitance, pin capacitance), tables on the reference grid (9x9 log/log, as
`make study`: it picks each arc's worst side vector, the default timing group),
`study.plan_evaluation` for the shipped index points of every default arc, and the study's
error, (shipped - ngspice) / max(|ngspice|, 0.01 ns). Only the shipped points are simulated
(not the off-grid, beyond-range and surrogate points). Prints, per cell, the median |error|
over its default arcs and the four tables, the same per table, and the input pin
capacitance beside the shipped value.
"""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from .. import kit
from ..cache import Cache
from ..characterize import TABLES, Characterizer
from ..compare import Block, Evals
from ..errors import PiecegridError
from ..grid import Grid
from ..liberty.reader import shipped_cell
from ..runner import Runner
from ..study import plan_evaluation

REFERENCE_GRID = Grid(9, "log", "log")


def compare(cells, corner: str, runner: Runner, netlist: Path | None, grid: Grid = REFERENCE_GRID, log=print):
    """(characterizer, blocks of model 'shipped' at the shipped points of every default arc)."""
    ch = Characterizer(list(cells), corner, runner, netlist)
    ch.characterize()
    tables = ch.tables([grid])
    plan, points, owners = plan_evaluation(ch, tables, [grid], log=log)
    keep = [i for i, (_, kind) in enumerate(owners) if kind == "shipped"]
    results = ch.measure_points([points[i] for i in keep], "shipped index points")
    grouped: dict = {}
    for i, r in zip(keep, results):
        grouped.setdefault(owners[i][0], []).append(r)
    blocks = []
    for arc, rs in grouped.items():
        ev = Evals.from_results("shipped", rs)
        for t in TABLES:
            st = plan[arc].shipped[t]
            blocks.append(Block(arc, t, "shipped", len(st.index_1), "shipped", "shipped", "shipped",
                                ev.slew, ev.load, ev.values[t], st.values.ravel()))
    return ch, blocks


def per_cell(blocks) -> dict:
    """cell -> {'all': (n, median |err|, signed median), table: (...)}."""
    out: dict = {}
    for b in blocks:
        d = out.setdefault(kit.short_name(b.arc.cell), {})
        d.setdefault("all", []).append(b.err)
        d.setdefault(b.table, []).append(b.err)
    return {c: {k: _st(np.concatenate(v)) for k, v in d.items()} for c, d in out.items()}


def _st(e):
    return len(e), float(np.median(np.abs(e))), float(np.median(e))


def pin_caps(ch: Characterizer) -> list:
    """(cell, pin, ours, shipped) in library capacitance units."""
    rows = []
    shipped_path = kit.shipped_liberty(ch.corner.name)
    for cd in ch.cells.values():
        ref = shipped_cell(shipped_path, cd.name)
        for p in cd.circ.inputs:
            rows.append((kit.short_name(cd.name), p, cd.pin_caps[p]["capacitance"],
                         ref.pins.get(p, {}).get("capacitance")))
    return rows


def main(argv=None) -> int:
    from ..cli import CELLS
    ap = argparse.ArgumentParser(prog="piecegrid.extract.shipped", description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", type=Path, default=None, help="SPICE file of subckts (default: the kit's plain)")
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--cache", type=Path, default=Path("build/cache"))
    args = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        runner = Runner(Cache(args.cache / "results.sqlite"), jobs=args.jobs, progress=False)
        ch, blocks = compare(args.cells.split(","), args.corner, runner, args.netlist)
    except PiecegridError as exc:
        print(f"piecegrid: error: {exc}", file=sys.stderr)
        return 1
    label = str(args.netlist) if args.netlist else "kit plain netlist"
    print(f"# {label}, {args.corner}: shipped tables against ngspice at the shipped index points "
          f"(default arcs; side vectors chosen on {REFERENCE_GRID.name})")
    stats = per_cell(blocks)
    print("| cell | n | median all | cell_rise | cell_fall | rise_transition | fall_transition | signed median |")
    print("|---|---|---|---|---|---|---|---|")
    for c in sorted(stats):
        s = stats[c]
        print(f"| {c} | {s['all'][0]} | {100 * s['all'][1]:.1f} | "
              + " | ".join(f"{100 * s[t][1]:.1f}" for t in TABLES) + f" | {100 * s['all'][2]:+.1f} |")
    allerr = np.concatenate([b.err for b in blocks])
    print(f"| pooled | {len(allerr)} | {100 * np.median(np.abs(allerr)):.1f} | "
          + " | ".join(f"{100 * np.median(np.abs(np.concatenate([b.err for b in blocks if b.table == t]))):.1f}"
                       for t in TABLES) + f" | {100 * np.median(allerr):+.1f} |")
    print("\n| cell | pin | capacitance (pF) | shipped | diff |")
    print("|---|---|---|---|---|")
    for c, p, ours, ref in pin_caps(ch):
        diff = f"{100 * (ours / ref - 1):+.1f} %" if ref else "-"
        print(f"| {c} | {p} | {ours:.5f} | {ref if ref is None else f'{ref:.5f}'} | {diff} |")
    print(f"\nngspice points simulated in this run: {runner.simulated} in {runner.processes} processes, "
          f"{time.monotonic() - t0:.0f} s wall")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
