"""Command line: `piecegrid characterize`, `study`, `check`, `verify`, `extract`, `coverage`, `design`, `unmet`.

Any failure the user can act on (unknown cell, missing kit or tool, malformed
Liberty, a failed or unmeasurable ngspice run) is printed as one line naming the
thing, with a non-zero exit; nothing is left half-written.

Everything that can be checked without a simulator is checked before the first
ngspice process starts: the options (argparse `type=` functions raise
ArgumentTypeError, which the parser prints as one line), where results will go
(--out, --cache, an existing library of another cell set), the header's units and
every cell (known, combinational, with timing, no tri-state output).
"""

from __future__ import annotations

import argparse
import json
import re
import signal
import sys
import tempfile
import time
from pathlib import Path

from .cache import default_folder
from . import __version__, interrupt, kit
from .errors import PiecegridError
from .grid import SIZE_MAX, SIZES, Grid, all_grids, check_size, parse_spacing
from .runner import cores

CORNERS = ("tt", "ss", "ff")
NETLISTS = ("plain", "extracted")
CELLS = ("a21oi_1", "o2bb2a_2", "mux2i_1", "fa_1", "xnor2_4", "nand3b_1", "maj3_1", "clkinv_8",
         "buf_1", "nand2_1")   # ABC maps only with a buffer, an inverter and a 2-input gate: buf_1, clkinv_8, nand2_1


class Parser(argparse.ArgumentParser):
    """argparse, but a usage error is one line, `piecegrid: error: ...`, exit 2."""

    def error(self, message):
        m = re.match(r"argument ([^:]+): (.*)", message, re.S)
        if m and m.group(2).startswith(tuple(m.group(1).split("/"))):
            message = m.group(2)         # our own checks already name the option
        self.exit(2, f"piecegrid: error: {one_line(message)}\n")


def one_line(text: str) -> str:
    return " ".join(str(text).split())


def _typed(check):
    """An argparse `type=` from a checker that raises PiecegridError (argparse catches only its own kind)."""
    def convert(text):
        try:
            return check(text)
        except PiecegridError as exc:
            raise argparse.ArgumentTypeError(str(exc)) from None
    convert.__name__ = check.__name__.strip("_")
    return convert


def _int(text: str, what: str) -> int:
    try:
        return int(text)
    except ValueError:
        raise PiecegridError(f"{what} '{text}' is not a whole number") from None


@_typed
def _cells(text: str) -> list[str]:
    from .kit import full_name
    cells = [c.strip() for c in text.split(",")]
    if not any(cells):
        raise PiecegridError(f"--cells '{text}': needs at least one cell name")
    if not all(cells):
        raise PiecegridError(f"--cells '{text}': an empty name between commas")
    seen: dict[str, str] = {}
    for c in cells:
        if full_name(c) in seen:
            raise PiecegridError(f"--cells '{text}': {full_name(c)} is given twice")
        seen[full_name(c)] = c
    return cells


@_typed
def _spacing(text: str) -> tuple[str, str]:
    return parse_spacing(text)


@_typed
def _size(text: str) -> int:
    n = _int(text, "--size")
    check_size(n)
    return n


@_typed
def _sizes(text: str) -> list[int]:
    sizes = [_int(x.strip(), "--sizes item") for x in text.split(",")]
    bad = [n for n in sizes if n not in SIZES]
    if bad:
        raise PiecegridError(f"--sizes '{text}': {', '.join(map(str, bad))} not among {', '.join(map(str, SIZES))}")
    return sizes


def _choices(option: str, known: tuple[str, ...]):
    @_typed
    def parse(text: str) -> list[str]:
        items = [x.strip() for x in text.split(",")]
        bad = [x for x in items if x not in known]
        if bad or not items:
            raise PiecegridError(f"{option} '{text}': want a comma-separated list of {', '.join(known)}")
        return list(dict.fromkeys(items))
    return parse


@_typed
def _corner(text: str) -> str:
    return kit.corner(text).name           # an unknown corner is a bad option: exit 2, like the others


class _NotHere(argparse.Action):
    """An option another command takes, refused in one line that names the one to use."""

    def __init__(self, option_strings, dest, instead: str, **kw):
        self.instead = instead
        super().__init__(option_strings, dest, nargs=1, **kw)

    def __call__(self, parser, namespace, values, option_string=None):
        parser.error(f"{option_string}: {self.instead}")


@_typed
def _jobs(text: str) -> int:
    n = _int(text, "-j")
    if n < 1:
        raise PiecegridError(f"-j {n}: at least 1 ngspice process")
    return n


@_typed
def _index(text: str) -> list[float]:
    try:
        values = [float(x) for x in text.split(",")]
    except ValueError:
        raise PiecegridError(f"--constraint-index '{text}': comma-separated numbers (ns)") from None
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
        raise PiecegridError(f"--constraint-index '{text}': at least two positive values, increasing")
    return values


_NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.+-]*")


