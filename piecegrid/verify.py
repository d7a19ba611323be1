"""`piecegrid verify LIB --cells ...`: a Liberty file against fresh ngspice runs of piecegrid's own decks.

Any library can be checked: one piecegrid wrote, the kit's shipped one, another tool's. For each cell asked:

* **combinational cells:** every timing group of every output, the default group and each `when` group:
  its `timing_sense` against the way the output moves in the runs when the related pin rises, and its
  cell_rise, cell_fall, rise_transition and fall_transition (both edges of every point) at every index
  point of the table and at the centre of every index cell (off the index), against the runs. A `when`
  group is compared with the side vector(s) its condition names; the default group with the largest over
  every side vector that sensitises the arc (the kit header's `default_arc_mode : "worst_edges"`, and how
  piecegrid writes it). Every internal_power group of an output (rise_power, fall_power) the same way,
  against the mean over the pin pair's side vectors (one group a related pin, as piecegrid writes it and the
  kit ships it). A timing arc the runs show and the library lacks is a finding of its own.
* **flip-flops and latches:** the clock -> Q tables (`rising_edge`) and the data pin's setup and hold tables
  at their index points (setup and hold by piecegrid's bisection, to 1 ps).

Not checked (said in every report): pin capacitance, max_capacitance, max_transition, leakage, an input
pin's own internal_power; of a sequential cell its pulse widths, clear/preset arcs and constraints, an
enable's constraints, a latch's D -> Q, its power; and the points off the index of a sequential cell.

Units are the library's own (time_unit, capacitive_load_unit, read as it states them): a library whose
unit is wrong is read as wrong. The thresholds (input/output and slew, slew derate) must be the corner's:
piecegrid's decks measure with them. A point outside the range piecegrid characterises (input slew
0.01 ns to the header's max_transition, load 0.0005 pF to the output's max_capacitance found by the runs) is
moved onto that range's edge (the count is reported) and the library's table is read there, as OpenSTA
reads a table past its index (edge segments extended).

Error: (library - ngspice) / max(|ngspice|, 0.01 ns) for times (compare.rel_error), with the power floor of
power/check.py for energies; per cell, group and table the worst, where it is, against the register's
limits (piecegrid/targets.toml): release_worst (5 %) for times, internal_power (10 %) for energies.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit
from .characterize import Characterizer
from .compare import RELEASE_TOLERANCE, rel_error
from .errors import PiecegridError
from .grid import LOAD_MIN, SLEW_MIN, round_sig
from .header import _unit_scale
from .liberty.reader import TABLES, Cell, _cells, _parse, cut_cell
from .logic import POSITIVE, evaluate
from .models.bilinear import lookup
from .targets import limit

POINTS = ("both", "index", "off")
POWER = ("rise_power", "fall_power")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library")
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
POWER_AXES = ("input_transition_time", "total_output_net_capacitance")
CONSTRAINT_AXES = ("related_pin_transition", "constrained_pin_transition")
NOT_CHECKED = ("pin capacitance, max_capacitance, max_transition, leakage and an input pin's own internal_power; "
               "of a flip-flop or latch: pulse widths, clear/preset arcs and constraints, an enable's "
               "constraints, a latch's D->Q, power, and points off the index")


@dataclass
class Finding:
    """One table of one group (its worst point), or a finding without a number (a wrong timing_sense, a
    missing group): worst None, and it fails."""
    cell: str
    arc: str                # "A->Y negative_unate", "B->SUM positive_unate [A&!CIN]", "CLK->D setup_rising"
    table: str
    worst: float | None     # |relative error|
    slew: float = 0.0       # where (ns); a constraint table: the clock's slew
    load: float = 0.0       # where (pF); a constraint table: the data pin's slew (ns)
    value: object = None    # the library's value there
    reference: object = None  # ngspice's
    tolerance: float = RELEASE_TOLERANCE
    unit: str = "ns"
    kind: str = "index"     # where the worst is: "index" or "off index"
    points: int = 0
    median: float | None = None   # median |relative error| over the points
    axes: str = "slew ns, load pF"

    @property
    def failed(self) -> bool:
        return self.worst is None or self.worst > self.tolerance

    def where(self) -> str:
        return f"{self.kind} ({self.slew:.4g}, {self.load:.4g})" if self.worst is not None else ""

    def line(self) -> str:
        if self.worst is None:
            return f"{self.cell} {self.arc} {self.table}: library {self.value}; ngspice {self.reference}"
        return (f"{self.cell} {self.arc} {self.table}: library {self.value:.5g} {self.unit} vs ngspice "
                f"{self.reference:.5g} {self.unit} at {self.kind} ({self.axes}: {self.slew:g}, {self.load:g}): "
                f"{100 * self.worst:.2f} % {'>' if self.failed else '<='} {100 * self.tolerance:g} %")


@dataclass
class Report:
    library: Path
    findings: list
    clipped: int = 0        # points moved onto the edge of the characterised range
    points: int = 0         # distinct (arc, slew, load) runs and flop table points compared
    notes: list = field(default_factory=list)

    @property
    def failed(self) -> list:
        return [f for f in self.findings if f.failed]

    def text(self) -> str:
        from .report import md_table
        rows = []
        for f in self.findings:
            if f.worst is None:
                rows.append([f.cell, f.arc, f.table, "", "", "", str(f.value), str(f.reference), "", "FAIL"])
            else:
                rows.append([f.cell, f.arc, f.table, f"{100 * f.median:.2f} %" if f.median is not None else "",
                             f"{100 * f.worst:.2f} %", f.where(),
                             f"{f.value:.5g} {f.unit}", f"{f.reference:.5g} {f.unit}", f"{100 * f.tolerance:g} %",
                             "FAIL" if f.failed else "ok"])
        head = (f"piecegrid verify {self.library.name}: {len(self.findings)} tables, {len(self.failed)} over "
                f"their limit; {self.points} points against fresh ngspice runs"
                + (f"; {self.clipped} table points read on the edge of the range piecegrid characterises"
                   if self.clipped else ""))
        table = md_table(["cell", "arc", "table", "median", "worst", "where (slew ns, load pF)", "library", "ngspice",
                          "limit", ""], rows)
        tail = [f"Not checked: {NOT_CHECKED}."] + self.notes
        return head + "\n\n" + table + "\n" + "\n".join(tail) + "\n"


# ------------------------------------------------------------------ reading the library

def read_cells(path: Path, cells: list[str]):
    """(library group, {cell: Cell}) of the cells asked only: each cut out of the file and parsed behind its
    header (the kit's 12 MB file parses in a second this way)."""
    path = Path(path)
    if not path.is_file():
        raise PiecegridError(f"Liberty not found: {path}")
    text = path.read_text(errors="replace")
    first = re.search(r"\n\s*cell\s*\(", text)
    if first is None:
        raise PiecegridError(f"{path}: no cell group")
    head = text[:first.start()]           # the library group's opening and everything before its first cell
    body = []
    for c in cells:
        try:
            body.append(cut_cell(text, c))
        except PiecegridError:
            raise PiecegridError(f"{path}: no cell {c}") from None
    lib = _parse(head + "\n".join(body) + "\n}\n", str(path))
    return lib, _cells(lib, str(path))


def scales(lib) -> tuple[float, float]:
    """(seconds per library time unit, farads per library capacitance unit), as the library states them."""
    if lib.get("time_unit") is None or lib.get("capacitive_load_unit") is None:
        raise PiecegridError("the library states no time_unit or capacitive_load_unit")
    t = _unit_scale(str(lib["time_unit"]), "s")
    cap = lib["capacitive_load_unit"]
    c = float(cap[0]) * _unit_scale("1" + str(cap[1]).strip('"'), "f")
    return t, c


def _templates(lib) -> dict:
    out = {}
    for g in lib.get_groups("lu_table_template") + lib.get_groups("power_lut_template"):
        out[str(g.args[0]).strip('"')] = (str(g.get("variable_1", "")).strip('"'), str(g.get("variable_2", "")).strip('"'))
    return out


# ------------------------------------------------------------------ the check

@dataclass
class _Group:
    """One library group to compare and the runs it needs."""
    cell: str
    label: str
    arcs: list              # circuit arcs whose runs it is compared with
    tables: dict            # name -> (index_1, index_2, values) in the library's units, axes in Liberty order
    power: bool = False     # an internal_power group: against the mean over its arcs (timing: the largest)


class Verifier:
    """The cells' logic and time-step model from the runs (once), then any number of libraries checked
    against fresh runs (each distinct point run once: a second library with the same index points costs
    no run)."""

    def __init__(self, cells: list[str], corner: str, runner, netlist: Path | None = None,
                 kind: str = "plain"):
        self.ch = Characterizer(cells, corner, runner, netlist, kind=kind)
        self.runner = runner
        self.names = [kit.full_name(c) for c in cells]
        self._ready = False
        self._runs: dict = {}           # (arc, slew, load) -> PointResult
        self._flop_tables: dict = {}    # (cell, what, axes) -> tables

    def _prepare(self) -> None:
        if self._ready:
            return
        ch = self.ch
        if ch.cells:
            ch.derive_logic()
            ch.find_max_capacitance()
        if ch.flops:
            from .sequential.flop import prepare
            prepare(ch.flops, self.runner)
        self._ready = True

    def _pin_power(self) -> None:
        from .power import internal
        cells = [cd for cd in self.ch.cells.values() if not cd.pin_power]
        if cells:
            internal.measure_pins(self.runner, cells, internal.pin_slews(self.ch.ns, self.ch.header.max_transition),
                                  self.ch.pf(LOAD_MIN))

    # -------------------------------------------------------------- one library
    def read(self, path: Path):
        """Everything checkable in LIB before a simulation: the cells asked are in it, its thresholds are the
        corner's, its units can be read. (library group, cells, seconds, farads, volts per unit, templates)."""
        path = Path(path)
        lib, cells = read_cells(path, self.names)
        self._thresholds(lib, path)
        try:
            ts, cs = scales(lib)
            vs = _unit_scale(str(lib.get("voltage_unit", "1V")), "V")
        except PiecegridError as exc:
            raise PiecegridError(f"{path}: {exc}") from None
        return lib, cells, ts, cs, vs, _templates(lib)

    def check(self, path: Path, points: str = "both") -> Report:
        if points not in POINTS:
            raise PiecegridError(f"points '{points}': one of {', '.join(POINTS)}")
        path = Path(path)
        lib, cells, ts, cs, vs, templates = self.read(path)
        self._prepare()
        report = Report(path, [])
        for name in self.names:
            if name in self.ch.cells:
                self._combinational(report, cells[name], ts, cs, vs, templates, points)
            else:
                self._sequential(report, cells[name], ts, cs, templates)
        return report

    def _thresholds(self, lib, path: Path) -> None:
        h = self.ch.header
        for key in THRESHOLDS:
            v = lib.get(key)
            if v is None:
                raise PiecegridError(f"{path}: the library states no {key}: the runs could not measure what its "
                                     f"tables mean")
            if abs(float(v) - getattr(h, key)) > 1e-9 * max(1.0, abs(getattr(h, key))):
                raise PiecegridError(f"{path}: {key} {float(v):g}, the corner's is {getattr(h, key):g} "
                                     f"({h.source}): piecegrid's decks measure with the corner's")

    # -------------------------------------------------------------- combinational
    def _combinational(self, report: Report, cell: Cell, ts: float, cs: float, vs: float, templates: dict,
                       points: str) -> None:
        cd = self.ch.cells[cell.name]
        short = kit.short_name(cell.name)
        groups: list[_Group] = []
        seen = set()
        for t in cell.timing:
            if t.timing_type not in ("", "combinational"):
                report.notes.append(f"{short} {t.related_pin}->{t.out} {t.timing_type}: not checked (not a "
                                    f"combinational group)")
                continue
            arcs = [a for a in cd.arcs if a.out == t.out and a.pin == t.related_pin]
            label = f"{t.related_pin}->{t.out} {t.sense}" + (f" [{t.when}]" if t.when else "")
            if not arcs:
                report.findings.append(Finding(short, label, "timing group", None, value="a timing group",
                                               reference=f"{t.out} does not depend on {t.related_pin} in the runs"))
                continue
            cand = arcs
            if t.when:
                cand = [a for a in arcs if _holds(t.when, a, t.related_pin)]
                if not cand:
                    report.findings.append(Finding(short, label, "when", None, value=t.when,
                                                   reference="no side vector of the runs satisfies it and "
                                                             "sensitises the arc"))
                    continue
            senses = sorted({a.sense for a in cand})       # how the output moves in the runs, under this group
            if t.sense == "non_unate":
                mine = cand
            elif t.sense in senses:
                mine = [a for a in cand if a.sense == t.sense]
            else:
                moves = ", ".join(f"{t.out} {'rises' if x == POSITIVE else 'falls'}" for x in senses)
                report.findings.append(Finding(short, label, "timing_sense", None, value=t.sense or "none",
                                               reference=f"{' and '.join(senses)} ({moves} when {t.related_pin} "
                                                         f"rises{' under ' + t.when if t.when else ''})"))
                mine = cand            # its tables are still compared with the runs it stands for
            seen.update((a.pin, a.out, a.sense) for a in mine)
            tabs = {}
            for name in TABLES:
                if name not in t.tables:
                    report.findings.append(Finding(short, label, name, None, value="missing",
                                                   reference="a table the runs measure"))
                    continue
                tabs[name] = self._table(t.tables[name], DELAY_AXES, templates, f"{short} {label} {name}")
            groups.append(_Group(short, label, mine, tabs))
        for a in cd.arcs:
            if (a.pin, a.out, a.sense) not in seen and not any(
                    x.related_pin == a.pin and x.out == a.out and x.sense == "non_unate" for x in cell.timing):
                report.findings.append(Finding(short, f"{a.pin}->{a.out} {a.sense}", "timing group", None,
                                               value="missing", reference=f"the runs show {a.name}"))
                seen.add((a.pin, a.out, a.sense))
        for p in cell.power:
            if not p.related_pin:
                continue                 # an input pin's own energy: not checked (NOT_CHECKED)
            arcs = [a for a in cd.arcs if a.out == p.pin and a.pin == p.related_pin]
            label = f"{p.related_pin}->{p.pin}" + (f" [{p.when}]" if p.when else "")
            if p.when:
                arcs = [a for a in arcs if _holds(p.when, a, p.related_pin)]
            if not arcs:
                report.findings.append(Finding(short, label, "internal_power", None, value="a group",
                                               reference="no arc of the runs"))
                continue
            tabs = {n: self._table(p.tables[n], POWER_AXES, templates, f"{short} {label} {n}")
                    for n in POWER if n in p.tables}
            groups.append(_Group(short, label, arcs, tabs, power=True))
        if any(g.power for g in groups):
            self._pin_power()
        self._compare(report, cd, groups, ts, cs, vs, points)

    @staticmethod
    def _table(tab, axes: tuple, templates: dict, what: str):
        """(index_1, index_2, values) with the axes in `axes` order: a template that names them the other way
        round is read transposed; any other variables cannot be checked here."""
        if len(tab.index_1) < 2 or len(tab.index_2) < 2:
            raise PiecegridError(f"{what}: a table of one variable or a scalar: verify reads two-variable tables")
        variables = templates.get(tab.template)
        if variables == axes:
            return tab.index_1, tab.index_2, tab.values
        if variables == axes[::-1]:
            return tab.index_2, tab.index_1, tab.values.T
        raise PiecegridError(f"{what}: template '{tab.template}' has variables {variables}, want {axes[0]} and "
                             f"{axes[1]}")

    def _compare(self, report: Report, cd, groups: list[_Group], ts: float, cs: float, vs: float,
                 points: str) -> None:
        ch = self.ch
        lo_s, hi_s = SLEW_MIN, ch.header.max_transition * ch.ts / 1e-9     # the corner's, in ns
        # where each table is read: (slew ns, load pF) and whether on the index
        plan = []
        for g in groups:
            for name, (i1, i2, vals) in g.tables.items():
                s_idx, l_idx = np.asarray(i1) * ts / 1e-9, np.asarray(i2) * cs / 1e-12
                hi_l = max(cd.max_capacitance[a.out] for a in g.arcs) * ch.cf / 1e-12
                pts = []
                if points in ("both", "index"):
                    pts += [(s, ld, "index") for s in s_idx for ld in l_idx]
                if points in ("both", "off"):
                    ms, ml = (s_idx[1:] + s_idx[:-1]) / 2, (l_idx[1:] + l_idx[:-1]) / 2
                    pts += [(s, ld, "off index") for s in ms for ld in ml]
                moved = []
                for s, ld, kind in pts:
                    s2 = float(round_sig(min(max(s, lo_s), hi_s)))
                    l2 = float(round_sig(min(max(ld, LOAD_MIN), hi_l)))
                    if (s2, l2) != (float(round_sig(s)), float(round_sig(ld))):
                        report.clipped += 1
                    moved.append((s2, l2, kind))
                plan.append((g, name, vals, i1, i2, moved))
        wanted = {}
        for g, name, vals, i1, i2, moved in plan:
            for a in g.arcs:
                for s, ld, _ in moved:
                    wanted.setdefault((a, s, ld), None)
        todo = [k for k in wanted if k not in self._runs]
        if todo:
            pts = []
            for a, s, ld in todo:
                pts += ch.points_at([a], [ch.ns(s)], [ch.pf(ld)])
            for k, r in zip(todo, ch.measure_points(pts, f"verify {kit.short_name(cd.name)}")):
                self._runs[k] = r
        report.points += len(wanted)
        from .power import check as pcheck
        from .power import internal
        fl = pcheck.floor(ch.header.nom_voltage, ch.pf(LOAD_MIN))
        for g, name, vals, i1, i2, moved in plan:
            s = np.array([p[0] for p in moved])
            ld = np.array([p[1] for p in moved])
            pred = lookup(i1, i2, vals, s * 1e-9 / ts, ld * 1e-12 / cs).astype(float)
            ref = np.empty(len(moved))
            for k, (sk, lk, _) in enumerate(moved):
                runs = [self._runs[(a, sk, lk)] for a in g.arcs]
                if g.power:
                    out_rise = name == "rise_power"
                    # pJ from capacitance units x V^2 of the runs
                    ref[k] = np.mean([internal.arc_energy(cd, r, out_rise) for r in runs]) * ch.cf / 1e-12
                else:
                    rising = name in ("cell_rise", "rise_transition")
                    edges = [r.edge_out(rising) for r in runs]
                    v = [e.delay if name.startswith("cell_") else e.transition for e in edges]
                    ref[k] = max(v) * ch.ts / 1e-9       # one vector, or the largest (worst_edges)
            if g.power:
                pred = pred * cs / 1e-12 * vs * vs     # the library's energy unit: capacitance x voltage^2
                err = np.abs(pcheck.rel(pred, ref, fl * ch.cf / 1e-12))
                tol, unit = limit("internal_power"), "pJ"
            else:
                pred = pred * ts / 1e-9
                err = np.abs(rel_error(pred, ref))
                tol, unit = RELEASE_TOLERANCE, "ns"
            k = int(np.argmax(err))
            report.findings.append(Finding(g.cell, g.label, name, float(err[k]), float(s[k]), float(ld[k]),
                                           float(pred[k]), float(ref[k]), tol, unit, moved[k][2], len(moved),
                                           median=float(np.median(err))))

    # -------------------------------------------------------------- sequential
    def _sequential(self, report: Report, cell: Cell, ts: float, cs: float, templates: dict) -> None:
        from .sequential import clock_to_q, constraints
        from .sequential.liberty import timing_types
        f = self.ch.flops[cell.name]
        b = f.bench
        short = kit.short_name(cell.name)
        lo_s, hi_s = SLEW_MIN, self.ch.header.max_transition * self.ch.ts / 1e-9
        hi_l = f.max_capacitance * b.cf / 1e-12

        def clip(x, lo, hi):
            moved = np.array([float(round_sig(min(max(v, lo), hi))) for v in x])
            report.clipped += int(np.sum(moved != round_sig(np.asarray(x, float))))
            return np.unique(moved)
        edges = ("rising_edge", "falling_edge")
        cq = [t for t in cell.timing if t.out == b.out and t.related_pin == b.clock and t.timing_type in edges]
        if len(cq) != 1:
            report.findings.append(Finding(short, f"{b.clock}->{b.out}", "timing group", None,
                                           value=f"{len(cq)} clock->{b.out} groups", reference="one"))
        for t in cq:
            label = f"{b.clock}->{b.out} {t.timing_type}"
            if t.timing_type != "rising_edge":
                # the state runs (state.py, prepare) found the cell capturing on the clock's rising edge
                report.findings.append(Finding(short, label, "timing_type", None, value=t.timing_type,
                                               reference=f"rising_edge ({b.out} follows {b.data} when {b.clock} "
                                                         f"rises, in the runs)"))
            for name in TABLES:
                if name not in t.tables:
                    report.findings.append(Finding(short, label, name, None, value="missing", reference="a table"))
                    continue
                i1, i2, vals = self._table(t.tables[name], DELAY_AXES, templates, f"{short} {label} {name}")
                s = clip(np.asarray(i1) * ts / 1e-9, lo_s, hi_s)
                ld = clip(np.asarray(i2) * cs / 1e-12, LOAD_MIN, hi_l)
                key = (cell.name, "cq", tuple(s), tuple(ld))
                if key not in self._flop_tables:
                    axes = {cell.name: (s * 1e-9 / b.ts, ld * 1e-12 / b.cf)}
                    self._flop_tables[key] = clock_to_q.tables(self.runner, {cell.name: b}, {cell.name: f.model},
                                                               axes)[cell.name]
                    report.points += len(s) * len(ld)
                ref = self._flop_tables[key][name] * b.ts / 1e-9
                S, L = np.meshgrid(s, ld, indexing="ij")
                pred = lookup(i1, i2, vals, S * 1e-9 / ts, L * 1e-12 / cs).astype(float) * ts / 1e-9
                self._worst(report, short, label, name, pred, ref, S, L, "slew ns, load pF")
        kinds = {ttype: kind for kind, ttype in timing_types(b).items()}
        found = {ttype: [t for t in cell.timing if t.out == b.data and t.related_pin == b.clock
                         and t.timing_type == ttype] for ttype in kinds}
        for ttype, groups in found.items():
            label = f"{b.clock}->{b.data} {ttype}"
            if len(groups) != 1:
                report.findings.append(Finding(short, label, "timing group", None, value=f"{len(groups)} groups",
                                               reference="one"))
                continue
            for name in ("rise_constraint", "fall_constraint"):
                if name not in groups[0].tables:
                    report.findings.append(Finding(short, label, name, None, value="missing", reference="a table"))
                    continue
                i1, i2, vals = self._table(groups[0].tables[name], CONSTRAINT_AXES, templates,
                                           f"{short} {label} {name}")
                s1 = clip(np.asarray(i1) * ts / 1e-9, lo_s, hi_s)
                s2 = clip(np.asarray(i2) * ts / 1e-9, lo_s, hi_s)
                key = (cell.name, "constraint", tuple(s1), tuple(s2))
                if key not in self._flop_tables:
                    axes = {cell.name: (s1 * 1e-9 / b.ts, s2 * 1e-9 / b.ts)}
                    tabs, _ = constraints.tables(self.runner, {cell.name: b}, axes, {cell.name: f.constraint_load},
                                                 {cell.name: f.est(f.constraint_load)})
                    self._flop_tables[key] = tabs[cell.name][b.data]
                    report.points += 4 * len(s1) * len(s2)
                ref = self._flop_tables[key][kinds[ttype]][name] * b.ts / 1e-9
                S1, S2 = np.meshgrid(s1, s2, indexing="ij")
                pred = lookup(i1, i2, vals, S1 * 1e-9 / ts, S2 * 1e-9 / ts).astype(float) * ts / 1e-9
                self._worst(report, short, label, name, pred, ref, S1, S2, "clock slew ns, data slew ns")

    @staticmethod
    def _worst(report, short, label, name, pred, ref, x, y, axes) -> None:
        err = np.abs(rel_error(pred, ref)).ravel()
        k = int(np.argmax(err))
        report.findings.append(Finding(short, label, name, float(err[k]), float(x.ravel()[k]), float(y.ravel()[k]),
                                       float(pred.ravel()[k]), float(ref.ravel()[k]), RELEASE_TOLERANCE, "ns",
                                       "index", err.size, axes=axes, median=float(np.median(err))))


def _holds(when: str, arc, pin: str) -> bool:
    """A `when` condition holds for an arc's side vector, whatever the related pin's own level."""
    side = dict(arc.side)
    try:
        return all(evaluate(when, {**side, pin: v}) == 1 for v in (0, 1))
    except (KeyError, ValueError) as exc:
        raise PiecegridError(f"{arc.cell}: when \"{when}\": cannot read it against the cell's pins ({exc})") from None
