"""Command line: `piecegrid characterize`, `piecegrid study`, `piecegrid check`.

Any failure the user can act on (unknown cell, missing kit or tool, malformed
Liberty, a failed or unmeasurable ngspice run) is printed as one line naming the
thing, with a non-zero exit; nothing is left half-written.
"""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from . import __version__
from .errors import PiecegridError
from .grid import SIZES, Grid, all_grids, parse_spacing
from .runner import cores

CELLS = ("a21oi_1", "o2bb2a_2", "mux2i_1", "fa_1", "xnor2_4", "nand3b_1", "maj3_1", "clkinv_8",
         "buf_1", "nand2_1")   # ABC maps only with a buffer, an inverter and a 2-input gate: buf_1, clkinv_8, nand2_1


def _cells(text: str) -> list[str]:
    cells = [c.strip() for c in text.split(",") if c.strip()]
    if not cells:
        raise PiecegridError("--cells needs at least one cell name")
    return cells


def _common(p: argparse.ArgumentParser) -> None:
    p.add_argument("--corner", default="tt", help="process corner (tt; ss and ff read their own shipped header)")
    p.add_argument("-j", "--jobs", type=int, default=cores(),
                   help="ngspice processes at once (default: the core count, %(default)s here)")
    p.add_argument("--cache", type=Path, default=Path("build/cache"),
                   help="result cache folder; an interrupted run resumes from it (default: %(default)s)")
    p.add_argument("--no-cache", action="store_true", help="simulate every point afresh, keep nothing")
    p.add_argument("--netlist", type=Path, default=None,
                   help="SPICE file holding the cells' subckts (default: the kit's sky130_fd_sc_hd.spice)")
    p.add_argument("--header-liberty", type=Path, default=None,
                   help="Liberty whose header gives units and thresholds (default: the kit's for --corner)")
    p.add_argument("--quiet", action="store_true", help="no progress bars")


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="piecegrid", description=(
        "Characterise sky130_fd_sc_hd cells with ngspice into NLDM Liberty tables, and measure what a "
        "timer loses between and beyond the points of those tables."))
    p.add_argument("--version", action="version", version=__version__)
    sub = p.add_subparsers(dest="command", required=True)

    c = sub.add_parser("characterize", help="write one Liberty file for one grid",
                       description="Characterise CELLS on one grid and write DIR/<library name>.lib.")
    c.add_argument("--cells", required=True, type=_cells,
                   help="comma-separated cells, e.g. nand2_1,fa_1 (the sky130_fd_sc_hd__ prefix is optional)")
    c.add_argument("--size", type=int, default=7, help="points a side of every table (default: %(default)s)")
    c.add_argument("--spacing", default="log", type=parse_spacing,
                   help="SPACING_1[,SPACING_2]: index_1 (input_net_transition) and index_2 "
                        "(total_output_net_capacitance) spacing, each 'uniform' or 'log' (default: log)")
    c.add_argument("--out", type=Path, required=True, help="folder to write the Liberty into")
    c.add_argument("--name", default=None, help="library name (default: piecegrid_<corner>_<size>x<size>_<s1>_<s2>)")
    c.add_argument("--check", action="store_true",
                   help="also have OpenSTA read the result and Yosys map small designs with it")
    _common(c)

    s = sub.add_parser("study", help="the default job: the cell set at tt on all 12 grids, checks, report",
                       description="Characterise the cell set on every grid (sizes 5, 7, 9; uniform and log "
                                   "spacing of index_1 and index_2), write a Liberty per grid under OUT/liberty, "
                                   "check each with OpenSTA and Yosys, and write the report.")
    s.add_argument("--cells", type=_cells, default=list(CELLS), help="default: " + ",".join(CELLS))
    s.add_argument("--sizes", default=",".join(map(str, SIZES)),
                   help="table sizes to run (default: %(default)s)")
    s.add_argument("--out", type=Path, default=Path("build/study"), help="output folder (default: %(default)s)")
    s.add_argument("--reference", type=Path, default=Path("../shared/reference"),
                   help="folder of the reference text whose worked numbers are recomputed (default: %(default)s)")
    s.add_argument("--summary", type=Path, default=None,
                   help="where to write the short summary (default: reports/study-<corner>.md, with "
                        "reports/characterization-<corner>.md beside it, for the full default job; none otherwise)")
    _common(s)

    k = sub.add_parser("check", help="OpenSTA reads, Yosys maps: the tool acceptance of Liberty files")
    k.add_argument("liberty", nargs="+", type=Path)
    return p


def _runner(args):
    from .cache import Cache
    from .runner import Runner
    cache = Cache(None if args.no_cache else args.cache / "results.sqlite")
    return Runner(cache, jobs=max(1, args.jobs), progress=not args.quiet)


def check_libraries(paths: list[Path], log=print) -> None:
    from .checks import sta, yosys
    sta.read_liberties(paths)
    log(f"OpenSTA read {len(paths)} Liberty file(s): no error, no warning")
    for p in paths:
        missing = yosys.why_unmappable(p)
        if missing:
            n = yosys.read_only(p)
            log(f"Yosys read {p.name} ({n} cells); ABC not run: the library lacks {missing}")
            continue
        for top in yosys.DESIGNS:
            cells = yosys.map_design(p, top)
            log(f"Yosys mapped {top} with {p.name}: {sum(cells.values())} cells of {len(cells)} kinds")


def cmd_characterize(args) -> int:
    from .characterize import Characterizer
    from .library import write_grid
    t0 = time.monotonic()
    runner = _runner(args)
    ch = Characterizer(args.cells, args.corner, runner, args.netlist, args.header_liberty)
    ch.characterize()
    grid = Grid(args.size, *args.spacing)
    tables = ch.tables([grid])[grid]
    path = write_grid(ch, grid, tables, args.out, args.name)
    print(f"wrote {path} ({len(ch.cells)} cells, {len(tables)} arcs; {runner.simulated} ngspice points in "
          f"{runner.processes} processes, {time.monotonic() - t0:.0f} s)")
    if args.check:
        check_libraries([path])
    return 0


def cmd_study(args) -> int:
    from .study import run_study
    sizes = [int(x) for x in args.sizes.split(",") if x.strip()]
    bad = [n for n in sizes if n not in SIZES]
    if bad:
        raise PiecegridError(f"--sizes: {bad} not among {SIZES}")
    grids = [g for g in all_grids() if g.size in sizes]
    *_, summary, characterization = run_study(args.cells, args.corner, grids, _runner(args), args.out, args.netlist,
                            args.header_liberty, reference_dir=args.reference)
    target = args.summary
    default_job = list(args.cells) == list(CELLS) and sorted(sizes) == list(SIZES)
    if target is None and default_job:
        target = Path("reports") / f"study-{args.corner}.md"
    if target is not None:
        from .liberty.writer import write_atomic
        write_atomic(target, summary)
        print(f"wrote {target}")
        if default_job:       # what was measured, beside the summary (both short, both committed)
            write_atomic(target.with_name(f"characterization-{args.corner}.md"), characterization)
            print(f"wrote {target.with_name(f'characterization-{args.corner}.md')}")
    return 0


def cmd_check(args) -> int:
    check_libraries(args.liberty)
    return 0


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        return {"characterize": cmd_characterize, "study": cmd_study, "check": cmd_check}[args.command](args)
    except PiecegridError as exc:
        print(f"piecegrid: error: {exc}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("piecegrid: interrupted; finished batches are cached, rerun to resume", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
