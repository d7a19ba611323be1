"""The three proofs as one step of the study, and their section of the report."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..liberty.reader import read_library
from . import dcalc, paths, reference


@dataclass
class Proofs:
    dcalc: list = field(default_factory=list)         # (cell, pin, out, sense, when, Agreement)
    reference_ours: list = field(default_factory=list)
    reference_sta: list = field(default_factory=list)
    reference_note: str = ""
    paths: list = field(default_factory=list)         # PathResult

    @property
    def ok(self) -> bool:
        return (all(a.agrees for *_, a in self.dcalc)
                and all(c.ok for c in self.reference_ours + self.reference_sta)
                and all(p.passed for p in self.paths))


def dcalc_proof(liberty: Path) -> list:
    """Every timing group, default and `when`: OpenSTA's lookups against ours.

    report_dcalc prints one block per timing group of a pin pair without naming it; the Tcl lists
    the pair's timing edges (sense and cond, OpenSTA's copy of `when`) in the order it prints them,
    so each block is compared with its own group. Returns (cell, pin, out, sense, when, Agreement).
    """
    _, cells = read_library(liberty)
    out = []
    for name, cell in cells.items():
        ins = [p for p, a in cell.pins.items() if a["direction"] == "input"]
        outs = [p for p, a in cell.pins.items() if a["direction"] == "output"]
        pairs: dict = {}
        for t in cell.timing:
            pairs.setdefault((t.related_pin, t.out), []).append(t)
        for (pin, o), groups in pairs.items():
            q = []
            for t in groups:
                for idx in {(tuple(tab.index_1), tuple(tab.index_2)) for tab in t.tables.values()}:
                    q += dcalc.query_points(*idx)
            q = list(dict.fromkeys(q))
            dc = dcalc.opensta_lookups(liberty, name, ins, outs, pin, o, q)
            for t in groups:
                agreements = dcalc.compare(dc, t)
                if len(agreements) != 4 or any(a.n != len(q) for a in agreements):
                    from ..errors import PiecegridError
                    raise PiecegridError(f"{name} {pin}->{o} {t.sense} when '{t.when}': OpenSTA printed "
                                         f"{[a.n for a in agreements]} lookups for {len(q)} queries")
                for a in agreements:
                    out.append((name, pin, o, t.sense, t.when, a))
    return out


def reference_proof(folder: Path, fixture: Path) -> tuple[list, list]:
    src = reference.find_text(folder)
    return reference.recompute(src, fixture)


def path_proof(specs, cells: dict, liberty: Path, header, sides=None) -> list:
    results = []
    for spec in specs:
        if all(kit.full_name(s.cell) in cells for s in spec.stages) and all(
                kit.full_name(f[0]) in cells for s in spec.stages for f in s.fanout):
            results += paths.time_path(spec, cells, liberty, header, sides)
    return results


def _pct(x: float) -> str:
    return f"{100 * x:+.2f}"


def report_section(p: Proofs) -> str:
    from ..report import md_table
    out = ["## Proofs against OpenSTA\n",
           "### Bilinear lookup equals report_dcalc\n",
           "OpenSTA (`set_delay_calculator lumped_cap`, `report_dcalc -digits 6`) against piecegrid's lookup of "
           "the same release Liberty, at grid points, on grid lines, inside cells and past both edges. 'equal' "
           "counts values whose 6 printed decimals are identical; 'agree' means every value is within one unit of "
           "the 6th decimal plus the rounding of OpenSTA's single-precision arithmetic (4 float ulps of the "
           "largest corner value, times the sum of the interpolation weights' magnitudes: 1 inside the table, "
           "more past an edge). Measured reason for that bound: OpenSTA stores times in float seconds; at "
           "input_net_transition 3 ns (2x the last index) values near 3 ns came out 1.2e-6 to 1.7e-6 ns from "
           "ours, 5 to 7 float ulps (2.4e-7 ns each), where a 6-decimal print resolves 1e-6. Past the edges "
           "OpenSTA extrapolates silently; piecegrid does the same and warns.\n"]
    rows = [[kit.short_name(c), f"{pin}->{o}", s, w or "-", a.table, a.n, a.equal, a.within, a.beyond,
             f"{a.worst_diff:.2g}", "yes" if a.agrees else "NO"] for c, pin, o, s, w, a in p.dcalc]
    out.append("Every timing group is proven by itself, `when` groups included: report_dcalc prints one block "
               "per group of a pin pair without naming it, so the pair's timing edges are listed first with "
               "their `cond` (OpenSTA's copy of `when`), in the order report_dcalc prints them.\n")
    out.append(md_table(["cell", "arc", "sense", "when", "table", "queries", "equal", "within bound", "beyond",
                         "worst |diff| ns", "agree"], rows))
    out.append("\n### The reference text recomputed\n")
    if p.reference_note:
        out.append(p.reference_note + "\n")
    rows = [[c.name, c.printed, c.recomputed, s.recomputed, "yes" if c.ok and s.ok else "NO"]
            for c, s in zip(p.reference_ours, p.reference_sta)]
    out.append(md_table(["worked number", "text", "piecegrid", "OpenSTA", "equal"], rows))
    out.append("\n### Whole paths against ngspice\n")
    out.append(f"Arrival at the path end (ns, from the input's 50 % point); tolerance {100 * paths.TOLERANCE:g} %. "
               "Per-stage arrivals follow.\n")
    rows = [[r.name, r.edge, f"{r.sta_arrival:.4f}", f"{r.spice_arrival:.4f}", _pct(r.error),
             "yes" if not r.edge_mismatches else "NO"] for r in p.paths]
    out.append(md_table(["path", "input edge", "OpenSTA", "ngspice", "error %", "edges agree"], rows))
    for r in p.paths:
        rows = [[pin, f"{a:.4f}", f"{b:.4f}", se or "-", ne] for pin, a, b, se, ne in r.stages]
        out.append(f"\n{r.name}, input {r.edge}:\n\n" + md_table(["pin", "OpenSTA", "ngspice", "STA edge",
                                                                    "ngspice edge"], rows))
    return "\n".join(out) + "\n"


def summary_section(p: Proofs) -> str:
    """A few lines for the committed summary."""
    from ..report import md_table
    n = sum(a.n for *_, a in p.dcalc)
    out = ["## Proofs against OpenSTA\n",
           f"- report_dcalc against piecegrid's lookup of the release library: {len(p.dcalc)} tables, {n} queries, "
           f"{sum(a.equal for *_, a in p.dcalc)} equal in all 6 printed decimals, "
           f"{sum(a.within for *_, a in p.dcalc)} within the printed digit plus OpenSTA's float rounding, worst "
           f"|diff| {max((a.worst_diff for *_, a in p.dcalc), default=0):.2g} ns.",
           f"- The reference text's worked numbers: {sum(c.ok for c in p.reference_ours)} of "
           f"{len(p.reference_ours)} recomputed by piecegrid, {sum(c.ok for c in p.reference_sta)} of "
           f"{len(p.reference_sta)} by OpenSTA, at the text's precision." if p.reference_ours else
           f"- The reference text: {p.reference_note}",
           "", md_table(["path", "input edge", "OpenSTA ns", "ngspice ns", "error %", "edges agree"],
                        [[r.name, r.edge, f"{r.sta_arrival:.4f}", f"{r.spice_arrival:.4f}", _pct(r.error),
                          "yes" if not r.edge_mismatches else "NO"] for r in p.paths])]
    return "\n".join(out) + "\n"