@_typed
def _name(text: str) -> str:
    # the library name is also the file name: no quotes, blanks or path separators
    if not _NAME.fullmatch(text) or len(text) > 200:
        raise PiecegridError(f"--name '{text}': a library name is letters, digits and _ . + - "
                             f"(not first: . + -), at most 200 characters")
    if text.endswith(".lib") and not _NAME.fullmatch(text[:-len(".lib")]):
        raise PiecegridError(f"--name '{text}': a file name ending .lib needs a library name before it")
    return text


def library_file(out: Path, name: str) -> Path:
    """Where `--name NAME` writes: OUT/NAME.lib, or OUT/NAME when NAME already ends in .lib (the library group
    is then named without it)."""
    return Path(out) / (name if name.endswith(".lib") else f"{name}.lib")


def _writable_dir(path: Path, what: str) -> None:
    """Refuse now, not after the simulation, a folder that cannot hold the results."""
    path = Path(path)
    if path.exists() and not path.is_dir():
        raise PiecegridError(f"{what} {path}: exists and is not a folder")
    probe = path
    while not probe.exists():          # the nearest folder that exists must let us create the rest
        if probe.parent == probe:
            break
        probe = probe.parent
    if not probe.is_dir():
        raise PiecegridError(f"{what} {path}: {probe} is a file, not a folder")
    try:
        with tempfile.TemporaryFile(dir=probe):   # O_TMPFILE on Linux: no name appears in the folder
            pass
    except OSError as exc:
        raise PiecegridError(f"{what} {path}: cannot write in {probe} ({exc.strerror})") from None


def _cells_in(liberty: Path) -> set[str]:
    try:
        text = liberty.read_text(errors="replace")
    except OSError as exc:
        raise PiecegridError(f"cannot read {liberty}: {exc.strerror}") from None
    from .liberty.text import cell_names
    return set(cell_names(text))


def _no_other_cell_set(target: Path, cells: list[str], force: bool, what: str) -> None:
    """Two cell sets written to one place must not silently overwrite each other."""
    from .kit import full_name
    if force or not target.exists():
        return
    if target.is_dir():
        raise PiecegridError(f"{what} {target} is a folder")
    want = {full_name(c) for c in cells}
    have = _cells_in(target) if target.suffix == ".lib" else _recorded_cells(target)
    if have != want:
        from .kit import short_name
        raise PiecegridError(
            f"{target} already holds another cell set ({', '.join(sorted(map(short_name, have))) or 'no cells'}); "
            f"use another --out{' or --name' if what == 'library' else ''}, or --force to overwrite it")


def _recorded_cells(record: Path) -> set[str]:
    import json
    try:
        return set(json.loads(record.read_text()).get("cells", {}))
    except (OSError, ValueError, AttributeError):
        return set()


def _preflight(args):
    """Everything checkable before a simulator runs: cells, header, kit, tools, where results go.

    Returns the Characterizer, still without a runner (so no cache is opened before this passes).
    """
    from .characterize import Characterizer
    if args.netlist is not None and not args.netlist.is_file():
        raise PiecegridError(f"--netlist {args.netlist}: no such file")
    if args.header_liberty is not None and not args.header_liberty.is_file():
        raise PiecegridError(f"--header-liberty {args.header_liberty}: no such file")
    # corner, cells (known, with timing, combinational, no tri-state output), netlist, header, kit, ngspice;
    # the Characterizer does all of it before its first simulation, and nothing here runs one
    ch = Characterizer(args.cells, args.corner, None, args.netlist, args.header_liberty)
    if getattr(args, "netlist_kind", "plain") == "extracted" and args.netlist is None:
        from .extract.flow import mag_file      # what the extraction needs, before anything runs
        kit.require_tool("magic")
        kit.require_tool("netgen")
        for c in args.cells:
            mag_file(c)
    _writable_dir(args.out, "--out")
    if not args.no_cache:
        if args.cache.exists() and not args.cache.is_dir():
            raise PiecegridError(f"--cache {args.cache}: exists and is not a folder")
        _writable_dir(args.cache, "--cache")
        db = args.cache / "results.sqlite"
        if db.exists() and not db.is_file():
            raise PiecegridError(f"--cache {args.cache}: {db.name} there is not a file")
    return ch


def _common(p: argparse.ArgumentParser, corner: bool = True) -> None:
    if corner:
        p.add_argument("--corner", default=None, type=_corner,
                       help="process corner: tt (default), ss or ff, each with its own shipped header "
                            "(supply, temperature, thresholds)")
    p.add_argument("-j", "--jobs", type=_jobs, default=cores(),
                   help="ngspice processes at once, 1 or more (default: the cores this process may run on, "
                        "%(default)s here; `taskset -c 2,3 piecegrid ...` shares a machine)")
    p.add_argument("--cache", type=Path, default=default_folder(),
                   help="result cache folder; an interrupted run resumes from it (default: %(default)s)")
    p.add_argument("--no-cache", action="store_true", help="simulate every point afresh, keep nothing")
    p.add_argument("--netlist", type=Path, default=None,
                   help="SPICE file holding the cells' subckts (default: the kit's sky130_fd_sc_hd.spice; characterize: "
                        "see --netlist-kind)")
    p.add_argument("--header-liberty", type=Path, default=None,
                   help="Liberty whose header gives units and thresholds (default: the kit's for --corner)")
    p.add_argument("--quiet", action="store_true", help="no progress bars")
    p.add_argument("--force", action="store_true",
                   help="overwrite results of another cell set already in --out (refused otherwise); with "
                        f"characterize, also allow --size above {SIZE_MAX}")


