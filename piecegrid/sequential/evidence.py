"""Flip-flops and latches against the kit's shipped tables, at the shipped index points, from fresh runs.

    python -m piecegrid.sequential.evidence [--netlist build/extracted/extracted_c.spice] -j 2

Per arc type: CLK->Q delay (cell_rise, cell_fall) and transition (rise_, fall_transition) at the
shipped 7x7 (clock slew x load) points, error (shipped - ours) / max(|ours|, 0.01 ns) as the study's (a latch: GATE->Q, and D->Q while open);
setup and hold (rise_ and fall_constraint) at the shipped 3x3 (clock slew x data slew) points and
min_pulse_width at the shipped clock slews, as differences in ps (constraints cross zero, so a
relative error means nothing there), beside the bisection resolution; pin capacitance and
max_capacitance beside the shipped values. Every value of ours is an ngspice run at that point
(the runner's cache serves points already run).
"""

from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..cache import Cache, default_folder
from ..errors import PiecegridError
from ..liberty.reader import shipped_cell
from ..runner import Runner
from . import clock_to_q, constraints, pulse_width
from .constraints import CRITERION, RESOLUTION_PS

FLOOR_NS = 0.01
ARC_TYPES = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition"),
             "D->Q delay": ("cell_rise", "cell_fall"), "D->Q transition": ("rise_transition", "fall_transition"),
             "setup": ("setup",), "hold": ("hold",), "min_pulse_width": ("min_pulse_width",),
             "enable setup": ("setup",), "enable hold": ("hold",),
             "async delay": ("cell_rise", "cell_fall"), "async transition": ("rise_transition", "fall_transition"),
             "recovery": ("recovery",), "removal": ("removal",), "async min_pulse_width": ("min_pulse_width",),
             "clock pin power": ("rise_power", "fall_power"), "D pin power": ("rise_power", "fall_power"),
             "Q internal power": ("rise_power", "fall_power"), "leakage": ("state",)}
RELATIVE = ("delay", "transition", "D->Q delay", "D->Q transition", "async delay", "async transition",
            "clock pin power", "D pin power", "Q internal power", "leakage")


@dataclass
class Compared:
    cell: str
    arc_type: str                 # delay, transition (relative), setup, hold, min_pulse_width (ps)
    table: str
    points: int
    ours: np.ndarray
    other: np.ndarray            # the shipped table (compare) or the library's lookup (offgrid)
    floor: float = FLOOR_NS      # of a relative error's denominator: 0.01 ns, or an energy (power/check.floor)

    @property
    def relative(self) -> bool:
        return self.arc_type in RELATIVE

    @property
    def err(self) -> np.ndarray:
        """Relative error (delay, transition, power) or the other value minus ours in ps (constraints)."""
        if self.relative:
            return (self.other - self.ours) / np.maximum(np.abs(self.ours), self.floor)
        return (self.other - self.ours) * 1e3


def _shipped_timing(cell, pin: str, ttype: str):
    found = [t for t in cell.timing if t.out == pin and t.timing_type == ttype]
    if not found:
        raise PiecegridError(f"{cell.name}: the shipped Liberty has no {ttype} timing on {pin}")
    return found[0]


def compare_clock_to_q(flops: dict, ref: dict, runner: Runner, power: bool = False) -> list[Compared]:
    """CLK->Q delay and transition at the shipped index points (with power: the flops' power as well, from
    the same runs)."""
    benches = {c: f.bench for c, f in flops.items()}
    axes = {}
    for c, f in flops.items():
        cq = _shipped_timing(ref[c], f.bench.out, "rising_edge").tables["cell_rise"]
        axes[c] = (cq.index_1, cq.index_2)
    ours_cq = clock_to_q.tables(runner, benches, {c: f.model for c, f in flops.items()}, axes)
    out = []
    for c, f in flops.items():
        cq = _shipped_timing(ref[c], f.bench.out, "rising_edge")
        for arc_type in ("delay", "transition"):
            for t in ARC_TYPES[arc_type]:
                out.append(Compared(c, arc_type, t, ours_cq[c][t].size, ours_cq[c][t].ravel(),
                                    cq.tables[t].values.ravel()))
        if power and f.power is not None:
            out += _compare_power(f, ref[c], ours_cq[c], axes[c])
    return out


