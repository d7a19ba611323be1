"""`piecegrid design`: a routed design timed with the kit's shipped Liberty and with piecegrid's, and the
worst setup and hold paths refereed by ngspice; the report (reports/gcd-tt.md for `make gcd`).
"""

from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, verilog
from ..errors import PiecegridError
from ..liberty.text import cell_names
from ..report import md_table
from . import compare, referee, spef as spefmod, sta

SHIPPED, OURS = "shipped", "piecegrid"


@dataclass
class Design:
    verilog: Path
    spef: Path
    sdc: Path
    liberty: Path                      # piecegrid's library for this design
    corner: str = "tt"
    top: str = ""
    used: dict = field(default_factory=dict)        # cell -> instances
    netlist: Path | None = None        # the cells' subckts the referee simulates (None: the kit's plain netlists)


def library_comment(liberty: Path) -> list[str]:
    """The /* ... */ lines at the head of a library piecegrid wrote (what it is, what it cost): every one
    before the library's first attribute, however many cells the release list names."""
    lines = []
    for line in Path(liberty).read_text().splitlines():
        m = re.match(r"\s*/\*\s*(.*?)\s*\*/\s*$", line)
        if m:
            lines.append(m.group(1))
        elif lines and line.strip():
            break
    return lines


def comment_paragraph(lines: list[str]) -> str:
    """The header comment as one paragraph, a release grid list ("cell: grid, worst ...") as its own
    sentence: cells grouped by table size."""
    text, grids = [], {}
    for ln in lines:
        m = re.match(r"(\w+): (\d+)x\d+(.*?), worst ([\d.]+ %)(.*)$", ln)
        if m:
            grids.setdefault(int(m.group(2)), []).append(f"{m.group(1)} ({m.group(4)}{m.group(5)})")
        else:
            text.append(ln)
    if grids:
        at = next((i for i, t in enumerate(text) if t.startswith("Release grid per cell")), len(text))
        text.insert(at + 1, "; ".join(f"{n}x{n}: " + ", ".join(cells) for n, cells in sorted(grids.items())) + ".")
    return " ".join(text)


def missing_cells(used: set[str], liberty: Path) -> list[str]:
    """Cells of `used` that `liberty` (piecegrid's) does not hold, except cells without timing."""
    have = set(cell_names(Path(liberty).read_text()))
    return sorted(c for c in used if c not in have and not kit.is_untimed(kit.lef_macro(c)))


def prepare(d: Design, out: Path, log=print) -> Design:
    nl = verilog.read(d.verilog)
    d.top = nl.top.name
    d.used = dict(nl.cell_kinds())
    from .. import coverage
    missing = missing_cells(set(d.used), d.liberty)
    if missing:       # never time a design with tables piecegrid did not measure: name what is missing and why
        why = [f"{kit.short_name(c)} ({'characterise it into the library' if v.supported else v.message})"
               for c in missing for v in [coverage.verdict(c, d.corner)]]
        raise PiecegridError(f"{d.liberty.name} lacks {len(missing)} cell kinds {d.verilog.name} uses: {'; '.join(why)}")
    log(f"{d.verilog.name}: top {d.top}, {len(d.used)} cell kinds, {sum(d.used.values())} instances, "
        f"every one in {d.liberty.name}")
    return d


def _same_path(d: Design, libs: list, p: sta.Path_, delay: str) -> sta.Path_:
    thru = [(s.pin, s.edge) for s in p.stages]
    t = sta.run(libs, d.verilog, d.spef, d.sdc, d.top, paths=1, through=thru, through_delay=delay)
    got = t.paths["given"][0]
    if got.pins != p.pins:
        raise PiecegridError(f"OpenSTA did not time the path to {p.endpoint} through the same pins")
    return got


