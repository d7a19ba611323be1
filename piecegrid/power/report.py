"""Power evidence for a cell set at one corner: the kit's shipped tables and fresh off-grid runs.

    python -m piecegrid.power.report --netlists plain,extracted -j 2 > reports/power-tt.md

Per netlist kind (the kit's plain netlists; Magic-extracted, C only, LVS-checked): the Characterizer
(logic, max_capacitance, pin capacitance, input pin energy, leakage per state), then fresh runs at
every shipped internal_power index point (7x7, every side vector of each related_pin/output pair,
their mean as the Liberty holds it) against the kit's tt tables; input pin tables and leakage per
state beside the kit's. On the plain netlists also: a 5x5 log/log library, read by OpenSTA with no
warning, and its internal_power lookups against fresh runs at off-grid points (check.py's error).
"""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from .. import kit, targets
from ..cache import Cache, default_folder
from ..characterize import Characterizer
from ..checks.sta import read_liberties
from ..errors import PiecegridError
from ..grid import Grid
from ..liberty.reader import shipped_cell
from ..library import write_grid
from ..runner import Runner
from . import check
from .leakage import cell_leakage

GRID = Grid(5, "log", "log")
OFFGRID_PER_PAIR = 6
TOLERANCE = targets.limit("internal_power")


def _pct(x) -> str:
    return f"{100 * x:.1f}"


def shipped_section(ch, rows) -> list[str]:
    out = ["| cell | points | rise_power median / worst | fall_power median / worst | cycle median / worst | "
           "heaviest load, worst edge |", "|---|---|---|---|---|---|"]
    pooled: dict = {}
    for name in ch.cells:
        mine = [r for r in rows if r.cell == name]
        cells = []
        for t in ("rise_power", "fall_power", "cycle"):
            e = np.abs(np.concatenate([r.errors for r in mine if r.table == t]))
            pooled.setdefault(t, []).append(e)
            cells.append(f"{_pct(np.median(e))} / {_pct(e.max())}")
        heavy = max(float(np.max(np.abs(r.errors.reshape(7, 7)[:, -1]))) for r in mine if r.table != "cycle")
        pooled.setdefault("heavy", []).append(np.array([heavy]))
        n = sum(r.errors.size for r in mine if r.table == "rise_power")
        out.append(f"| {kit.short_name(name)} | {n} | " + " | ".join(cells) + f" | {_pct(heavy)} |")
    cells = [f"{_pct(np.median(np.concatenate(pooled[t])))} / {_pct(np.concatenate(pooled[t]).max())}"
             for t in ("rise_power", "fall_power", "cycle")]
    out.append("| pooled | | " + " | ".join(cells) + f" | {_pct(np.concatenate(pooled['heavy']).max())} |")
    return out


def pin_section(ch) -> list[str]:
    out = ["| cell | pin | quiet side vectors | rise_power ours / shipped (pJ) | fall_power ours / shipped (pJ) |",
           "|---|---|---|---|---|"]
    got = check.shipped_pin_power(ch)
    for name, cd in ch.cells.items():
        for pin, pp in cd.pin_power.items():
            r = {t: (o, s) for n, p, t, o, s in got if n == name and p == pin}
            cells = [f"{np.median(r[t][0]):.5f} / " + (f"{np.median(r[t][1]):.5f}" if r[t][1] is not None else "none")
                     for t in ("rise_power", "fall_power")]
            out.append(f"| {kit.short_name(name)} | {pin} | {', '.join(pp.vectors)} | " + " | ".join(cells) + " |")
    return out


