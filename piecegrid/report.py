"""Markdown reports: short, tables first, every figure from this run's own measurements."""

from __future__ import annotations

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
           f"ngspice points simulated in this run: {record['ngspice_points']} in "
           f"{record['ngspice_processes']} processes; wall time {record.get('wall_time_s', '-')} s "
           f"(points already in the cache cost nothing and are not counted).\n",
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
    out.append("Charge drawn from the input source over each edge / VDD, at input_net_transition 0.1 ns and "
               "0.005 pF on the output; worst side vector kept; capacitance = max(rise, fall).\n")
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
