"""Extracted (or plain) netlists against the kit's shipped tables, at the shipped index points.

    python -m piecegrid.extract.shipped --netlist build/extracted/extracted_c.spice -j 3
    python -m piecegrid.extract.shipped --corners tt,ss,ff --tracking reports/shipped-tracking.json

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
import json
import sys
import time
from pathlib import Path

import numpy as np

from ..cache import default_folder
from .. import kit
from ..cache import Cache
from ..characterize import TABLES, Characterizer
from ..compare import Evals
from ..errors import PiecegridError
from ..grid import Grid
from ..liberty.reader import shipped_cell
from ..runner import Runner
from ..study import default_arcs, plan_evaluation, shipped_blocks

REFERENCE_GRID = Grid(9, "log", "log")


def compare(cells, corner: str, runner: Runner, netlist: Path | None, grid: Grid = REFERENCE_GRID, log=print,
            every: int = 1):
    """(characterizer, blocks of model "shipped": each default group against the largest of its side vectors).

    every: keep every n-th shipped index on each axis (first and last of a 7-point axis with 3), for a
    cheaper sample of the same comparison."""
    ch = Characterizer(list(cells), corner, runner, netlist)
    ch.characterize()
    tables = ch.tables([grid])
    plan, points, owners = plan_evaluation(ch, tables, [grid], log=log)
    keep, seen = [], {}
    for i, (arc, kind) in enumerate(owners):
        if kind != "shipped":
            continue
        k = seen[arc] = seen.get(arc, -1) + 1          # shipped points run index_1-major
        a, b = divmod(k, len(plan[arc].shipped["cell_rise"].index_2))
        if a % every == 0 and b % every == 0:
            keep.append(i)
    results = ch.measure_points([points[i] for i in keep], "shipped index points")
    grouped: dict = {}
    for i, r in zip(keep, results):
        grouped.setdefault(owners[i][0], []).append(r)
    for arc, rs in grouped.items():
        plan[arc].evals["shipped"] = Evals.from_results("shipped", rs)
    # the shipped default group against the largest of its side vectors at each point (study.shipped_blocks)
    blocks = shipped_blocks({a: ae for a, ae in plan.items() if "shipped" in ae.evals}, default_arcs(tables, [grid]),
                            every)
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


def report(label: str, corner: str, ch: Characterizer, blocks, runner: Runner, t0: float) -> None:
    print(f"# {label}, {corner}: shipped tables against ngspice at the shipped index points "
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
    print(f"\nngspice points simulated so far: {runner.simulated} in {runner.processes} processes, "
          f"{time.monotonic() - t0:.0f} s wall\n")


def write_tracking(path: Path, kind: str, by_corner: dict, command: str) -> dict:
    """Merge one netlist kind's corner factors (and the raw and tracked medians) into the JSON at path."""
    from .. import tracking
    from ..liberty.writer import write_atomic
    record = json.loads(path.read_text()) if path.exists() else {}
    record["doc"] = tracking.__doc__.split("\n\n")[0].replace("\n", " ")
    record.setdefault("commands", {})[kind] = command
    f = tracking.factors(by_corner)
    record.setdefault("factors", {})[kind] = f
    med = record.setdefault("medians", {}).setdefault(kind, {})
    for corner, blocks in by_corner.items():
        med[corner] = {t: {"raw": float(np.median(tracking.tracked_errors(blocks, t, 1.0))),
                           "tracked": float(np.median(tracking.tracked_errors(blocks, t, f[corner][t])))}
                       for t in TABLES}
    from ..provenance import from_record, this_run, with_header
    record.setdefault("runs", {})[kind] = this_run(command).record()
    # the record holds each netlist kind's own run; as a whole it is as old as its oldest
    oldest = min(record["runs"].values(), key=lambda r: r["date"])
    record["run"] = oldest
    write_atomic(path, json.dumps(record, indent=1, sort_keys=True) + "\n")
    write_atomic(path.with_suffix(".md"), with_header(tracking_report(record), from_record(oldest, str(path))))
    return f