def _compare_power(f, ref, cq: dict, axes: tuple) -> list[Compared]:
    """The flop's (latch's) power against the kit's: its clock and D pins' own energy at the shipped
    slews, Q's internal_power related to the clock at the shipped CLK->Q points (the same runs), and
    the leakage per state (the kit's `when` states, the same literals), relative to max(|ours|, the
    energy the lightest load stores) and to ours."""
    from ..power.check import floor
    from . import power
    b = f.bench
    fl = floor(b.vdd)
    out = []
    for pin, arc_type in ((b.clock, "clock pin power"), (b.data, "D pin power")):
        group = next((g for g in ref.power if g.pin == pin and not g.related_pin), None)
        if group is None or pin not in f.power.pins:
            continue
        for t, rising in (("rise_power", True), ("fall_power", False)):
            slews = group.tables[t].index_1
            ours = np.array([f.power.pins[pin].at(float(x), rising) for x in slews])
            out.append(Compared(f.name, arc_type, t, len(ours), ours, group.tables[t].values.ravel(), fl))
    group = next((g for g in ref.power if g.pin == b.out and g.related_pin == b.clock), None)
    if group is not None and np.allclose(group.tables["rise_power"].index_1, axes[0]) and \
            np.allclose(group.tables["rise_power"].index_2, axes[1]):
        arc = power.arc_power(b, cq["energy_rise"], cq["energy_fall"], cq["end_rise"], axes[0], axes[1],
                              f.power.pins[b.clock], power.CLOCK_EDGES)
        for t in ("rise_power", "fall_power"):
            out.append(Compared(f.name, "Q internal power", t, arc[t].size, arc[t].ravel(),
                                group.tables[t].values.ravel(), fl))
    mine = {frozenset(st.when.split("&")): st.value for st in f.power.leakage}
    theirs = {frozenset(w.split("&")): v for w, v in ref.leakage.items()}
    common = [k for k in theirs if k in mine]
    if common:
        out.append(Compared(f.name, "leakage", "state", len(common), np.array([mine[k] for k in common]),
                            np.array([theirs[k] for k in common]), 0.0))
    return out


def compare_transparent(latches: dict, ref: dict, runner: Runner) -> list[Compared]:
    """A latch's D -> Q (combinational, while open) at the shipped index points."""
    from . import transparent
    axes = {}
    for c, f in latches.items():
        t = _shipped_timing(ref[c], f.bench.out, "combinational").tables["cell_rise"]
        axes[c] = (t.index_1, t.index_2)
    ours = transparent.tables(runner, latches, axes)
    out = []
    for c, f in latches.items():
        tg = _shipped_timing(ref[c], f.bench.out, "combinational")
        for arc_type in ("D->Q delay", "D->Q transition"):
            for t in ARC_TYPES[arc_type]:
                out.append(Compared(c, arc_type, t, ours[c][t].size, ours[c][t].ravel(), tg.tables[t].values.ravel()))
    return out


def _setup_type(b) -> str:
    return "setup_falling" if b.latch else "setup_rising"


def compare(flops: dict, runner: Runner, corner: str = "tt") -> list[Compared]:
    from .liberty import timing_types
    benches = {c: f.bench for c, f in flops.items()}
    ref = {c: shipped_cell(kit.shipped_liberty(corner), c) for c in flops}
    out = compare_clock_to_q(flops, ref, runner, power=True)
    latches = {c: f for c, f in flops.items() if f.bench.latch}
    if latches:
        out += compare_transparent(latches, ref, runner)
    cst, mpw = {}, {}
    for c, f in flops.items():
        b = f.bench
        st = _shipped_timing(ref[c], b.data, _setup_type(b)).tables["rise_constraint"]
        cst[c] = (st.index_1, st.index_2)
        mpw[c] = _shipped_timing(ref[c], b.clock, "min_pulse_width").tables["rise_constraint"].index_1
    load = {c: f.constraint_load for c, f in flops.items()}
    est = {c: f.est(f.constraint_load) for c, f in flops.items()}
    ours_cst, _ = constraints.tables(runner, benches, cst, load, est)
    ours_mpw, _ = pulse_width.tables(runner, benches, mpw, load, est)
    for c, f in flops.items():
        b = f.bench
        for pin, prefix in ((b.data, ""), (b.enable, "enable ")):
            for kind, ttype in timing_types(b).items() if pin else ():
                tg = _shipped_timing(ref[c], pin, ttype)
                for t in constraints.CONSTRAINT_TABLES:
                    ours = ours_cst[c][pin][kind][t]
                    out.append(Compared(c, prefix + kind.removeprefix("latch_"), t, ours.size, ours.ravel(),
                                        tg.tables[t].values.ravel()))
        tg = _shipped_timing(ref[c], b.clock, "min_pulse_width")
        for t in (t for t in constraints.CONSTRAINT_TABLES if t in ours_mpw[c]):      # a latch: rise only
            out.append(Compared(c, "min_pulse_width", t, ours_mpw[c][t].size, ours_mpw[c][t].ravel(),
                                tg.tables[t].values.ravel()))
    asyn = {c: f for c, f in flops.items() if f.bench.asynchronous}
    if asyn:
        out += compare_async(asyn, ref, runner, load, est)
    return out