def _run_options(p) -> None:
    """-j, --cache, --no-cache, --quiet of a command that runs ngspice through the cache (design, verify)."""
    p.add_argument("-j", "--jobs", type=_jobs, default=cores(), help="ngspice processes at once (default: %(default)s)")
    p.add_argument("--cache", type=Path, default=default_folder(), help="result cache folder (default: %(default)s)")
    p.add_argument("--no-cache", action="store_true", help="simulate every point afresh, keep nothing")
    p.add_argument("--quiet", action="store_true", help="no progress bars")


def parser() -> argparse.ArgumentParser:
    p = Parser(prog="piecegrid", description=(
        "Characterise sky130_fd_sc_hd cells with ngspice into NLDM Liberty tables, and measure what a "
        "timer loses between and beyond the points of those tables."))
    p.add_argument("--version", action="version", version=__version__)
    sub = p.add_subparsers(dest="command", required=True)

    c = sub.add_parser("characterize", help="characterise cells (Magic-extracted by default) into one Liberty file",
                       description="Characterise CELLS on one grid (or each on its certified release grid) and write "
                                   "OUT/<library name>.lib; by default on Magic-extracted, LVS-checked netlists "
                                   "(--netlist-kind plain: the kit's schematic netlists).")
    which = c.add_mutually_exclusive_group(required=True)
    which.add_argument("--cells", type=_cells,
                       help="comma-separated cells, e.g. nand2_1,fa_1 (the sky130_fd_sc_hd__ prefix is optional)")
    which.add_argument("--cells-from-netlist", type=Path, metavar="VERILOG",
                       help="every cell kind a gate-level Verilog netlist instantiates; cells without timing "
                            "(fill, decap, tap, diode) are skipped and named")
    c.add_argument("--skip-unsupported", action="store_true",
                   help="with --cells-from-netlist: characterise the cells piecegrid supports and name the others "
                        "(sequential, tri-state) instead of refusing the netlist")
    c.add_argument("--size", type=_size, default=7,
                   help=f"points a side of every table, 2 to {SIZE_MAX}; more only with --force "
                        f"(default: %(default)s)")
    c.add_argument("--spacing", default="log", type=_spacing,
                   help="SPACING_1[,SPACING_2]: index_1 (input_net_transition) and index_2 "
                        "(total_output_net_capacitance) spacing, each 'uniform' or 'log' (default: log)")
    c.add_argument("--out", type=Path, required=True, help="folder to write the Liberty into")
    c.add_argument("--name", default=None, type=_name,
                   help="library name, also the file name: NAME.lib, or NAME itself when it ends in .lib (default: "
                        "piecegrid_<corner>_<size>x<size>_<s1>_<s2>); a file of that name holding another cell set "
                        "is not overwritten without --force")
    c.add_argument("--constraint-index", type=_index, default=None,
                   help="flip-flops: index values (ns) of both axes of the setup, hold and pulse-width tables, "
                        "comma separated, increasing (default: --size points, at most 5, spaced as index_1)")
    c.add_argument("--release", action="store_true",
                   help="combinational cells on their certified release grid (the smallest table, regular or "
                        "optimised, within 5 %% of fresh ngspice runs: certify.py), not on --size/--spacing, "
                        "which then set the flip-flops' grid only")
    c.add_argument("--check", action="store_true",
                   help="also have OpenSTA read the result and Yosys map small designs with it")
    c.add_argument("--netlist-kind", choices=NETLISTS[::-1], default="extracted",
                   help="extracted (default): the cells' layouts Magic-extracted (C only) and LVS-checked against "
                        "the kit's netlists by `piecegrid extract` (kept in CACHE/extracted, or the run's temporary "
                        "folder with --no-cache), as a library engineer characterises post-layout; plain: the kit's "
                        "schematic netlists, no parasitics. With --netlist, the kind that file holds (nothing is "
                        "extracted). The library's name (piecegrid_<corner>_extracted_...) and header comment say which")
    _common(c)

    s = sub.add_parser("study", help="the default job: the cell set at every corner (tt, ss, ff), plain and "
                                     "extracted netlists, all 12 grids, checks, report",
                       description="Characterise the cell set on every grid (sizes 5, 7, 9; uniform and log "
                                   "spacing of index_1 and index_2), write a Liberty per grid under OUT/liberty, "
                                   "check each with OpenSTA and Yosys, and write the report.")
    s.add_argument("--cells", type=_cells, default=list(CELLS), help="default: " + ",".join(CELLS))
    s.add_argument("--sizes", type=_sizes, default=list(SIZES),
                   help="table sizes to run, from " + ",".join(map(str, SIZES)) + " (default: all)")
    s.add_argument("--corners", type=_choices("--corners", CORNERS), default=list(CORNERS),
                   help="corners to run, from " + ",".join(CORNERS) + " (default: all; --corners tt runs tt only)")
    s.add_argument("--corner", action=_NotHere, instead="study takes --corners (a list: --corners tt), not --corner",
                   help=argparse.SUPPRESS)
    s.set_defaults(corner=None)
    s.add_argument("--netlists", type=_choices("--netlists", NETLISTS), default=list(NETLISTS),
                   help="netlist kinds: plain (the kit's netlists) and extracted (Magic, LVS-checked) "
                        "(default: both)")
    s.add_argument("--out", type=Path, default=Path("build/study"),
                   help="output folder: OUT/liberty holds every Liberty, OUT/<corner>[_extracted] each set's "
                        "report, errors.csv and plots (default: %(default)s)")
    s.add_argument("--reference", type=Path, default=Path("../shared/reference"),
                   help="folder of the reference text whose worked numbers are recomputed (default: %(default)s)")
    s.add_argument("--summary", type=Path, default=None,
                   help="where to write the short summary (default: reports/study-<corner>.md, with "
                        "reports/characterization-<corner>.md beside it, for the full default job; none otherwise)")
    _common(s, corner=False)

    v = sub.add_parser("coverage", help="how many of the kit's cells piecegrid characterises, and why not the others",
                       description="Put every cell of the kit's shipped Liberty through the checks `characterize` "
                                   "makes before simulating; print the counts and the reasons for refusal.")
    v.add_argument("--corner", default="tt", type=_corner, help="whose shipped Liberty lists the cells (default: %(default)s)")
    v.add_argument("--out", type=Path, default=None, help="also write the report (markdown) to this file")

    g = sub.add_parser("design", help="time a routed design with the kit's Liberty and with piecegrid's; SPICE referee",
                       description="OpenSTA on VERILOG + SPEF + SDC twice (the kit's shipped Liberty; piecegrid's "
                                   "--liberty, which must hold every timed cell the netlist uses: no table is borrowed from the kit), "
                                   "the differences per endpoint and along the worst paths, and the "
                                   "worst setup and hold paths simulated at transistor level in ngspice.")
    g.add_argument("--verilog", type=Path, required=True, help="gate-level netlist (e.g. ORFS 6_final.v)")
    g.add_argument("--spef", type=Path, required=True, help="its parasitics (6_final.spef)")
    g.add_argument("--sdc", type=Path, required=True, help="its constraints (6_final.sdc)")
    g.add_argument("--liberty", type=Path, required=True,
                   help="piecegrid's library of the netlist's cells (characterize --cells-from-netlist)")
    g.add_argument("--out", type=Path, default=Path("build/design"),
                   help="folder for the decks, plots and report.md (default: %(default)s)")
    g.add_argument("--report", type=Path, default=None, help="also write the report here (e.g. reports/gcd-tt.md)")
    g.add_argument("--paths", type=int, default=5, help="worst setup paths compared stage by stage (default: 5)")
    g.add_argument("--corner", default=None, type=_corner, help="corner of both libraries and of the referee (default: tt)")
    g.add_argument("--netlist", type=Path, default=None,
                   help="SPICE file of the cells' subckts the referee simulates (default: the kit's plain netlists; "
                        "e.g. the Magic extraction piecegrid's library was characterised on)")
    _run_options(g)

    u = sub.add_parser("unmet", help="the one list of what is not met or not built yet",
                       description="Print every figure not yet met and every part of the mission not built yet, one "
                                   "row each (what, target, measured, where, the run that measured it, reason), read "
                                   "from the committed run records under reports/ and the register of targets "
                                   "(piecegrid/targets.toml). A missing or garbled record is an error.")
    u.add_argument("--release", action="store_true",
                   help="exit 1 while the list holds a row (no release is cut then)")
    u.add_argument("--reports", type=Path, default=None, help="folder of the run records (default: the repository's reports/)")
    u.add_argument("--register", type=Path, default=None,
                   help="register of targets (default: piecegrid/targets.toml)")

    f = sub.add_parser("verify", help="a Liberty (any: piecegrid's, the kit's shipped one) against fresh ngspice runs",
                       description="Compare the timing tables (both edges, timing_sense), output internal_power "
                                   "tables and flip-flop clock->Q, setup and hold tables of CELLS in LIB with fresh "
                                   "ngspice runs of piecegrid's own decks, at the tables' index points and at the "
                                   "centre of every index cell; print the worst error per cell, arc and table, where "
                                   "it is, and exit 1 when one is over its limit (piecegrid/targets.toml: "
                                   "release_worst for times, internal_power for energies).")
    f.add_argument("liberty", type=Path, metavar="LIB", help="the Liberty file to check")
    f.add_argument("--cells", type=_cells, required=True,
                   help="comma-separated cells of LIB to check (the sky130_fd_sc_hd__ prefix is optional)")
    f.add_argument("--points", choices=("both", "index", "off"), default="both",
                   help="index: the tables' index points; off: the centre of every index cell; both (default)")
    f.add_argument("--report", type=Path, default=None,
                   help="also write the table (markdown, its first line naming this run) to this file")
    f.add_argument("--corner", default=None, type=_corner, help="corner whose models, supply, temperature and thresholds the runs "
                                                  "use: tt (default), ss or ff")
    f.add_argument("--netlist", type=Path, default=None,
                   help="SPICE file of the cells' subckts the runs simulate (default: the kit's plain netlists; e.g. "
                        "the Magic extraction LIB was characterised on)")
    _run_options(f)

    k = sub.add_parser("check", help="OpenSTA reads, Yosys maps: the tool acceptance of Liberty files",
                       description="Have OpenSTA read each Liberty file (no error, no warning, every cell) and Yosys "
                                   "import it and map small designs with it.")
    k.add_argument("liberty", nargs="+", type=Path, help="Liberty files to check")

    x = sub.add_parser("extract", help="Magic-extract cells into one SPICE file for --netlist, LVS-checked",
                       description="Extract CELLS from the kit's layouts with Magic (C only, or R and C), check each "
                                   "against the kit's plain netlist with Netgen LVS, and write OUT/extracted_<method>.spice.")
    xw = x.add_mutually_exclusive_group()
    xw.add_argument("--cells", type=_cells, default=list(CELLS), help="default: " + ",".join(CELLS))
    xw.add_argument("--cells-from-netlist", type=Path, metavar="VERILOG",
                    help="every cell kind a gate-level Verilog netlist instantiates that piecegrid characterises "
                         "(cells without timing, and those it does not characterise yet, are named and left out)")
    x.add_argument("--method", choices=("c", "rc"), default="c",
                   help="c: capacitance only; rc: resistance and capacitance (default: %(default)s)")
    x.add_argument("--out", type=Path, default=Path("build/extracted"), help="output folder (default: %(default)s)")
    return p


