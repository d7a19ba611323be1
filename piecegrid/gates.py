"""What goes into a release library: each gate measured on what would be written, and the decision.

Gates, each with its limit from the register (piecegrid/targets.toml):

  release_worst   per cell: every table of every timing group, read bilinearly from the tables that would be
                  written, against the validation ngspice runs (recomputed here, not read from a certificate);
                  a cell without a certified grid misses with the best worst it reached
  shipped_median  per table, over the set's default arcs: median |shipped - ngspice| / max(|ngspice|, floor) on
                  the raw shipped tables (no corner factor)
  timed_path      per path and input edge: |OpenSTA - ngspice| / ngspice at the path's end, and the edge
                  OpenSTA times at every pin equal to the one ngspice sees
  dcalc           OpenSTA's report_dcalc equals piecegrid's bilinear lookup on every timing group

A cell that misses release_worst is left out of the release library; a set that misses any other gate is
not released at all. What is left out is listed with its measured value (`piecegrid unmet`).
"""

from __future__ import annotations

from dataclasses import asdict, dataclass, field

import numpy as np

from . import kit, targets
from .characterize import TABLES
from .compare import rel_error
from .models.bilinear import lookup

CELL_GATES = ("release_worst",)
SET_GATES = ("shipped_median", "timed_path", "dcalc")


@dataclass
class Verdict:
    gate: str                  # release_worst, shipped_median, timed_path, dcalc
    where: str                 # what it was measured on: a cell, a table, a path and edge
    measured: float            # fraction for release_worst, shipped_median, timed_path; a count for dcalc
    limit: float               # the register's limit (dcalc: 0 disagreeing tables)
    met: bool
    detail: str = ""           # where the worst value lies, how many points
    cell: str | None = None    # the cell a per-cell gate leaves out

    def row(self) -> dict:
        return asdict(self)


@dataclass
class Decision:
    cells: list                                        # every cell of the set, in order
    kept: list = field(default_factory=list)           # cells written into the release library
    left_out: dict = field(default_factory=dict)       # cell -> [Verdict] it missed
    set_misses: list = field(default_factory=list)     # [Verdict] that keep the whole set out

    @property
    def released(self) -> bool:
        return bool(self.kept) and not self.set_misses

    def lines(self) -> list[str]:
        """What was left out and why, one line each (empty when everything passed)."""
        out = [f"not released: {v.gate} {v.where}: measured {_fmt(v)}, limit {_fmt_limit(v)}"
               f"{' (' + v.detail + ')' if v.detail else ''}" for v in self.set_misses]
        for c, vs in self.left_out.items():
            out += [f"left out {kit.short_name(c)}: {v.gate}: measured {_fmt(v)}, limit {_fmt_limit(v)}"
                    f"{' (' + v.detail + ')' if v.detail else ''}" for v in vs]
        if self.cells and not self.kept and not self.set_misses:
            out.append("not released: no cell passed")
        return out


def _fmt(v: Verdict) -> str:
    return f"{v.measured:g} tables" if v.gate == "dcalc" else f"{100 * v.measured:.2f} %"


def _fmt_limit(v: Verdict) -> str:
    return f"{v.limit:g}" if v.gate == "dcalc" else f"{100 * v.limit:g} %"


def worst_of_cell(r) -> tuple[float, str, int]:
    """(worst |error|, where, validation points) of the tables a CellRelease would write, recomputed from those
    tables and the chosen candidate's validation runs: every side vector's `when` group, and every default
    group (the envelope of a pin pair's vectors, against the largest of their runs at the worst vector's
    validation points). An arc or default group without validation runs is a miss (inf)."""
    cand = r.chosen
    groups = [(at, cand.certificates.get(at.arc) if cand is not None else None,
               f"{at.arc.pin}->{at.arc.out} {at.arc.sense} [{at.arc.when or '-'}]",
               f"{at.arc.pin}->{at.arc.out} [{at.arc.when or '-'}]") for at in r.tables]
    groups += [(env, r.default_certs.get(key), f"{key[2]}->{key[1]} {key[3]} default group (largest of its side "
                f"vectors)", f"default group {key[2]}->{key[1]} {key[3]}")
               for key, env in getattr(r, "defaults", {}).items()]
    worst, where, n = -1.0, "", 0
    for tabs, cert, name, short in groups:
        if cert is None:
            return float("inf"), f"{short}: no validation runs", n
        n += cert.n
        for t in TABLES:
            e = np.abs(rel_error(lookup(*tabs.indices(t), tabs.values[t], cert.slew, cert.load), cert.ref[t]))
            k = int(np.argmax(e))
            if e[k] > worst:
                worst = float(e[k])
                where = f"{name} {t} at ({cert.slew[k]:g} ns, {cert.load[k]:g} pF)"
    return worst, where, n