def compare_async(flops: dict, ref: dict, runner: Runner, load: dict, est: dict) -> list[Compared]:
    """The clear/preset arc, recovery, removal and the pin's pulse width at the shipped index points."""
    from . import asynchronous
    benches = {c: f.bench for c, f in flops.items()}
    arcs, cst = {}, {}
    for c, f in flops.items():
        b = f.bench
        arcs[c] = _shipped_timing(ref[c], b.out, f.state.asynchronous)
        st = _shipped_timing(ref[c], b.asynchronous, "recovery_rising").tables["rise_constraint"]
        mpw = _shipped_timing(ref[c], b.asynchronous, "min_pulse_width").tables["fall_constraint"]
        # one axes for both: the recovery index, and the pulse over the recovery table's pin slews
        if not np.allclose(st.index_2, mpw.index_1):
            raise PiecegridError(f"{c}: shipped recovery and pulse-width indices differ")
        cst[c] = (st.index_1, st.index_2)
    axes = {}
    for c, f in flops.items():
        tab = arcs[c].tables[asynchronous.tables_of(f.bench)[0]]
        axes[c] = (tab.index_1, tab.index_2)
    ours_arc = asynchronous.arc_tables(runner, benches, {c: f.est for c, f in flops.items()}, axes)
    ours_cst, _ = asynchronous.constraint_tables(runner, benches, cst, load, est)
    out = []
    for c, f in flops.items():
        b = f.bench
        delay, slew = asynchronous.tables_of(b)
        out.append(Compared(c, "async delay", delay, ours_arc[c][delay].size, ours_arc[c][delay].ravel(),
                            arcs[c].tables[delay].values.ravel()))
        out.append(Compared(c, "async transition", slew, ours_arc[c][slew].size, ours_arc[c][slew].ravel(),
                            arcs[c].tables[slew].values.ravel()))
        for kind in ("recovery", "removal"):
            tg = _shipped_timing(ref[c], b.asynchronous, f"{kind}_rising")
            ours = ours_cst[c][kind]["rise_constraint"]
            out.append(Compared(c, kind, "rise_constraint", ours.size, ours.ravel(),
                                tg.tables["rise_constraint"].values.ravel()))
        tg = _shipped_timing(ref[c], b.asynchronous, "min_pulse_width")
        ours = ours_cst[c]["min_pulse_width"]["fall_constraint"]
        out.append(Compared(c, "async min_pulse_width", "fall_constraint", ours.size, ours.ravel(),
                            tg.tables["fall_constraint"].values.ravel()))
    return out


OFFGRID_CQ = 16           # CLK->Q points per flop, in range, > 1 % from every index value (points.offgrid)
OFFGRID_CONSTRAINT = 4    # (clock slew, data slew) points per flop, each bisected for setup and hold, rise and fall
OFFGRID_AXIS = (4, 2)     # off-grid values a side of the tensors for the other 2-D arcs (D->Q, clear/preset
                          # arc) and the other constraints (recovery, removal; pulse widths over the first)


def _axis_values(pairs: list, k: int) -> tuple[np.ndarray, np.ndarray]:
    """k values a side from off-grid (x, y) pairs: every value > 1 % from every index on its own axis, so
    the k x k tensor of them is off-grid too, and the existing table procedures run it unchanged."""
    xs = np.array(sorted(dict.fromkeys(x for x, _ in pairs))[:k])
    ys = np.array(sorted(dict.fromkeys(y for _, y in pairs))[:k])
    if len(xs) < k or len(ys) < k:
        raise PiecegridError(f"could not place {k} off-grid values a side")
    return xs, ys