def _runner(args, gate=None, tag: str = ""):
    from .cache import Cache
    from .runner import Runner
    cache = Cache(None if args.no_cache else args.cache / "results.sqlite")
    return Runner(cache, jobs=args.jobs, progress=not args.quiet, gate=gate, tag=tag)


def check_libraries(paths: list[Path], log=print) -> None:
    """OpenSTA reads each file (no error, no warning) and Yosys imports it; both must hold every cell
    of the file. Yosys/ABC then maps small designs with it where ABC can."""
    from .checks import sta, yosys
    from .liberty.reader import read_library
    for p in map(Path, paths):
        parsed = read_library(p)
        n = len(parsed[0].get_groups("cell"))       # cell groups in the file, a name given twice counted twice
        if n == 0:
            raise PiecegridError(f"{p}: the library holds no cell")
        counts = sta.cell_counts(sta.read_liberties([p]))
        read = sum(counts.values())
        if read != n:
            raise PiecegridError(f"OpenSTA on {p.name}: read {read} cells, the file holds {n}")
        imported = yosys.read_only(p)
        if imported != n:
            raise PiecegridError(f"Yosys on {p.name}: imported {imported} cell types, the file holds {n}")
        log(f"OpenSTA read {p.name}: {read} of {n} cells, no error, no warning; Yosys imported {imported}")
        missing = yosys.why_unmappable(p, parsed)
        if missing:
            log(f"Yosys/ABC not run on {p.name}: the library lacks {missing}")
            continue
        for top in yosys.DESIGNS:
            cells = yosys.map_design(p, top)
            log(f"Yosys mapped {top} with {p.name}: {sum(cells.values())} cells of {len(cells)} kinds")


