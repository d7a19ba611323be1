"""reports/entry-types.md: one table, entry type | cells | points | median | worst | tolerance | verdict, of the
written libraries against the independent reference.

    python -m tests.reference.report [--sample LIB] [--flop LIB NETLIST] [--latch LIB NETLIST] [--jobs N]
                                     [--out reports/entry-types.md]

measures the libraries afresh (our own ngspice; --sample on the kit's plain netlists, --flop / --latch on the
extracted netlist each names) and writes the report; tests/test_reference.py calls `write_report` with the
measurements it already has. The first line names the run (piecegrid.provenance).
"""

from __future__ import annotations

import argparse
from pathlib import Path

from piecegrid.provenance import this_run, with_header

from .compare import summarise
from .liberty import Library

REPO = Path(__file__).resolve().parent.parent.parent
REPORT = REPO / "reports" / "entry-types.md"


def _pct(x: float) -> str:
    return "exact" if x == 0 else ("-" if x != x else f"{100 * x:.2f} %") if x != float("inf") else "MISMATCH"


def render(ref, results, extra: list[str] | None = None) -> str:
    sums = summarise(results, ref.tolerances)
    lines = ["# Entry types against the independent reference (issue 19)", "",
             "Libraries: " + "; ".join(f"{k} `{Path(p).name}`" for k, p in ref.libraries.items()) +
             " (the test session's fixtures: `sample` on the kit's plain netlists, `flop` and `latch` on their "
             "Magic-extracted netlists, which the reference simulates). Reference: "
             f"tests/reference/ -- our own ngspice benches and our own reading of each Liberty convention "
             f"(its docstrings say which, and where each is defined). Errors are |written - measured| / "
             f"max(|measured|, floor): on 5x5 tables at points OFF the index (the written table read bilinearly "
             f"by our own code), on 3-point tables at index points. ngspice: {ref.decks} processes, "
             f"{ref.ngspice_seconds:.0f} s of process time, {ref.wall_seconds:.0f} s wall.", "",
             "| entry type | cells | points | median | worst | tolerance | verdict |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for s in sums.values():
        tol = "exact" if s.tol is None else f"{100 * s.tol.rel:g} % (floor {s.tol.floor:g})"
        verdict = "agrees" if s.ok else f"DISAGREES ({len(s.failures)} of {s.points})"
        lines.append(f"| {s.entry} | {', '.join(s.cells)} | {s.points} | {_pct(s.median)} | {_pct(s.worst)} | "
                     f"{tol} | {verdict} |")
    lines += ["", "## Tolerances and their reasons", ""]
    for entry, t in ref.tolerances.items():
        lines.append(f"* {entry}: {100 * t.rel:g} % (floor {t.floor:g}): {t.reason}")
    if ref.header:
        lines += ["", "## Header", ""] + [f"* differs from the kit: {x}" for x in ref.header]
    fails = [f"* {line}" for s in sums.values() for line in s.failures]
    if fails:
        lines += ["", "## Disagreements (every check outside its tolerance)", ""] + fails
    if ref.notes:
        lines += ["", "## Pin capacitance through a driver (this run; the figures behind the capacitance checks)", "",
                  "The equivalent capacitance (tests/reference/pincap.py): the linear capacitor that gives a kit driver "
                  "the same delay (input 50 % -> net 50 %) as the real pin, in fF; per drive (driver cell, the "
                  "ideal ramp at its input and a wire capacitor on the net, so the pin sees 55-125 ps), per side "
                  "vector or state (the value is the largest); and the capacitor that gives the same 20-80 % "
                  "transition instead, which is NOT the same: no single capacitor matches both.", ""]
        lines += [f"* {x}" for x in ref.notes]
    from .pincap_study import STUDY, STUDY_RUN
    lines += ["", "## Pin capacitance: which charge window gives it (a study, run by hand; not run in CI)", "",
              f"`python -m tests.reference.pincap_study` ({STUDY_RUN}): four drives (buf_1, buf_2; input ramps "
              "0.05 and 0.5 ns), the delay- and transition-matching capacitors, and the charge an ideal ramp of the "
              "slew the driver gave draws over each window, against the delay-matching one.", ""]
    lines += [f"* {x}" for x in STUDY] if STUDY else ["* (no study lines recorded)"]
    if extra:
        lines += ["", "## Planted errors (copies of the library, edited as text)", ""] + [f"* {x}" for x in extra]
    lines += ["", "## Not covered", "", "* dfrtp_1's clear arc (RESET_B->Q), recovery_rising and removal_rising: not "
              "measured by this reference (time); nothing here checks them.",
              "* fa_1's output internal_power: not checked (one input edge switches both outputs; how the "
              "cell's energy is split between the two outputs' tables is open, and the reference has no reading "
              "of its own). fa_1 writes no input-pin internal_power (no side vector holds both outputs), so "
              "none is checked; input-pin power is checked on nand2_1, dfxtp_1 and dlxtp_1.",
              "* fa_1's max_capacitance (COUT, SUM): not run (its 48 arcs at the limit cost more ngspice time "
              "than the CI budget has); max_capacitance is checked on nand2_1, dfxtp_1 and dlxtp_1.",
              "* clkinv_8 and buf_1 (sample library) and the flop library's extracted nand2_1, clkinv_8, buf_1: "
              "not checked by this reference.",
              "* a21oi_1: not in any fixture's library, so no longer run here (fa_1 carries the `when` groups).",
              "* output max_transition (written 1.5 ns): not checked (the reference's limit is the kit's "
              "default_max_transition, used for max_capacitance).",
              "* sdf_cond, area, pg_pin groups, driver waveforms: not measured quantities; not checked."]
    return "\n".join(lines) + "\n"


def write_report(ref, results, out: Path = REPORT, command: str | None = None, extra: list[str] | None = None) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(with_header(render(ref, results, extra), this_run(command)))
    return out


def main(argv=None) -> int:
    from . import run as R
    p = argparse.ArgumentParser(prog="python -m tests.reference.report", description=__doc__.split("\n")[0])
    p.add_argument("--sample", type=Path, help="a library of nand2_1 and fa_1 on the kit's plain netlists")
    p.add_argument("--flop", nargs=2, metavar=("LIB", "NETLIST"), help="a library of dfxtp_1 and its netlist")
    p.add_argument("--latch", nargs=2, metavar=("LIB", "NETLIST"), help="a library of dlxtp_1 and its netlist")
    p.add_argument("--jobs", type=int, default=1)
    p.add_argument("--out", type=Path, default=REPORT)
    a = p.parse_args(argv)
    sources = []
    if a.sample:
        sources.append(R.Source("sample", a.sample, None, comb=R.COMBINATIONAL))
    if a.flop:
        sources.append(R.Source("flop", Path(a.flop[0]), a.flop[1], seq=(R.dff(a.flop[1]),)))
    if a.latch:
        sources.append(R.Source("latch", Path(a.latch[0]), a.latch[1], seq=(R.dlat(a.latch[1]),)))
    if not sources:
        p.error("name at least one library")
    ref = R.measure(sources, jobs=a.jobs)
    libs = {k: Library(Path(v).read_text(), str(v)) for k, v in ref.libraries.items()}
    results = [c.compare(libs[c.lib], ref.tolerances.get(c.entry)) for c in ref.checks]
    path = write_report(ref, results, a.out)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