def _lookup_1d(index, values, x) -> np.ndarray:
    """A 1-D table (min_pulse_width over slew) as OpenSTA reads it: linear between its points, the end segment
    extended past either end (models.bilinear.lookup_1d; np.interp would clamp there)."""
    from ..models.bilinear import lookup_1d
    return lookup_1d(index, values, x).astype(float)


def offgrid(flops: dict, runner: Runner) -> list[Compared]:
    """The flop's own tables (bilinear, as OpenSTA reads them; 1-D tables linear) at off-grid points against
    fresh runs there: CLK->Q and Q's internal power (from the same runs), a latch's D->Q, a clear or preset
    arc as relative errors; setup, hold, recovery, removal and the pulse widths in ps (the table's
    interpolation error plus the bisection's resolution)."""
    from ..models.bilinear import lookup
    from ..points import offgrid as place
    from ..power.check import floor as energy_floor
    from . import asynchronous, power, transparent
    out = []
    benches = {c: f.bench for c, f in flops.items()}
    cq_pts, cst_pts, axes, cst_axes = {}, {}, {}, {}
    k_arc, k_cst = OFFGRID_AXIS
    for c, f in flops.items():
        (i1, i2), (k1, k2) = f.cq_index, f.constraint_index
        cq_pts[c] = place((i1[0], i1[-1]), (i2[0], i2[-1]), i1, i2, OFFGRID_CQ)
        cst_pts[c] = place((k1[0], k1[-1]), (k2[0], k2[-1]), k1, k2, OFFGRID_CONSTRAINT)
        axes[c] = _axis_values(cq_pts[c], k_arc)
        cst_axes[c] = _axis_values(place((k1[0], k1[-1]), (k2[0], k2[-1]), k1, k2, 4 * k_cst), k_cst)
    points = [clock_to_q.CqPoint(c, s, ld, f.est(ld)) for c, f in flops.items() for s, ld in cq_pts[c]]
    ran = clock_to_q.run(runner, benches, points, "CLK->Q off-grid")
    searches = []
    for c, f in flops.items():
        b = f.bench
        for s, d in cst_pts[c]:
            searches += constraints.constraint_searches(b, [s], [d], f.constraint_load, f.est(f.constraint_load),
                                                        constraints.LATCH_KINDS if b.latch else constraints.KINDS)
    constraints.bisect(runner, benches, searches, "setup/hold off-grid")
    load = {c: f.constraint_load for c, f in flops.items()}
    est = {c: f.est(f.constraint_load) for c, f in flops.items()}
    mpw, _ = pulse_width.tables(runner, benches, {c: cst_axes[c][0] for c in flops}, load, est)
    latches = {c: f for c, f in flops.items() if f.bench.latch}
    dq = transparent.tables(runner, latches, {c: axes[c] for c in latches}) if latches else {}
    asyn = {c: f for c, f in flops.items() if f.bench.asynchronous}
    if asyn:
        ab = {c: f.bench for c, f in asyn.items()}
        async_arc = asynchronous.arc_tables(runner, ab, {c: f.est for c, f in asyn.items()},
                                            {c: axes[c] for c in asyn})
        async_cst, _ = asynchronous.constraint_tables(runner, ab, {c: cst_axes[c] for c in asyn}, load, est)
    for c, f in flops.items():
        b = f.bench
        (i1, i2), (k1, k2) = f.cq_index, f.constraint_index
        mine = [r for r in ran if r.point.cell == c]
        x1, x2 = np.array([r.point.slew for r in mine]), np.array([r.point.load for r in mine])
        for arc_type in ("delay", "transition"):
            for t in ARC_TYPES[arc_type]:
                model = lookup(i1, i2, f.cq[t], x1, x2).astype(float)
                out.append(Compared(c, arc_type, t, len(mine), np.array([r.values[t] for r in mine]), model))
        if f.power is not None and b.clock in f.power.arcs:
            # Q's internal_power related to the clock, from the same runs' E(VPWR), as power.arc_power makes it
            own = f.power.pins[b.clock]
            got = [power.arc_power(b, r.values["energy_rise"], r.values["energy_fall"], r.values["end_rise"],
                                   [r.point.slew], [r.point.load], own, power.CLOCK_EDGES) for r in mine]
            (p1, p2), tabs = f.power.arc_index[b.clock], f.power.arcs[b.clock]
            for t in ("rise_power", "fall_power"):
                out.append(Compared(c, "Q internal power", t, len(mine), np.array([float(g[t][0, 0]) for g in got]),
                                    lookup(p1, p2, tabs[t], x1, x2).astype(float), energy_floor(b.vdd)))
        for kind in constraints.LATCH_KINDS if b.latch else constraints.KINDS:
            for rise, t in ((True, "rise_constraint"), (False, "fall_constraint")):
                got = [s for s in searches if s.probe.cell == c and s.probe.kind == kind and s.probe.data_rise == rise]
                y1 = np.array([s.probe.clk_slew for s in got])
                y2 = np.array([s.probe.data_slew for s in got])
                model = lookup(k1, k2, f.constraint[kind][t], y1, y2).astype(float)
                out.append(Compared(c, kind.removeprefix("latch_"), t, len(got), np.array([s.value for s in got]),
                                    model))
        for t, ours in mpw.get(c, {}).items():
            out.append(Compared(c, "min_pulse_width", t, len(ours), ours,
                                _lookup_1d(f.mpw_index, f.mpw[t], cst_axes[c][0])))
        a1, a2 = axes[c]
        g1, g2 = np.meshgrid(a1, a2, indexing="ij")
        if c in dq:
            for arc_type in ("D->Q delay", "D->Q transition"):
                for t in ARC_TYPES[arc_type]:
                    out.append(Compared(c, arc_type, t, dq[c][t].size, dq[c][t].ravel(),
                                        lookup(i1, i2, f.transparent[t], g1.ravel(), g2.ravel()).astype(float)))
        if c in asyn:
            delay, slew = asynchronous.tables_of(b)
            for arc_type, t in (("async delay", delay), ("async transition", slew)):
                out.append(Compared(c, arc_type, t, async_arc[c][t].size, async_arc[c][t].ravel(),
                                    lookup(i1, i2, f.async_arc[t], g1.ravel(), g2.ravel()).astype(float)))
            c1, c2 = cst_axes[c]
            h1, h2 = np.meshgrid(c1, c2, indexing="ij")
            for kind in ("recovery", "removal"):
                ours = async_cst[c][kind]["rise_constraint"]
                model = lookup(k1, k2, f.async_constraint[kind]["rise_constraint"], h1.ravel(), h2.ravel())
                out.append(Compared(c, kind, "rise_constraint", ours.size, ours.ravel(), model.astype(float)))
            ours = async_cst[c]["min_pulse_width"]["fall_constraint"]
            out.append(Compared(c, "async min_pulse_width", "fall_constraint", ours.size, ours,
                                _lookup_1d(k2, f.async_constraint["min_pulse_width"]["fall_constraint"], c2)))
    return out