def netlist_cells(path: Path, corner: str, skip_unsupported: bool, log=print) -> list[str]:
    """The cell kinds of a gate-level netlist that piecegrid characterises; the others named.

    Cells without timing are skipped; a cell piecegrid refuses (sequential, tri-state, ...) fails
    the netlist unless skip_unsupported; a cell that is not in the kit always does."""
    from . import coverage, verilog
    if not path.is_file():
        raise PiecegridError(f"--cells-from-netlist {path}: no such file")
    kinds = verilog.read(path).cell_kinds()
    if not kinds:
        raise PiecegridError(f"{path}: no cell instance")
    for c in kinds:
        kit.lef_macro(c)                      # unknown cell: an error naming it
    verdicts = [coverage.verdict(c, corner) for c in sorted(kinds)]
    skipped = [v for v in verdicts if not v.timed]
    refused = [v for v in verdicts if v.timed and not v.supported]
    log(f"{path.name}: {len(kinds)} cell kinds, {sum(kinds.values())} instances; "
        f"skipped, no timing: {', '.join(kit.short_name(v.cell) for v in skipped) or 'none'}")
    if refused and not skip_unsupported:
        raise PiecegridError(f"{path.name} uses {len(refused)} cells piecegrid does not characterise yet: "
                             + "; ".join(v.message for v in refused) + " (--skip-unsupported characterises the rest)")
    for v in refused:
        log(f"not characterised: {v.message}")
    return [kit.short_name(v.cell) for v in verdicts if v.supported]


