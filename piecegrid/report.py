"""Markdown reports: short, tables first, every figure from this run's own measurements."""

from __future__ import annotations

import numpy as np

from . import kit
from .liberty.reader import shipped_cell


def _pct(ours: float, ref: float | None) -> str:
    if ref in (None, 0):
        return "-"
    return f"{100 * (ours - ref) / ref:+.1f} %"


def md_table(head: list[str], rows: list[list]) -> str:
    lines = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    lines += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(lines) + "\n"


def characterization_report(record: dict, ch) -> str:
    h = record["header"]
    shipped_path = kit.shipped_liberty(record["corner"])
    out = [f"# What piecegrid measured at {record['corner']}\n",
           f"ngspice points behind these results: {record['ngspice_points_used']}, {_hours(record)} of ngspice "
           f"process time; simulated in this run: {record['ngspice_points']} in {record['ngspice_processes']} "
           f"processes, the rest from the cache; wall time {record.get('wall_time_s', '-')} s.\n",
           f"Header from {h['source']}: time {h['time_unit']}, capacitance {h['cap_unit_value']:g} "
           f"{h['cap_unit_name']}, delay at {h['input_threshold_pct_rise']:g}/{h['output_threshold_pct_rise']:g} %, "
           f"transition {h['slew_lower_threshold_pct_rise']:g}-{h['slew_upper_threshold_pct_rise']:g} %, "
           f"slew_derate_from_library {h['slew_derate_from_library']:g}, "
           f"max_transition {h['default_max_transition']:g}.\n",
           "Shipped values are the kit's tt Liberty, shown only for comparison.\n",
           "## Outputs\n"]
    rows, pins = [], []
    for name, c in record["cells"].items():
        ref = shipped_cell(shipped_path, name)
        for o, f in c["functions"].items():
            rows.append([kit.short_name(name), o, f"`{f}`", f"{c['max_capacitance'][o]:.4g}",
                         f"{ref.pins[o]['max_capacitance']:.4g}" if o in ref.pins else "-",
                         _pct(c["max_capacitance"][o], ref.pins.get(o, {}).get("max_capacitance")),
                         sum(1 for a in c["arcs"] if f"->{o} " in a)])
        for p, caps in c["pin_capacitance"].items():
            rp = ref.pins.get(p, {})
            pins.append([kit.short_name(name), p, f"{caps['rise_capacitance']:.4g}", f"{caps['fall_capacitance']:.4g}",
                         f"{caps['capacitance']:.4g}", f"{rp.get('capacitance') or 0:.4g}",
                         _pct(caps["capacitance"], rp.get("capacitance")),
                         c["pin_capacitance_worst_vector"][p].get("rise_capacitance", "-")])
    out.append("max_capacitance: the load at which the worst output transition (input slew 0.01 ns or "
               "max_transition) reaches max_transition.\n")
    out.append(md_table(["cell", "output", "function (from DC runs)", "max_capacitance", "shipped", "diff", "arcs"], rows))
    out.append("\n## Input pins\n")
    from .characterize import PIN_CAP_LOAD_PF, PIN_CAP_SLEW_NS
    out.append("Charge drawn from the input source from the start of its ramp to its delay threshold, over the "
               f"volts it swings there, at input_net_transition {PIN_CAP_SLEW_NS:g} ns and {PIN_CAP_LOAD_PF:g} pF on "
               "the output; per edge the largest over the side vectors kept; capacitance = (rise + fall) / 2.\n")
    out.append(md_table(["cell", "pin", "rise_capacitance", "fall_capacitance", "capacitance", "shipped", "diff",
                         "worst vector (rise)"], pins))
    out.append("\n## Worst side vectors (default timing group)\n")
    wrows = []
    for name, c in record["cells"].items():
        for arc, per_grid in c["worst_side_vector"].items():
            vecs = next(iter(per_grid.values()))["vectors"]
            if len(vecs) < 2:
                continue
            worst = sorted({v["worst"] for v in per_grid.values()})
            wrows.append([kit.short_name(name), arc, len(vecs), ", ".join(worst)])
    out.append("Largest mean delay over the table; where grids disagree all winners are listed.\n")
    out.append(md_table(["cell", "arc", "side vectors", "worst"], wrows))
    return "\n".join(out)