def summary(rows: list[Compared]) -> list[tuple]:
    """(cell, arc type, n, median |err|, worst |err|, unit) per cell and arc type."""
    out = []
    for cell in dict.fromkeys(r.cell for r in rows):
        for arc_type in ARC_TYPES:
            mine = [r for r in rows if r.cell == cell and r.arc_type == arc_type]
            if not mine:
                continue
            e = np.abs(np.concatenate([r.err for r in mine]))
            unit = "%" if mine[0].relative else "ps"
            scale = 100 if unit == "%" else 1
            out.append((cell, arc_type, len(e), scale * float(np.median(e)), scale * float(np.max(e)), unit))
    return out


def pin_rows(flops: dict, corner: str = "tt") -> list[tuple]:
    """(cell, pin or 'Q max_capacitance', ours, shipped) in library units."""
    rows = []
    for c, f in flops.items():
        ref = shipped_cell(kit.shipped_liberty(corner), c)
        for pin in (p for p in (f.bench.clock, f.bench.data, f.bench.enable, f.bench.asynchronous) if p):
            rows.append((c, pin, f.pin_caps[pin]["capacitance"], ref.pins[pin]["capacitance"]))
        rows.append((c, f"{f.bench.out} max_capacitance", f.max_capacitance, ref.pins[f.bench.out]["max_capacitance"]))
    return rows