def cmd_characterize(args) -> int:
    args.corner = args.corner or "tt"
    if args.cells_from_netlist is not None:
        args.cells = netlist_cells(args.cells_from_netlist, args.corner, args.skip_unsupported)
    elif args.skip_unsupported:
        raise PiecegridError("--skip-unsupported goes with --cells-from-netlist")
    from .library import library_name, write_grid
    t0 = time.monotonic()
    grid = Grid(args.size, *args.spacing)
    ch = _preflight(args)
    from .characterize import set_tag
    tag = set_tag(args.corner, args.netlist_kind)
    default = f"piecegrid_{tag}_release" if args.release else library_name(tag, grid)
    target = library_file(args.out, args.name or default)
    _no_other_cell_set(target, args.cells, args.force, "library")
    netlist_note = ""
    if args.netlist_kind == "extracted" and args.netlist is None:
        # post-layout by default: the cells Magic-extracted and LVS-checked (piecegrid extract), then characterised
        from .characterize import Characterizer
        from .extract import LIBRARY_METHOD, extract_library
        where = kit.run_folder() / "extracted" if args.no_cache else args.cache / "extracted"
        netlist = extract_library(args.cells, LIBRARY_METHOD, where)
        ch = Characterizer(args.cells, args.corner, None, netlist, args.header_liberty, kind="extracted")
        netlist_note = (f"Netlists: the cells' layouts Magic-extracted (C only) and LVS-checked against the kit's "
                        f"netlists by piecegrid extract ({netlist.name}).\n")
    elif args.netlist_kind != "plain":
        ch.kind = args.netlist_kind
    if args.size > SIZE_MAX:         # only with --force (main() refuses it otherwise)
        print(f"piecegrid: warning: --size {args.size}: {args.size ** 2} ngspice points per arc and side vector "
              f"(more than {SIZE_MAX} a side is rarely worth it)",
              file=sys.stderr)
    ch.runner = runner = _runner(args)
    ch.characterize()
    release = None
    if args.release:
        # every combinational cell on its certified release grid (certify.py, as the study chooses it)
        from .certify import Certifier
        release = Certifier(ch, [a for cd in ch.cells.values() for a in cd.arcs], all_grids()).run()
        tables = [at for r in release.values() for at in r.tables]
    else:
        tables = ch.tables([grid])[grid]
    if ch.flops:
        from .sequential.flop import characterize as characterize_flops
        characterize_flops(ch.flops, runner, grid, constraint_index=args.constraint_index)
    from .library import cost_note
    if release is not None:
        from .study import write_release
        note = netlist_note + cost_note(runner)
        if ch.flops:
            # the flops are not certified: say which grid they are on
            f = next(iter(ch.flops.values()))
            (i1, i2), (k1, _) = f.cq_index, f.constraint_index
            note = (f"Flip-flops and latches (not certified): CLK->Q on {len(i1)}x{len(i2)} "
                    f"({grid.spacing_1}/{grid.spacing_2}), "
                    f"constraints and pulse widths on {len(k1)} clock x {len(k1)} data slews.\n" + note)
        from .gates import cell_verdicts, decide
        decision = decide(list(release), cell_verdicts(release))
        for line in decision.lines():
            print(f"piecegrid: warning: {line}; not written", file=sys.stderr)
        if not decision.kept and not ch.flops:
            raise PiecegridError(f"no cell certified: nothing to write to {target}")
        path = write_release(ch, release, target, target.stem, note, list(ch.flops.values()), cells=decision.kept)
        tables = [at for c in decision.kept for at in release[c].tables]
    else:
        path = write_grid(ch, grid, tables, args.out, target.stem, netlist_note + cost_note(runner))
    n_cells = (len([c for c in ch.cells if c in decision.kept or c not in release]) if release is not None
               else len(ch.cells))
    print(f"wrote {path} ({n_cells + len(ch.flops)} cells, {len(tables)} combinational arcs"
          f"{' on certified release grids' if release is not None else ''}"
          f"{f', {len(ch.flops)} flip-flops' if ch.flops else ''}; {runner.simulated} ngspice points in "
          f"{runner.processes} processes, {time.monotonic() - t0:.0f} s)")
    if args.check:
        check_libraries([path])
    return 0


def study_sets(args) -> list[tuple[str, str]]:
    """(corner, netlist kind) pairs the study runs, in order: every corner plain, then extracted."""
    corners = args.corners
    if args.netlist is not None and "extracted" in args.netlists:
        raise PiecegridError("--netlist replaces the kit's plain netlists: use it with --netlists plain")
    return [(c, k) for k in args.netlists for c in corners]


def _scenes(plain: dict, liberty_dir: Path) -> tuple[str, list]:
    """The plain candidate libraries of the corners run (every cell on its certified grid: a corner's release may
    hold fewer cells or none), read together as OpenSTA scenes. Returns the report section and the rows."""
    from .proofs.paths import CI_PATHS
    from .proofs.scenes import scenes_proof, scenes_section
    spec = next(p for p in CI_PATHS if p.wire is not None)
    ch = next(iter(plain.values()))
    missing = {kit.full_name(s.cell) for s in spec.stages} - set(ch.cells)
    if missing:
        raise PiecegridError(f"OpenSTA scenes: path {spec.name} needs {', '.join(sorted(missing))}, "
                             f"not in the study's cells")
    rows = scenes_proof({c: liberty_dir / f"piecegrid_{c}_candidate.lib" for c in plain}, spec, ch.cells)
    return scenes_section(rows, spec.name), rows


