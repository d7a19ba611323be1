"""Which of the kit's cells piecegrid can characterise, and why it refuses the others.

The cells are those of the kit's shipped Liberty at a corner. Each is put through the same checks
`piecegrid characterize` makes before its first ngspice run (characterize.refuse and the
Characterizer's netlist, LEF and model checks); nothing is simulated here. A refusal is filed under
the first matching reason below, by its own message.
"""

from __future__ import annotations

from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .errors import PiecegridError
from .liberty.text import cell_names

NO_TIMING = "no timing (fill, decap, tap, diode)"
REASONS = (                    # (reason, a phrase of the refusal message)
    (NO_TIMING, "no timing"),
    ("sequential (flip-flop, latch, clock gate)", "is sequential"),
    ("tri-state output", "tri-state output"),
    ("a second supply pin (KAPWR, LOWLVPWR)", "besides VPWR/VGND/VPB/VNB"),
)
OTHER = "other"


@dataclass(frozen=True)
class Verdict:
    cell: str                 # full name
    supported: bool
    tie: bool                 # supported, function only (no input, no arc)
    reason: str = ""          # one of REASONS' reasons, or OTHER
    message: str = ""         # the refusal, as the command line would print it

    @property
    def timed(self) -> bool:
        return self.reason != NO_TIMING


def kit_cells(corner: str) -> list[str]:
    """Cell names of the kit's shipped Liberty at `corner`, in file order."""
    text = kit.shipped_liberty(corner).read_text()
    return list(dict.fromkeys(cell_names(text)))


def verdict(cell: str, corner: str) -> Verdict:
    from .characterize import Characterizer
    try:
        ch = Characterizer([cell], corner, None)
    except PiecegridError as exc:
        msg = str(exc)
        reason = next((r for r, phrase in REASONS if phrase in msg), OTHER)
        return Verdict(kit.full_name(cell), False, False, reason, msg)
    if ch.flops:                       # a flip-flop piecegrid characterises (piecegrid/sequential)
        return Verdict(next(iter(ch.flops)), True, False)
    cd = next(iter(ch.cells.values()))
    return Verdict(cd.name, True, not cd.circ.inputs)


def survey(corner: str, cells: list[str] | None = None) -> list[Verdict]:
    return [verdict(c, corner) for c in (cells if cells is not None else kit_cells(corner))]


def counts(verdicts: list[Verdict]) -> dict:
    timed = [v for v in verdicts if v.timed]
    refused = Counter(v.reason for v in timed if not v.supported)
    return {"cells": len(verdicts), "no_timing": len(verdicts) - len(timed), "with_timing": len(timed),
            "supported": sum(v.supported for v in timed), "tie": sum(v.tie for v in timed),
            "refused": dict(refused)}


def lines(verdicts: list[Verdict], corner: str) -> list[str]:
    """The counts, as `piecegrid coverage` prints them."""
    c = counts(verdicts)
    out = [f"{c['cells']} cells in the kit's {kit.corner(corner).liberty}: {c['no_timing']} without timing "
           f"({NO_TIMING.split('(')[1].rstrip(')')}), {c['with_timing']} with timing arcs or a function",
           f"piecegrid characterises {c['supported']} of {c['with_timing']} ({100 * c['supported'] / max(1, c['with_timing']):.1f} %)"
           f", {c['tie']} of them tie cells (function, no arcs)"]
    for reason, n in sorted(c["refused"].items(), key=lambda kv: -kv[1]):
        names = [kit.short_name(v.cell) for v in verdicts if v.timed and v.reason == reason]
        out.append(f"refused, {reason}: {n} ({', '.join(names[:6])}{', ...' if len(names) > 6 else ''})")
    return out


def report(verdicts: list[Verdict], corner: str) -> str:
    """A short markdown report: the counts, then every refused cell with its reason."""
    text = ["# Coverage of sky130_fd_sc_hd\n",
            "`piecegrid coverage` puts every cell of the kit's shipped Liberty through the checks "
            "`piecegrid characterize` makes before its first ngspice run (nothing is simulated).\n"]
    text += [f"- {x}" for x in lines(verdicts, corner)]
    by_reason: dict = {}
    for v in verdicts:
        if v.timed and not v.supported:
            by_reason.setdefault(v.reason, []).append(v)
    for reason, vs in sorted(by_reason.items(), key=lambda kv: -len(kv[1])):
        text.append(f"\n## Refused: {reason} ({len(vs)})\n")
        if reason == OTHER:
            text += [f"- {kit.short_name(v.cell)}: {v.message}" for v in vs]
        else:
            text.append(", ".join(kit.short_name(v.cell) for v in vs))
    return "\n".join(text) + "\n"


def write(path: Path, verdicts: list[Verdict], corner: str) -> Path:
    from .liberty.writer import write_atomic
    from .provenance import this_run, with_header
    return write_atomic(Path(path), with_header(report(verdicts, corner), this_run()))