# ------------------------------------------------------------------ the interpolation-loss study

def _f(x: float) -> str:
    return f"{100 * x:.2f}"


def _stats_rows(st: dict, keys: list) -> list[list]:
    return [[*k, st[k]["n"], _f(st[k]["median"]), _f(st[k]["p95"]), _f(st[k]["worst"])] for k in keys]


MODEL_ORDER = ("linear", "piecewise", "bilinear", "spline_linear", "spline_log", "surrogate", "shipped")


def _model_key(m: str) -> int:
    return MODEL_ORDER.index(m) if m in MODEL_ORDER else len(MODEL_ORDER)


def _grid_key(b):
    return (b.size if isinstance(b.size, int) else 0, b.spacing_1, b.spacing_2)


def _hours(record) -> str:
    h = record.get("ngspice_seconds_used", 0) / 3600
    timed, used = record.get("ngspice_points_timed", 0), record["ngspice_points_used"]
    return f"{h:.2f} h" + ("" if timed == used else f" (for the {timed} points whose time was recorded)")


def _facts(ch, grids, record) -> list[str]:
    import os
    return [f"Corner {ch.corner.name}, {getattr(ch, 'kind', 'plain')} netlists; cells: {', '.join(kit.short_name(c) for c in ch.cells)}; "
            f"grids: {', '.join(g.name for g in grids)}.",
            f"ngspice points behind these results: {record['ngspice_points_used']} (two transients each, one "
            f"per edge, each from its DC state), {_hours(record)} of ngspice process time; simulated by this run: {record['ngspice_points']} "
            f"in {record['ngspice_processes']} ngspice processes, {record.get('jobs', '-')} at a time on "
            f"{len(os.sched_getaffinity(0))} cores, the rest from the cache; wall time of this run "
            f"{record.get('wall_time_s', '-')} s.",
            (f"The {len(grids)} grids name {record['grid_points_named']} table points; "
             f"{record['grid_points_distinct']} of them are distinct runs (the 5-point axes are every other "
             f"value of the 9-point ones)." if "grid_points_named" in record else ""),
            "Wall time per phase (and the ngspice points each phase added to what the results rest on): " +
            ("; ".join(f"{k} {v:g} s" + (f" ({record['phase_points'][k]} points)" if k in record.get("phase_points", {})
                                         else "") for k, v in record.get("phases_s", {}).items()) or "-") + ".",
            "Error = (model - ngspice) / max(|ngspice|, 0.01 ns), in %. The floor 0.01 ns is the first "
            "index_1 value: delays near zero (they can be negative) would make relative error unbounded, and "
            "5 % of 10 ps is finer than the table resolves.",
            "Models: linear K1 + K2 x load and piecewise_cmos (3 load pieces), least squares on the grid, slew "
            "ignored; bilinear as OpenSTA's Table2::findValue (edge segments extended past the range); cubic "
            "spline (scipy RectBivariateSpline, kx = ky = 3, s = 0) on linear or log axes, continued linearly "
            "with its edge slope past the range; surrogate: Gaussian process on (ln slew, ln load) fitted to "
            "12, 25 or 49 ngspice runs (4 corners + scrambled Sobol), never to the table, continued linearly with "
            "its edge slope past the range of its samples.",
            "Point kinds: offgrid (64 per arc, in range, every coordinate > 1 % from every index of every grid), "
            "beyond (past either axis: 0.5x the first index, 1.5x and 2x the last), shipped (the index points of "
            "the kit's shipped table, for the default arc of each group)."]