def run_sets(args, sets, grids, netlists, run_study) -> tuple[list, list]:
    """Every set of the study at once, each in a thread of its own, sharing one limit of args.jobs ngspice
    processes: while one set fits models, places indices or waits for its slowest batch, the others' points
    keep the cores busy. A runner a set; one cache file, one connection (cache.py). Returns
    ([(corner, kind, StudyResult)], [one line per set that failed, naming the set and the step]), in the
    order of `sets`: a set that fails does not stop the others, whose results are written."""
    from concurrent.futures import ThreadPoolExecutor
    from .characterize import set_tag
    from .runner import Gate
    gate = Gate(args.jobs)

    def one(corner, kind):
        tag = set_tag(corner, kind)
        print(f"== study: {tag} ({sets.index((corner, kind)) + 1} of {len(sets)})", flush=True)
        try:
            return run_study(args.cells, corner, grids, _runner(args, gate, tag if len(sets) > 1 else ""),
                             args.out / tag, netlists[kind], args.header_liberty, reference_dir=args.reference,
                             kind=kind, liberty_dir=args.out / "liberty",
                             log=(lambda m: print(f"[{tag}] {m}", flush=True)) if len(sets) > 1 else print)
        except PiecegridError as exc:
            raise type(exc)(f"study set {tag}: {one_line(exc)}") from None
    done, failed = [], []
    with ThreadPoolExecutor(max_workers=len(sets)) as pool:
        futures = [pool.submit(one, c, k) for c, k in sets]
        try:
            for (c, k), f in zip(sets, futures):
                try:
                    done.append((c, k, f.result()))
                except PiecegridError as exc:
                    failed.append(one_line(exc))
                    print(f"piecegrid: error: {one_line(exc)}", file=sys.stderr, flush=True)
        except BaseException:
            for f in futures:
                f.cancel()
            interrupt.stop_children()          # the other sets' ngspice runs: nothing more to wait for
            raise
    return done, failed


def cmd_study(args) -> int:
    from argparse import Namespace
    from .liberty.writer import write_atomic
    from .characterize import set_tag
    from .library import cost_record
    from .provenance import this_run, with_header
    from .study import run_study, release_overview
    t0 = time.monotonic()
    run = this_run()
    sizes = args.sizes
    sets = study_sets(args)
    for corner, _ in sets:           # every corner's header, cells and kit checked before anything runs
        ch = _preflight(Namespace(**{**vars(args), "corner": corner}))
        if ch.flops:
            raise PiecegridError(f"study: {', '.join(map(kit.short_name, ch.flops))} sequential: the study measures "
                                 f"combinational interpolation loss; characterise flip-flops with "
                                 f"`piecegrid characterize`")
    if args.summary is not None:
        if len(sets) > 1:
            raise PiecegridError("--summary names one file: use it with one corner and one netlist kind")
        _writable_dir(args.summary.parent, "--summary")
    default_job = list(args.cells) == list(CELLS) and sorted(sizes) == list(SIZES)
    for corner, kind in sets:
        tag = set_tag(corner, kind)
        _no_other_cell_set(args.out / tag / "measured.json", args.cells, args.force, "study")
    grids = [g for g in all_grids() if g.size in sizes]
    netlists = {"plain": args.netlist}
    if any(k == "extracted" for _, k in sets):
        from .extract import LIBRARY_METHOD, extract_library
        netlists["extracted"] = extract_library(args.cells, LIBRARY_METHOD, args.out / "extracted")
    results, failed = run_sets(args, sets, grids, netlists, run_study)
    plain = {}
    for corner, kind, result in results:
        tag = set_tag(corner, kind)
        if kind == "plain":
            plain[corner] = result.ch
        target = args.summary if args.summary is not None else (
            Path("reports") / f"study-{tag}.md" if default_job else None)
        if target is None:
            continue
        write_atomic(target, with_header(result.summary, run))
        print(f"wrote {target}")
        if default_job:       # what was measured, what it cost, what passed (short, committed)
            write_atomic(target.with_name(f"characterization-{tag}.md"), with_header(result.characterization, run))
            cost = target.with_name(f"cost-{tag}.json")
            write_atomic(cost, json.dumps({"run": run.record(), **cost_record(result.record)}, indent=1,
                                          sort_keys=True) + "\n")
            gates = target.with_name(f"gates-{tag}.json")
            write_atomic(gates, json.dumps(result.gates_record(run), indent=1, sort_keys=True) + "\n")
            print(f"wrote {target.with_name(f'characterization-{tag}.md')}, {cost}, {gates}")
    scenes_text, scenes = "", []
    if len(plain) > 1:
        try:
            scenes_text, scenes = _scenes(plain, args.out / "liberty")
        except PiecegridError as exc:
            failed.append(f"OpenSTA scenes: {one_line(exc)}")
    wall = time.monotonic() - t0
    overview = release_overview([r for *_, r in results], wall, args.jobs, failed)
    if scenes_text:
        overview += "\n" + scenes_text
    write_atomic(args.out / "release.md", with_header(overview, run))
    print(f"wrote {args.out / 'release.md'}")
    if default_job and len(sets) > 1:
        from .study import release_record
        write_atomic(Path("reports") / "release.md", with_header(overview, run))
        record = release_record([r for *_, r in results], wall, args.jobs, sets, failed, scenes, run)
        write_atomic(Path("reports") / "release.json", json.dumps(record, indent=1, sort_keys=True) + "\n")
        print("wrote reports/release.md, reports/release.json")
    for _, _, result in results:
        for line in result.decision.lines():
            print(f"[{set_tag(result.ch.corner.name, result.ch.kind)}] {line}")
    if failed:
        raise PiecegridError(f"{len(failed)} of {len(sets)} study sets did not run to their end: " + "; ".join(failed))
    return 0