def run(d: Design, out: Path, runner, paths: int = 5, log=print) -> tuple[str, dict]:
    """Everything `make gcd` reports; returns (markdown, figures)."""
    from ..characterize import Characterizer
    from ..liberty.reader import read_library
    t0 = time.monotonic()
    out = Path(out)
    lib_shipped = [kit.shipped_liberty(d.corner)]
    lib_ours = [d.liberty]
    timing = {SHIPPED: sta.run(lib_shipped, d.verilog, d.spef, d.sdc, d.top, paths),
              OURS: sta.run(lib_ours, d.verilog, d.spef, d.sdc, d.top, paths)}
    libs = {SHIPPED: lib_shipped, OURS: lib_ours}
    for label, t in timing.items():
        log(f"OpenSTA ({label}): {t.instances} instances, no warning; worst setup slack {t.wns:g} ns, "
            f"TNS {t.tns:g} ns, worst hold slack {t.hold_wns:g} ns")
    diffs = {k: compare.endpoint_diff(timing[SHIPPED], timing[OURS], k) for k in ("max", "min")}
    png = compare.histogram(diffs["max"], out / "plots" / "endpoints_setup.png",
                            f"{d.top}: per endpoint, piecegrid - shipped (setup)")
    worst = timing[OURS].paths["max"]
    pairs = [(_same_path(d, lib_shipped, p, "max"), p) for p in worst]
    # referee: the worst setup path and the worst hold path under piecegrid's library
    spef = spefmod.read(d.spef)
    # a hold path through at least one cell, and not from a flop back to itself (its D is the path's)
    hold = next((p for p in timing[OURS].paths["min"] if referee._stages(p) and not referee.feeds_itself(p)), None)
    if hold is None:
        raise PiecegridError(f"none of the {sta.HOLD_PATHS} worst hold paths goes through a cell")
    hold_shipped = _same_path(d, lib_shipped, hold, "min")
    verdicts = []
    cellsets = {c for p in (worst[0], hold) for (_, c, *_) in referee._stages(p)}
    ch = Characterizer([kit.short_name(c) for c in sorted(cellsets)], d.corner, runner, d.netlist)
    ch.derive_logic()
    lib_cells = read_library(d.liberty)[1]
    for kind, p, p_shipped in (("setup", worst[0], pairs[0][0]), ("hold", hold, hold_shipped)):
        deck = referee.build(p, spef, ch.cells, ch.header, lib_cells, netlist=d.netlist, corner=d.corner,
                             ports=referee.port_loads(d.sdc),
                             title=f"{d.top} worst {kind} path: {p.startpoint} -> {p.endpoint}",
                             delay="max" if kind == "setup" else "min")
        (out / f"referee_{kind}.sp").write_text(deck.text)
        log(f"referee ({kind}): {len(deck.pins)} pins, {len(deck.loads)} load instances, ngspice ...")
        verdicts.append((kind, referee.simulate(deck, p, {OURS: p, SHIPPED: p_shipped}, ch.header)))
    figures = {"wns": {k: t.wns for k, t in timing.items()}, "tns": {k: t.tns for k, t in timing.items()},
               "referee": {k: {lab: v.error(lab) for lab in (OURS, SHIPPED)} for k, v in verdicts}}
    text = report(d, timing, diffs, pairs, verdicts, png, time.monotonic() - t0)
    return text, figures