def shipped_section(blocks, by_cell: bool) -> str:
    """Shipped tables against our ngspice: |error| statistics, plus the sign, which carries the reason."""
    sh = [b for b in blocks if b.model == "shipped"]
    if not sh:
        return ""
    groups: dict = {}
    for b in sh:
        key = (kit.short_name(b.arc.cell), b.table) if by_cell else (b.table,)
        groups.setdefault(key, []).append(b.err)
    rows = []
    for k in sorted(groups):
        e = np.concatenate(groups[k])
        a = np.abs(e)
        rows.append([*k, len(e), _f(np.median(a)), _f(np.percentile(a, 95)), _f(a.max()),
                     f"{100 * np.median(e):+.2f}", f"{100 * np.mean(e > 0):.0f} %"])
    head = (["cell"] if by_cell else []) + ["table", "n", "median", "p95", "worst", "signed median",
                                            "shipped slower"]
    return md_table(head, rows)


SHIPPED_REASON = (
    "The shipped tables come from the kit's own characterisation, which (judging by the kit's larger input pin "
    "capacitances, see characterization.md) included wiring parasitics; the plain netlists lack them (the "
    "extracted set, reports/study-<corner>_extracted.md, has them from Magic). "
    "Where a median exceeds 25 %, the sign says why: a positive signed median and 'shipped slower' well above "
    "50 % mean the shipped cell is slower than the plain netlist at most points, the direction missing "
    "parasitics take.")


def study_report(ch, grids, blocks, release, record, plots) -> str:
    from .compare import group_stats, worst_point
    out = ["# Interpolation-loss study\n", *[s + "\n" for s in _facts(ch, grids, record)]]
    for kind in ("offgrid", "beyond", "shipped"):
        bl = [b for b in blocks if b.kind == kind and b.model != "shipped"]
        if not bl:
            continue
        st = group_stats(bl, lambda b: (b.model, b.grid, b.table))
        keys = sorted(st, key=lambda k: (_model_key(k[0]), k[1], k[2]))
        out.append(f"\n## {kind}: model x grid x table (|error| %)\n")
        out.append(md_table(["model", "grid", "table", "n", "median", "p95", "worst"], _stats_rows(st, keys)))
    out.append("\n## Per cell and model, off-grid (|error| %, all arcs, tables and grids or run counts)\n")
    st = group_stats([b for b in blocks if b.kind == "offgrid" and b.model != "shipped"],
                     lambda b: (kit.short_name(b.arc.cell), b.model))
    keys = sorted(st, key=lambda k: (k[0], _model_key(k[1])))
    out.append(md_table(["cell", "model", "n", "median", "p95", "worst"], _stats_rows(st, keys)))
    out.append("\n## Per cell, bilinear, off-grid (|error| %, all arcs and tables)\n")
    bl = [b for b in blocks if b.model == "bilinear" and b.kind == "offgrid"]
    st = group_stats(bl, lambda b: (kit.short_name(b.arc.cell), b.grid))
    out.append(md_table(["cell", "grid", "n", "median", "p95", "worst"], _stats_rows(st, sorted(st))))
    out.append("\n## Shipped tables against this project's ngspice\n")
    out.append("Error = (shipped - ngspice) / max(|ngspice|, 0.01 ns) at the shipped index points; " + SHIPPED_REASON
               + "\n")
    out.append(shipped_section(blocks, False))
    out.append("\n" + shipped_section(blocks, True))
    out.append("\n## Worst arcs (bilinear, off-grid)\n")
    per_arc = {}
    for b in bl:
        per_arc.setdefault((b.arc, b.table, b.grid), []).append(b)
    ranked = sorted(per_arc.items(), key=lambda kv: -max(np.abs(x.err).max() for x in kv[1]))[:15]
    rows = []
    for (arc, table, grid), bs in ranked:
        wb, k = worst_point(bs)
        rows.append([arc.name, table, grid, _f(abs(wb.err[k])), f"{wb.slew[k]:g}", f"{wb.load[k]:g}",
                     f"{wb.ref[k]:.5g}", f"{wb.pred[k]:.5g}"])
    out.append(md_table(["arc", "table", "grid", "worst %", "slew ns", "load pF", "ngspice", "bilinear"], rows))
    out.append("\n" + release_section(release))
    out.append("\n## Plots\n")
    out += [f"- plots/{p.name}" for p in plots]
    return "\n".join(out) + "\n"