def tracking_report(record: dict) -> str:
    """The committed JSON as a short table: corner x netlist kind x table, raw median, k, median after k."""
    from ..targets import shipped_median
    lines = ["# The shipped tables at every corner, raw (the gate) and after corner tracking (a diagnosis)", "",
             "Written with reports/shipped-tracking.json by (" + "; ".join(
                 f"{k}: `{c}`" for k, c in sorted(record["commands"].items())) + "). Median |error| of the "
             "kit's shipped tables against this project's ngspice at the shipped 7x7 index points of every "
             "default arc of the ten cells. The bound is read on the raw median; k and the median after k "
             "(piecegrid/tracking.py) say how much of it a corner-wide factor would explain, and are applied "
             "to no gate.", "",
             "| netlists | corner | table | raw median | bound | k (diagnosis) | median after k (diagnosis) |",
             "|---|---|---|---|---|---|---|"]
    for kind in ("plain", "extracted"):
        bound = shipped_median(kind)
        for corner in ("tt", "ss", "ff"):
            med = record.get("medians", {}).get(kind, {}).get(corner)
            if not med:
                continue
            for t in TABLES:
                raw = med[t]["raw"]
                lines.append(f"| {kind} | {corner} | {t} | {100 * raw:.1f} % | "
                             f"{'holds' if raw <= bound else 'MISSED'} (≤ {100 * bound:.0f} %) | "
                             f"{record['factors'][kind][corner][t]:.3f} | {100 * med[t]['tracked']:.1f} % |")
    lines += ["", "Per cell k (its own shipped/ngspice ratio at the corner over the same at tt):", "",
              "| netlists | corner | cell | " + " | ".join(TABLES) + " |", "|---|---|---|---|---|---|---|"]
    for kind in ("plain", "extracted"):
        for corner in ("ss", "ff"):
            cells = record.get("factors", {}).get(kind, {}).get(corner, {}).get("cells", {})
            for c in sorted(cells):
                lines.append(f"| {kind} | {corner} | {c} | " + " | ".join(f"{cells[c][t]:.3f}" for t in TABLES) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    from ..cli import CELLS
    ap = argparse.ArgumentParser(prog="piecegrid.extract.shipped", description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", type=Path, default=None, help="SPICE file of subckts (default: the kit's plain)")
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--corners", "--corner", default="tt", help="comma-separated corners (default: %(default)s)")
    ap.add_argument("--tracking", type=Path, default=None,
                    help="write the corner tracking factors (needs tt among --corners) into this JSON")
    ap.add_argument("--every", type=int, default=1, help="every n-th shipped index a side (default: all)")
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--cache", type=Path, default=default_folder())
    args = ap.parse_args(argv)
    t0 = time.monotonic()
    corners = args.corners.split(",")
    label = str(args.netlist) if args.netlist else "kit plain netlist"
    by_corner = {}
    try:
        runner = Runner(Cache(args.cache / "results.sqlite"), jobs=args.jobs, progress=False)
        for corner in corners:
            ch, blocks = compare(args.cells.split(","), corner, runner, args.netlist, every=args.every)
            report(label, corner, ch, blocks, runner, t0)
            by_corner[corner] = blocks
        if args.tracking:
            kind = "extracted" if args.netlist else "plain"
            command = "python -m piecegrid.extract.shipped " + " ".join(argv if argv is not None else sys.argv[1:])
            f = write_tracking(args.tracking, kind, by_corner, command)
            print(f"corner tracking k ({kind}; shipped/ngspice at the corner over the same at tt, pooled median):")
            for corner in corners:
                print(f"  {corner}: " + ", ".join(f"{t} {f[corner][t]:.3f}" for t in TABLES))
            print(f"wrote {args.tracking}")
    except (PiecegridError, ValueError) as exc:
        print(f"piecegrid: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