def cell_verdicts(release: dict) -> list[Verdict]:
    lim = targets.limit("release_worst")
    out = []
    for cell, r in release.items():
        name = kit.short_name(cell)
        made = list(getattr(r, "certifications", []))
        if r.chosen is None:
            from .points import MAX_CERTIFICATIONS
            if len(made) >= MAX_CERTIFICATIONS:
                why = f"the last of {len(made)} certifications (the limit) missed: {r.best.label} at {r.where}"
            elif made:
                why = (f"no size up to {max(x.size for x in r.tried)}x{max(x.size for x in r.tried)} certifies; "
                       f"the last of {len(made)} certifications: {r.best.label} at {r.where}")
            else:
                why = f"no size up to {r.best.size}x{r.best.size} certifies; best {r.best.label} at {r.where}"
            out.append(Verdict("release_worst", name, float(r.worst), lim, False, why, cell))
            continue
        worst, where, n = worst_of_cell(r)
        out.append(Verdict("release_worst", name, worst, lim, bool(worst <= lim),
                           f"{r.chosen.label}, {where}, {n} validation points"
                           + (f", {len(made)} certification(s) made" if made else ""), cell))
    return out


def shipped_verdicts(blocks, kind: str) -> list[Verdict]:
    """The raw shipped median per table over the set's default arcs ('shipped' blocks)."""
    lim = targets.shipped_median(kind)
    out = []
    for t in TABLES:
        e = [np.abs(np.asarray(b.err, dtype=float)) for b in blocks if b.model == "shipped" and b.table == t]
        e = np.concatenate(e) if e else np.array([])
        if not e.size or not np.all(np.isfinite(e)):
            out.append(Verdict("shipped_median", t, float("nan"), lim, False,
                               "no shipped comparison ran" if not e.size else "a non-finite error"))
            continue
        med = float(np.median(e))
        arcs = len({b.arc for b in blocks if b.model == "shipped" and b.table == t})
        out.append(Verdict("shipped_median", t, med, lim, bool(med <= lim), f"{e.size} points of {arcs} arcs"))
    return out


def proof_verdicts(proofs) -> list[Verdict]:
    """Timed paths (each path and input edge) and report_dcalc; none run is a miss, not a pass."""
    lim = targets.limit("timed_path")
    out = []
    for r in proofs.paths:
        e = abs(r.error)
        detail = (f"OpenSTA {r.sta_arrival:.4f} ns, ngspice {r.spice_arrival:.4f} ns"
                  + (f"; OpenSTA times the opposite edge at {', '.join(s[0] for s in r.edge_mismatches)}"
                     if r.edge_mismatches else ""))
        out.append(Verdict("timed_path", f"{r.name} {r.edge}", float(e), lim, bool(r.passed), detail))
    if not proofs.paths:
        out.append(Verdict("timed_path", "no path", float("nan"), lim, False,
                           "no timed path runs through the set's cells"))
    bad = [(c, pin, o, s, w, a) for c, pin, o, s, w, a in proofs.dcalc if not a.agrees]
    if proofs.dcalc:
        first = bad[0] if bad else None
        out.append(Verdict("dcalc", "every timing group", float(len(bad)), 0.0, not bad,
                           f"{len(proofs.dcalc)} tables" + (f"; first: {kit.short_name(first[0])} {first[1]}->{first[2]} "
                                                            f"{first[5].table}" if first else "")))
    else:
        out.append(Verdict("dcalc", "every timing group", float("nan"), 0.0, False, "report_dcalc compared nothing"))
    return out


def decide(cells, verdicts: list[Verdict]) -> Decision:
    """The release: every cell that met its per-cell gates, unless a set gate missed."""
    d = Decision(list(cells))
    for v in verdicts:
        if v.met:
            continue
        if v.cell is not None:
            d.left_out.setdefault(v.cell, []).append(v)
        else:
            d.set_misses.append(v)
    d.kept = [c for c in d.cells if c not in d.left_out]
    return d


def _clean(x):
    """NaN and inf as None: JSON has no such numbers."""
    if isinstance(x, float) and not np.isfinite(x):
        return None
    if isinstance(x, dict):
        return {k: _clean(v) for k, v in x.items()}
    if isinstance(x, list):
        return [_clean(v) for v in x]
    return x


def gates_record(result, run=None) -> dict:
    """One set's gates and what its release holds, as data: reports/gates-<tag>.json, read by `piecegrid unmet`."""
    ch, d, rec = result.ch, result.decision, result.record
    return _clean({
        "run": run.record() if run is not None else None,
        "corner": ch.corner.name, "netlists": ch.kind, "tag": ch.tag,
        "cells": [kit.short_name(c) for c in d.cells],
        "verdicts": [v.row() for v in result.verdicts],
        "release": {"written": d.released,
                    "file": result.release_path.name if result.release_path is not None else None,
                    "kept": [kit.short_name(c) for c in d.kept],
                    "left_out": {kit.short_name(c): [v.gate for v in vs] for c, vs in d.left_out.items()},
                    "set_misses": [f"{v.gate} {v.where}" for v in d.set_misses]},
        # per cell: the validation points of each certification made, in order, and whether the last certified
        "certifications": {kit.short_name(c): {"points": [sum(x.n for x in cand.certificates.values())
                                                          for cand in getattr(r, "certifications", [])],
                                               "certified": r.chosen is not None}
                           for c, r in result.release.items()},
        "cost": {k: rec.get(k) for k in ("wall_time_s", "python_s", "ngspice_points_used", "ngspice_seconds_used",
                                          "jobs")},
    })