def _indices_text(c) -> str:
    """How a candidate's indices were set: a regular spacing, or optimised (shared how)."""
    if c.mode == "regular":
        return c.label.split("_", 1)[1].replace("_", " / ")
    return f"optimised {c.mode}"


def release_section(release) -> str:
    """The certified release grid per cell: size, indices, points, certificate, reach, cost."""
    from .compare import RELEASE_TOLERANCE
    from .points import MAX_CERTIFICATIONS
    tol = 100 * RELEASE_TOLERANCE
    rows, reasons = [], []
    for cell, r in release.items():
        b = r.best
        reach = min(r.reach.values()) if r.reach else float("nan")
        cost = sum(r.runs.values())
        status = "yes" if r.chosen else "**NO**"
        made = getattr(r, "certifications", [])
        each = [sum(c.n for c in x.certificates.values()) for x in made]
        rows.append([kit.short_name(cell), status, f"{b.size}x{b.size}", _indices_text(b), r.table_points,
                     f"{100 * r.table_points / 81:.0f} %", _f(r.worst), r.where, r.validation_points,
                     f"{len(made)} ({', '.join(str(k) for k in each)})" if made else "0",
                     _f(b.selection_worst), f"{reach:g}x", cost,
                     f"{_f(r.held_out[0])} ({r.held_out[2]})" if r.held_out else "-"])
        if b.size > 9 or not r.chosen:
            nine = [x for x in r.tried if x.size == 9]
            best9 = min(nine, key=lambda x: (x.selection_worst if np.isfinite(x.selection_worst) else np.inf,
                                             x.predicted), default=None)
            if best9 is not None:
                got = (f"selection runs {_f(best9.selection_worst)} % at {best9.selection_where}"
                       if np.isfinite(best9.selection_worst) else
                       f"the dense run predicts {_f(best9.predicted)} % (not simulated)")
                reasons.append(f"- {kit.short_name(cell)}: no table of 9 or fewer points a side keeps "
                               f"{tol:g} %; the best 9x9 ({best9.label}): {got}.")
    certified = [r for r in release.values() if r.chosen]
    small = [r for r in certified if r.size <= 7]
    out = ["## Certified release grid per cell\n",
           f"Per cell, the smallest table size N (5, 7, 9; then 11, 13, ... with the reason below) whose bilinear "
           f"tables, read as OpenSTA reads them, stay within {tol:g} % of ngspice at fresh validation points "
           f"(128 per timing group, both edges each, every `when` group included, none used to choose the "
           f"indices, none within 1 % of an index). At each N the candidates are the regular grids, then indices "
           f"optimised per output (one template per cell), per timing group, and per table. A candidate "
           f"must first hold the tolerance at its selection runs: one ngspice run in every cell of every table, "
           f"where the dense run says the error is largest. Those that do are ranked on the selection runs "
           f"alone (size, then coarser sharing, then the least selection worst) and only the first is certified, "
           f"on a validation draw of its own (seed 29 + k for the cell's k-th certification, drawn after the "
           f"choice, none of its points run before); if it misses, the next in that ranking is certified on a "
           f"new draw, at most {MAX_CERTIFICATIONS} draws a cell. Validation decides whether a candidate is "
           f"certified, never which one is tried. 'certifications': how many were made and the validation points "
           f"of each; 'worst %' and 'where' are the last one's (the certified one's, where one certified). "
           f"'reach': how far past the last index_1 and index_2 (both at once) every table stays "
           f"within {tol:g} % (the release library's max_transition on inputs and max_capacitance on outputs "
           f"stop there). 'runs': ngspice points this cell's release named (dense, table, selection, "
           f"validation, reach; shared with the study's grids where they coincide). 'held-out': after the "
           f"release, fresh runs at random log-uniform points per timing group (a seed of their own), checked "
           f"before they run to be none of the selection, validation, dense or table points and > 1 % from "
           f"every index, read with the released tables; a score reported beside the certificate.\n",
           f"Certified: {len(certified)} of {len(release)} cells; at 7x7 or fewer: {len(small)} "
           f"({', '.join(kit.short_name(r.cell) for r in small) or 'none'}).\n",
           md_table(["cell", "certified", "N", "indices", "points per table", "of 9x9", "worst %", "where",
                     "validation points", "certifications (points each)", "selection worst %", "reach", "runs",
                     "held-out worst % (runs)"], rows)]
    if reasons:
        out.append("\nWhy more than 9 points a side (measured):\n\n" + "\n".join(reasons) + "\n\n"
                   "Wherever |ngspice| is below the 0.01 ns floor (a delay crossing zero at slow input and light "
                   "load), 5 % is 0.5 ps: the table must follow the surface there to half a picosecond.\n")
    return "\n".join(out)