def offgrid_report(rows: list[Compared], flops: dict) -> str:
    f = next(iter(flops.values()))
    (i1, i2), (k1, k2) = f.cq_index, f.constraint_index
    lines = ["", f"## Off-grid: the written tables (CLK->Q {len(i1)}x{len(i2)}, constraints {len(k1)}x{len(k2)}) "
                 f"against fresh runs at points > 1 % from every index", "",
             f"CLK->Q and Q's internal power at {OFFGRID_CQ} scattered points a cell, setup and hold at "
             f"{OFFGRID_CONSTRAINT}; a latch's D->Q and a clear/preset arc on a {OFFGRID_AXIS[0]}x{OFFGRID_AXIS[0]} "
             f"tensor of off-grid values, recovery and removal on {OFFGRID_AXIS[1]}x{OFFGRID_AXIS[1]}, the pulse "
             f"widths at {OFFGRID_AXIS[1]} slews (1-D tables read linearly).", "",
             "(library - ngspice; the same measures as above)", "",
             "| cell | arc type | points | median | worst |", "|---|---|---|---|---|"]
    for cell, arc_type, n, med, worst, unit in summary(rows):
        lines.append(f"| {kit.short_name(cell)} | {arc_type} | {n} | {med:.1f} {unit} | {worst:.1f} {unit} |")
    return "\n".join(lines) + "\n"


def report(rows: list[Compared], flops: dict, label: str) -> str:
    lines = [f"# {label}: flip-flops and latches against the kit's shipped tt tables at the shipped index points", "",
             f"delay/transition: |shipped - ours| / max(|ours|, {FLOOR_NS} ns); setup, hold, min_pulse_width: "
             f"|shipped - ours| in ps, ours found by bisection to {RESOLUTION_PS:g} ps; pin and internal power: "
             f"|shipped - ours| / max(|ours|, 1/2 x 0.0005 pF x VDD^2); leakage per state: |shipped - ours| / ours.",
             "",
             f"Constraint criterion: {CRITERION}.", "",
             "| cell | arc type | points | median | worst |", "|---|---|---|---|---|"]
    for cell, arc_type, n, med, worst, unit in summary(rows):
        lines.append(f"| {kit.short_name(cell)} | {arc_type} | {n} | {med:.1f} {unit} | {worst:.1f} {unit} |")
    lines += ["", "| cell | table | median | worst |", "|---|---|---|---|"]
    for r in rows:
        e = np.abs(r.err) * (100 if r.relative else 1)
        unit = "%" if r.relative else "ps"
        lines.append(f"| {kit.short_name(r.cell)} | {r.arc_type} {r.table} | {np.median(e):.1f} {unit} | "
                     f"{np.max(e):.1f} {unit} |")
    lines += ["", "| cell | pin | ours (pF) | shipped (pF) | diff |", "|---|---|---|---|---|"]
    for c, pin, ours, ref in pin_rows(flops):
        lines.append(f"| {kit.short_name(c)} | {pin} | {ours:.5f} | {ref:.5f} | {100 * (ours / ref - 1):+.1f} % |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    from ..characterize import Characterizer
    from ..grid import Grid
    from .flop import characterize
    ap = argparse.ArgumentParser(prog="piecegrid.sequential.evidence", description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", type=Path, default=None, help="SPICE file of subckts (default: the kit's plain)")
    ap.add_argument("--cells", default="dfxtp_1")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--cache", type=Path, default=default_folder())
    ap.add_argument("--size", type=int, default=7, help="CLK->Q grid (log/log) whose off-grid error is reported")
    args = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        runner = Runner(Cache(args.cache / "results.sqlite"), jobs=args.jobs, progress=False)
        ch = Characterizer(args.cells.split(","), "tt", runner, args.netlist)
        # constraints on the shipped index values (one set of bisections for the tables and the comparison);
        # the CLK->Q grid's tables are checked off-grid
        name = next(iter(ch.flops))
        first = shipped_cell(kit.shipped_liberty("tt"), name)
        setup = "setup_falling" if kit.state_group(name, "tt") == "latch" else "setup_rising"
        index = _shipped_timing(first, "D", setup).tables["rise_constraint"].index_1
        characterize(ch.flops, runner, Grid(args.size, "log", "log"), constraint_index=[float(x) for x in index])
        rows = compare(ch.flops, runner)
        off = offgrid(ch.flops, runner)
    except PiecegridError as exc:
        print(f"piecegrid: error: {exc}", file=sys.stderr)
        return 1
    from ..provenance import this_run
    print(this_run().header())
    print(report(rows, ch.flops, str(args.netlist) if args.netlist else "kit plain netlist"))
    print(offgrid_report(off, ch.flops))
    print(f"ngspice points simulated in this run: {runner.simulated}, {time.monotonic() - t0:.0f} s wall")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