def referee_section(verdicts, netlists: str = "the kit's plain cell netlists") -> str:
    rows, notes = [], []
    for kind, v in verdicts:
        end = v.endpoint
        sp = v.spice[end]
        e_ours, e_ship = v.error(OURS), v.error(SHIPPED)
        closer = OURS if abs(e_ours) < abs(e_ship) else SHIPPED
        rows.append([kind, f"`{v.path.startpoint}` -> `{v.path.endpoint}`", len(referee._stages(v.path)),
                     f"{sp:.4f}", f"{v.sta[OURS][end]:.4f} ({100 * e_ours:+.1f} %)",
                     f"{v.sta[SHIPPED][end]:.4f} ({100 * e_ship:+.1f} %)", closer,
                     "none" if not v.edge_mismatches else ", ".join(v.edge_mismatches)])
        notes += [f"- {kind}: {n}" for n in v.deck.notes]
        notes.append(f"- {kind}: {len(v.deck.ties)} side inputs tied, {len(v.deck.loads)} other pins on the path's "
                     f"nets simulated as their cells (inputs low, outputs open), input slew {v.deck.launch_slew:g} ns")
    head = ["path", "from -> to", "cells", "ngspice (ns)", "OpenSTA piecegrid (ns)", "OpenSTA shipped (ns)",
            "closer", "edge mismatches"]
    stages = []
    for kind, v in verdicts:
        srows = []
        prev = {OURS: 0.0, SHIPPED: 0.0, "spice": 0.0}
        for p in v.deck.pins[1:]:
            st = next(s for s in v.path.stages if s.pin == p)
            if not (st.cell and st.load is not None) and p != v.endpoint:
                continue                    # cell output pins (and the endpoint): each row a stage and its wire
            step = {k: (v.spice[p] if k == "spice" else v.sta[k][p]) - prev[k] for k in prev}
            srows.append([f"`{p}`", kit.short_name(st.cell) if st.cell else "port", st.edge,
                          f"{1000 * step['spice']:.1f}", f"{1000 * step[OURS]:.1f}", f"{1000 * step[SHIPPED]:.1f}",
                          f"{1000 * v.spice[p]:.1f}", f"{1000 * v.sta[OURS][p]:.1f}", f"{1000 * v.sta[SHIPPED][p]:.1f}"])
            prev = {"spice": v.spice[p], OURS: v.sta[OURS][p], SHIPPED: v.sta[SHIPPED][p]}
        stages.append(f"\n{kind} path, stage by stage (ps; a stage: the wire into a cell and the cell, to its "
                      f"output pin):\n\n" + md_table(
                          ["pin", "cell", "edge", "ngspice", "piecegrid", "shipped", "arrival ngspice",
                           "arrival piecegrid", "arrival shipped"], srows))
    return ("## SPICE as referee\n\nArrival at the endpoint after the launch pin's 50 % crossing (a launching "
            "flip-flop's clock pin: the flop is simulated, its clock-to-Q included): ngspice on the "
            f"transistor-level path ({netlists}, the path's SPEF R and C; side inputs at the vector "
            "of the timing group OpenSTA takes with piecegrid's library: slowest for setup, fastest for hold), "
            "and OpenSTA under each "
            "library on the same pins and edges. Error = (OpenSTA - ngspice) / ngspice.\n\n"
            + md_table(head, rows) + "\n" + "\n".join(notes) + "\n" + "".join(stages))


def report(d: Design, timing: dict, diffs: dict, pairs: list, verdicts: list, png: Path, seconds: float) -> str:
    lines = [f"# {d.top} at {d.corner}: the shipped library against piecegrid's\n",
             f"Design: `{d.verilog.name}` + `{d.spef.name}` + `{d.sdc.name}`; "
             f"{sum(d.used.values())} instances of {len(d.used)} cell kinds. OpenSTA read both library sets with no "
             f"warning and linked every instance ({timing[OURS].instances} with the hierarchy).\n",
             f"piecegrid's library `{d.liberty.name}`: " + comment_paragraph(library_comment(d.liberty)[1:]) + "\n"]
    lines.append(md_table(["", "shipped", "piecegrid", "piecegrid - shipped"],
                          compare.summary_rows(timing[SHIPPED], timing[OURS])))
    lines.append("Per endpoint (piecegrid - shipped):\n")
    lines += compare.endpoint_lines(diffs["max"], "setup") + compare.endpoint_lines(diffs["min"], "hold")
    lines.append(f"\nHistogram: `{png}` (setup arrival and slack).\n")
    lines.append(f"## The {len(pairs)} worst setup paths under piecegrid's library, stage by stage\n")
    lines.append("Cell stages only (each row: the cell's delay to that output pin and the output slew); "
                 "the same pins and edges under the shipped library.\n")
    lines.append(compare.paths_section(pairs))
    lines.append("\n" + referee_section(verdicts, f"the cells of {d.netlist.name}" if d.netlist else
                                        "the kit's plain cell netlists"))
    lines.append(f"OpenSTA runs, comparison and referee: {seconds:.0f} s wall.\n")
    return "\n".join(lines)