def summary_report(ch, grids, blocks, release, record) -> str:
    """The short committed summary: a few tables, regenerated by `make study`."""
    from .compare import group_stats
    out = [f"# piecegrid study summary: {ch.tag}\n",
           f"Regenerated by `make study` (full tables in build/study/{ch.tag}/report.md, every value in "
           f"build/study/{ch.tag}/errors.csv).\n", *[s + "\n" for s in _facts(ch, grids, record)]]
    for kind in ("offgrid", "beyond"):
        bl = [b for b in blocks if b.kind == kind and b.model not in ("shipped", "surrogate")]
        st = group_stats(bl, lambda b: (b.model, b.size))
        keys = sorted(st, key=lambda k: (_model_key(k[0]), k[1]))
        out.append(f"\n## {kind}: |error| % by model and table size (all spacings, arcs, tables)\n")
        out.append(md_table(["model", "size", "n", "median", "p95", "worst"], _stats_rows(st, keys)))
    bl = [b for b in blocks if b.kind == "offgrid" and b.model == "bilinear"]
    st = group_stats(bl, lambda b: (b.size, b.spacing_1, b.spacing_2))
    out.append("\n## Bilinear, off-grid: spacing of index_1 / index_2\n")
    out.append(md_table(["size", "index_1", "index_2", "n", "median", "p95", "worst"], _stats_rows(st, sorted(st))))
    bl = [b for b in blocks if b.model == "surrogate"]
    st = group_stats(bl, lambda b: (b.size, b.kind))
    out.append("\n## Surrogate: |error| % against ngspice runs used\n")
    out.append(md_table(["runs", "points", "n", "median", "p95", "worst"], _stats_rows(st, sorted(st))))
    if any(b.model == "shipped" for b in blocks):
        out.append("\n## Kit's shipped tt tables against this project's ngspice (shipped index points)\n")
        out.append(SHIPPED_REASON + "\n")
        out.append(shipped_section(blocks, False))
    out.append("\n" + release_section(release))
    return "\n".join(out) + "\n"


def gates_section(verdicts, decision, release_path) -> str:
    """Every gate measured on this set, met or not, and what the release library holds."""
    from .gates import _fmt, _fmt_limit
    rows = [[v.gate, v.where, _fmt(v), _fmt_limit(v), "met" if v.met else "**MISSED**", v.detail] for v in verdicts]
    if decision.released:
        head = (f"Release library `{release_path.name}`: {len(decision.kept)} of {len(decision.cells)} cells "
                f"({', '.join(kit.short_name(c) for c in decision.kept)}).")
    else:
        head = "**No release library written**: " + "; ".join(decision.lines()) + "."
    left = [f"- {line}" for line in decision.lines()] if decision.released else []
    return "\n".join(["## Gates and the release\n",
                      "Each gate with its limit from the register (piecegrid/targets.toml), measured on the tables "
                      "that would be written (piecegrid/gates.py). A cell that misses release_worst is left out; a "
                      "set that misses shipped_median (raw tables), timed_path or dcalc is not released. What is "
                      "left out stands on `piecegrid unmet`.\n", head + "\n", *left,
                      md_table(["gate", "on", "measured", "limit", "verdict", "detail"], rows)]) + "\n"