def cmd_coverage(args) -> int:
    from . import coverage
    verdicts = coverage.survey(kit.corner(args.corner).name)
    for line in coverage.lines(verdicts, args.corner):
        print(line)
    if args.out is not None:
        _writable_dir(args.out.parent, "--out")
        print(f"wrote {coverage.write(args.out, verdicts, args.corner)}")
    return 0


def cmd_design(args) -> int:
    from .design import job
    from .liberty.writer import write_atomic
    args.corner = args.corner or "tt"
    for what in ("verilog", "spef", "sdc", "liberty"):
        if not getattr(args, what).is_file():
            raise PiecegridError(f"--{what} {getattr(args, what)}: no such file")
    _writable_dir(args.out, "--out")
    if args.report is not None:
        _writable_dir(args.report.parent, "--report")
    if args.netlist is not None and not args.netlist.is_file():
        raise PiecegridError(f"--netlist {args.netlist}: no such file")
    d = job.prepare(job.Design(args.verilog, args.spef, args.sdc, args.liberty, kit.corner(args.corner).name,
                               netlist=args.netlist), args.out)
    text, _ = job.run(d, args.out, _runner(args), args.paths)
    for target in [args.out / "report.md"] + ([args.report] if args.report is not None else []):
        from .provenance import this_run, with_header
        write_atomic(target, with_header(text, this_run()))
        print(f"wrote {target}")
    return 0


def cmd_unmet(args) -> int:
    from . import unmet
    rows = unmet.collect(*([args.reports] if args.reports else []), register_path=args.register)
    print(unmet.render(rows), end="")
    if args.release and rows:
        print(f"piecegrid: error: no release while the list holds {len(rows)} rows", file=sys.stderr)
        return 1
    return 0


def cmd_verify(args) -> int:
    from .liberty.writer import write_atomic
    from .provenance import this_run, with_header
    from .verify import Verifier
    args.corner = args.corner or "tt"
    if not args.liberty.is_file():
        raise PiecegridError(f"Liberty not found: {args.liberty}")
    if args.netlist is not None and not args.netlist.is_file():
        raise PiecegridError(f"--netlist {args.netlist}: no such file")
    if args.report is not None:
        _writable_dir(args.report.parent, "--report")
    if not args.no_cache:
        _writable_dir(args.cache, "--cache")
    run = this_run()
    v = Verifier(args.cells, args.corner, None, args.netlist)
    v.read(args.liberty)          # the cells asked are in LIB, its thresholds the corner's: before any simulation
    v.runner = v.ch.runner = _runner(args)
    report = v.check(args.liberty, args.points)
    text = report.text()
    print(text, end="")
    if args.report is not None:
        write_atomic(args.report, with_header(text, run))
        print(f"wrote {args.report}")
    if report.failed:
        print(f"piecegrid verify: {len(report.failed)} of {len(report.findings)} tables over their limit",
              file=sys.stderr)
        return 1
    return 0


def cmd_check(args) -> int:
    check_libraries(args.liberty)
    return 0


def cmd_extract(args) -> int:
    from .extract import extract_library
    if args.cells_from_netlist is not None:
        args.cells = netlist_cells(args.cells_from_netlist, "tt", skip_unsupported=True)
    _writable_dir(args.out, "--out")
    extract_library(args.cells, args.method, args.out)
    return 0


def _after_parse(p: argparse.ArgumentParser, args) -> None:
    """Checks between options, as bad options (exit 2): --size above SIZE_MAX wants --force."""
    if args.command == "characterize" and args.size > SIZE_MAX and not args.force:
        p.error(f"--size {args.size}: {args.size ** 2} ngspice points per arc and side vector; above "
                f"{SIZE_MAX} a side only with --force")


def main(argv=None) -> int:
    p = parser()
    args = p.parse_args(argv)
    _after_parse(p, args)
    try:
        with kit.run_scope(), interrupt.handling():
            return {"characterize": cmd_characterize, "study": cmd_study, "check": cmd_check,
                    "extract": cmd_extract, "coverage": cmd_coverage, "design": cmd_design,
                    "unmet": cmd_unmet, "verify": cmd_verify}[args.command](args)
    except PiecegridError as exc:
        print(f"piecegrid: error: {one_line(exc)}", file=sys.stderr)
        return 1
    except (KeyboardInterrupt, interrupt.Interrupted) as exc:
        name = "SIGTERM" if getattr(exc, "signum", None) == signal.SIGTERM else "SIGINT"
        print(f"piecegrid: interrupted ({name}); finished batches are cached, rerun to resume", file=sys.stderr)
        return 128 + (signal.SIGTERM if name == "SIGTERM" else signal.SIGINT)


if __name__ == "__main__":
    sys.exit(main())