def leakage_section(ch) -> list[str]:
    out = ["| cell | states | ours / shipped: median, min, max | cell_leakage_power ours / shipped (nW) | "
           "share from VPB |", "|---|---|---|---|---|"]
    rows = check.shipped_leakage(ch)
    allr = []
    for name, cd in ch.cells.items():
        mine = [r for r in rows if r[0] == name]
        ratio = np.array([r[2] / r[5] for r in mine])
        allr.append(ratio)
        vpb = sum(r[4] for r in mine) / sum(r[2] for r in mine)
        ref = shipped_cell(kit.shipped_liberty(ch.corner.name), name).cell_leakage
        out.append(f"| {kit.short_name(name)} | {len(mine)} | {np.median(ratio):.2f}, {ratio.min():.2f}, "
                   f"{ratio.max():.2f} | {cell_leakage(cd.leakage):.5f} / {ref:.5f} | {100 * vpb:.0f} % |")
    a = np.concatenate(allr)
    out.append(f"| pooled | {a.size} | {np.median(a):.2f}, {a.min():.2f}, {a.max():.2f} | | |")
    return out


def offgrid_section(ch, out_dir: Path) -> list[str]:
    tables = ch.tables([GRID])[GRID]
    path = write_grid(ch, GRID, tables, out_dir)
    read_liberties([path])
    pts_of = check.offgrid_points(tables, OFFGRID_PER_PAIR)
    found = check.check_library(path, check.reference_runs(ch, pts_of), ch.header.nom_voltage, TOLERANCE)
    out = [f"{path.name}: read by OpenSTA with no error or warning.", "",
           f"| cell | groups over {100 * TOLERANCE:g} % | worst |", "|---|---|---|"]
    for name in ch.cells:
        mine = [f for f in found if f.cell == name]
        worst = max(mine, key=lambda f: f.worst)
        out.append(f"| {kit.short_name(name)} | {sum(f.failed for f in mine)} of {len(mine)} | {worst.line()} |")
    return out


def run(cells, corner: str, runner: Runner, kind: str, netlist: Path | None, out_dir: Path) -> list[str]:
    t0, n0 = time.monotonic(), runner.simulated
    ch = Characterizer(list(cells), corner, runner, netlist, kind=kind)
    ch.characterize()
    rows = check.shipped_power(ch)
    text = [f"## {kind} netlists, {corner}", "",
            "### Internal power against the kit's shipped tables (every shipped 7x7 index point, "
            "|error| in % with the floor 1/2 x 0.0005 pF x VDD^2)", ""]
    text += shipped_section(ch, rows)
    text += ["", "### Input pin internal power (pins with a side vector under which no output switches)", ""]
    text += pin_section(ch)
    text += ["", "### Leakage per state (VDD x (I(VPWR) + I(VPB)), gmin 1e-18 S)", ""]
    text += leakage_section(ch)
    if kind == "plain":
        text += ["", f"### {GRID.name} library against fresh off-grid runs ({OFFGRID_PER_PAIR} points per "
                 f"related_pin/output pair, every side vector)", ""]
        text += offgrid_section(ch, out_dir / kind)
    text += ["", f"ngspice points simulated for this set: {runner.simulated - n0}, "
             f"{time.monotonic() - t0:.0f} s wall", ""]
    return text


def main(argv=None) -> int:
    from ..cli import CELLS
    ap = argparse.ArgumentParser(prog="piecegrid.power.report", description=__doc__.splitlines()[0])
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--netlists", default="plain,extracted")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--cache", type=Path, default=default_folder())
    ap.add_argument("--out", type=Path, default=Path("build/power"))
    args = ap.parse_args(argv)
    cells = args.cells.split(",")
    try:
        runner = Runner(Cache(args.cache / "results.sqlite"), jobs=args.jobs, progress=True)
        text = [f"# Power at {args.corner}: piecegrid's own runs against the kit's shipped tables", "",
                f"`python -m piecegrid.power.report --netlists {args.netlists} -j {args.jobs}`; cells: "
                + ", ".join(cells) + ".", ""]
        for kind in args.netlists.split(","):
            netlist = None
            if kind == "extracted":
                from ..extract import LIBRARY_METHOD, extract_library
                netlist = extract_library(cells, LIBRARY_METHOD, args.out / "extracted",
                                          log=lambda m: print(m, file=sys.stderr))
            text += run(cells, args.corner, runner, kind, netlist, args.out)
    except PiecegridError as exc:
        print(f"piecegrid: error: {exc}", file=sys.stderr)
        return 1
    from ..provenance import this_run
    print(this_run().header())
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
