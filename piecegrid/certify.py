"""Certified release grids: per cell, the fewest table points whose bilinear tables stay within
RELEASE_TOLERANCE of ngspice at points no fit saw, and how far past the last index they stay so.

Per cell, table sizes N = 5, 7, 9 (then 11, 13, ... where none of 9 or fewer points certifies,
with the reason in the report) are tried in turn; at each N the candidates are, in order of
preference:
  regular     the regular grids of that size (uniform/log spacing of index_1 and index_2)
  per output  optimised indices shared by every timing group of an output (one template per cell)
  per arc     optimised indices for each timing group, shared by its four tables
  per table   optimised indices for each table of each timing group
Three sets of ngspice runs, kept apart:
  dense       a tensor of runs per arc (the union of the 9-point uniform and log axes, refined
              where the selection runs disagree with it): steers the placement (models/placement.py)
  selection   the table points themselves, plus one run in each cell of each table where the dense
              surface says its error is largest: a candidate goes on only if these are within the
              tolerance; where they are not although the dense surface promised it, the dense tensor
              gets a row and a column through the worst points and the placement is redone
  validation  fresh, space-filling runs (VALIDATION_PER_ARC per arc, both edges each), drawn after
              the indices are fixed, never used to choose them, none within 1 % of an index:
              the certificate is the worst error over them
Choose on one set, certify on another: the candidates that hold the tolerance at their selection runs are
ranked on the selection runs alone (Certifier.rank: size, then coarser sharing, then the least selection
worst), and only the first is certified, on a draw of its own (points.validation_seed(k) for the cell's k-th
certification, none of its points run before). If it misses, the next one in that ranking is certified on a
new draw; validation decides whether a candidate is certified, never which one is tried next. A cell gets at
most MAX_CERTIFICATIONS draws; one whose last certification misses is not certified (gates.py leaves it out).
Every value written in a table is an ngspice run at that exact (input_net_transition,
total_output_net_capacitance).
"""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from . import kit
from .characterize import POWER_TABLES, TABLES, ArcTables, Characterizer, group_arcs
from .compare import FLOOR, RELEASE_TOLERANCE, Evals, rel_error
from .grid import LOAD_MIN, SLEW_MIN, Grid, index, round_sig
from .models.bilinear import lookup
from .models.placement import Dense, Placer, place, spaced
from .points import MAX_CERTIFICATIONS, check_apart, log_uniform_apart, validation, validation_seed
from .runner import pool_map
from .power import internal

LADDER = (5, 7, 9, 11, 13, 15, 17)
ROUNDS = 3                     # placement -> selection -> dense refinement, per size
REFINE_PER_ROUND = 1           # worst selection misses per arc that get a dense row and column
REACH_FACTORS = (1.1, 1.25, 1.5, 2.0)   # x the last index, both axes: the extrapolation reach tried
REACH_POINTS = 5               # in-range values of the other axis per factor
PROMISE = 0.9                  # x the tolerance: a prediction the selection runs are likely to hold
FINER_REACH = 1.3              # per output predicted past this x the tolerance: per arc/table not tried
PREFERENCE = ("regular", "per output", "per arc", "per table")


@dataclass
class Certificate:
    """The worst bilinear error of one arc's tables at its validation points."""
    worst: dict                # table -> |relative error|
    where: dict                # table -> (slew, load)
    n: int                     # validation points (both edges each)
    slew: np.ndarray = field(repr=False, default=None)
    load: np.ndarray = field(repr=False, default=None)
    ref: dict = field(repr=False, default=None)          # table -> ngspice values at them

    @property
    def overall(self) -> float:
        return max(self.worst.values())

    def comment(self) -> str:
        parts = "; ".join(f"{t} {100 * self.worst[t]:.2f} % at ({self.where[t][0]:g}, {self.where[t][1]:g})"
                          for t in TABLES)
        return (f"certified: worst bilinear error against ngspice at {self.n} validation points "
                f"(input_net_transition, total_output_net_capacitance), drawn after the choice, none used to "
                f"choose the indices or the candidate: {parts}")


@dataclass
class Candidate:
    cell: str
    size: int
    mode: str                  # one of PREFERENCE
    label: str                 # e.g. "7x7_log_log", "7x7 optimised per arc"
    indices: dict              # arc -> {table: (index_1, index_2)}
    predicted: float = np.nan  # worst error on the dense surfaces
    selection_worst: float = np.nan
    selection_where: str = ""
    certificates: dict = field(default_factory=dict)      # arc -> Certificate
    selection_points: dict = field(default_factory=dict)  # arc -> list of (slew, load)
    draw: int | None = None    # k: the cell's k-th certification (None: never certified)
    seed: int | None = None    # the validation draw's seed, points.validation_seed(k)

    @property
    def validation_worst(self) -> float:
        return max((c.overall for c in self.certificates.values()), default=np.nan)

    @property
    def validated(self) -> bool:
        return bool(self.certificates)

    @property
    def certified(self) -> bool:
        return self.validated and self.validation_worst <= RELEASE_TOLERANCE

    def key(self):
        return (self.size, PREFERENCE.index(self.mode))

    def points(self) -> list:
        """(arc, slew, load) of every table point."""
        out = set()
        for a, per in self.indices.items():
            for i1, i2 in per.values():
                out |= {(a, float(s), float(ld)) for s in i1 for ld in i2}
        return sorted(out, key=lambda p: (p[0].name, p[1], p[2]))


@dataclass
class CellRelease:
    cell: str
    chosen: Candidate | None               # None: no size of the ladder certified
    tables: list                           # ArcTables written in the release library (chosen, or best tried)
    tried: list                            # every Candidate, in the order tried
    reach: dict = field(default_factory=dict)     # arc -> factor x the last index (1.0: none past it)
    reach_where: dict = field(default_factory=dict)
    runs: dict = field(default_factory=dict)      # purpose -> points named
    held_out: tuple | None = None                 # (worst, where, points) at random runs after release
    held_out_points: dict = field(default_factory=dict)   # arc -> [(slew, load)] of those runs
    certifications: list = field(default_factory=list)    # the Candidates certified, in the order certified
    defaults: dict = field(default_factory=dict)  # (cell, out, pin, sense) -> the default group's ArcTables
    default_certs: dict = field(default_factory=dict)   # the same keys -> Certificate of that envelope

    @property
    def best(self) -> Candidate:
        """The chosen candidate; else the last one certified (its certificate missed: what stands for the cell is
        that last certification, not the luckiest of several draws); else, none validated, the least selection
        worst of those run."""
        if self.chosen is not None:
            return self.chosen
        if self.certifications:
            return self.certifications[-1]
        measured = [x for x in self.tried if np.isfinite(x.selection_worst)]
        return min(measured, key=lambda x: x.selection_worst)

    @property
    def certification_points(self) -> list:
        """Validation points of each certification made, in order."""
        return [sum(c.n for c in x.certificates.values()) for x in self.certifications]

    @property
    def size(self) -> int | None:
        return self.chosen.size if self.chosen else None

    @property
    def worst(self) -> float:
        return self.best.validation_worst if self.best.validated else self.best.selection_worst

    @property
    def where(self) -> str:
        c = self.best
        if not c.validated:
            return c.selection_where + " (selection runs)"
        arc, cert = max(c.certificates.items(), key=lambda kv: kv[1].overall)
        t = max(cert.worst, key=cert.worst.get)
        s, ld = cert.where[t]
        return f"{arc.pin}->{arc.out} {arc.sense} [{arc.when or '-'}] {t} at ({s:g} ns, {ld:g} pF)"

    @property
    def validation_points(self) -> int:
        return sum(c.n for c in self.best.certificates.values())

    @property
    def table_points(self) -> int:
        """Points of one table (N x N)."""
        c = self.best
        return c.size * c.size

    def limits(self) -> dict:
        """pin -> Liberty limits that stop at the certified reach: max_transition on inputs,
        max_capacitance on outputs (the smallest reach over the pin's arcs and tables)."""
        out: dict = {}
        for at in self.tables:
            f = self.reach.get(at.arc, 1.0)
            for t in TABLES:
                i1, i2 = at.indices(t)
                s, c = float(round_sig(i1[-1] * f)), float(round_sig(i2[-1] * f))
                pin, o = out.setdefault(at.arc.pin, {}), out.setdefault(at.arc.out, {})
                pin["max_transition"] = min(pin.get("max_transition", s), s)
                o["max_capacitance"] = min(o.get("max_capacitance", c), c)
        return out


def largest(per_vector: list) -> dict:
    """The default group's values from its side vectors' (each a dict table -> array): per table and point the
    largest (liberty.writer.envelope, the kit header's default_arc_mode "worst_edges")."""
    return {t: np.max([np.asarray(v[t], dtype=float) for v in per_vector], axis=0) for t in TABLES}


def _rel(pred, ref) -> np.ndarray:
    return np.abs(rel_error(pred, ref))


def _place_job(job):
    """One placement, in a worker process: (dense data, ranges, size, floor, tables, starts) -> Placement."""
    dense, r1, r2, n, floor, tables, starts = job
    surfaces = [Dense(a1, a2, {t: v[t] for t in tables}) for a1, a2, v in dense]
    return place(surfaces, r1, r2, n, floor, [(np.array(a), np.array(b)) for a, b in starts])


class Certifier:
    """Runs the release rule for a set of cells; every point measured through the project's runner."""

    def __init__(self, ch: Characterizer, arcs: list, grids: list[Grid], log=print, jobs: int | None = None):
        self.ch = ch
        self.arcs = list(arcs)
        self.grids = grids
        self.log = log
        self.jobs = jobs or ch.runner.jobs
        self.outputs: dict = {}                  # (cell, out) -> [arcs]
        for a in self.arcs:
            self.outputs.setdefault((a.cell, a.out), []).append(a)
        self.store: dict = {a: {} for a in self.arcs}     # arc -> {(slew, load): 4 values}
        self.axes: dict = {}                      # arc -> [dense index_1 values, dense index_2 values]
        self.runs: dict = {}                      # (cell, purpose) -> points named
        self.certifications: dict = {}            # cell -> [Candidate] certified, in order
        self.added: dict = {}                     # purpose -> points first run for it (what each purpose cost)
        for (cell, out) in self.outputs:
            r1, r2 = self.ranges(cell, out)
            for a in self.outputs[(cell, out)]:
                self.axes[a] = [np.union1d(index(*r1, 9, "log"), index(*r1, 9, "uniform")),
                                np.union1d(index(*r2, 9, "log"), index(*r2, 9, "uniform"))]

    # ------------------------------------------------------------------ ranges and runs
    def ranges(self, cell: str, out: str):
        ch = self.ch
        return ((ch.ns(SLEW_MIN), ch.header.max_transition),
                (ch.pf(LOAD_MIN), ch.cells[cell].max_capacitance[out]))

    def measure(self, wanted: list, purpose: str, title: str) -> None:
        """wanted: (arc, slew, load[, purpose]); runs those not yet measured, in one batch of the pool."""
        todo, seen = [], set()
        for w in wanted:
            arc, s, ld = w[:3]
            why = w[3] if len(w) > 3 else purpose
            key = (float(s), float(ld))
            self.runs[(arc.cell, why)] = self.runs.get((arc.cell, why), 0) + 1
            if key not in self.store[arc] and (arc, key) not in seen:
                seen.add((arc, key))
                todo.append((arc, key))
                self.added[why] = self.added.get(why, 0) + 1
        if not todo:
            return
        points = [p for arc, (s, ld) in todo for p in self.ch.points_at([arc], [s], [ld])]
        for (arc, key), r in zip(todo, self.ch.measure_points(points, title)):
            rise, fall = r.edge_out(True), r.edge_out(False)
            cd = self.ch.cells[arc.cell]
            # after the four TABLES, the same run's internal energy (rise_power, fall_power)
            self.store[arc][key] = np.array([rise.delay, fall.delay, rise.transition, fall.transition,
                                             internal.arc_energy(cd, r, True), internal.arc_energy(cd, r, False)])

    def values(self, arc, slews, loads) -> dict:
        """table -> array over the tensor slews x loads (all measured)."""
        st = self.store[arc]
        v = np.array([[st[(float(s), float(ld))] for ld in loads] for s in slews])
        return {t: v[:, :, k] for k, t in enumerate(TABLES)}

    def at_points(self, arc, pts) -> dict:
        st = self.store[arc]
        v = np.array([st[(float(s), float(ld))] for s, ld in pts])
        return {t: v[:, k] for k, t in enumerate(TABLES)}

    def arc_tables(self, arc, per: dict) -> ArcTables:
        """The measured tables of one arc at its (per-table) indices."""
        vals = {t: self.values(arc, *per[t])[t] for t in TABLES}
        i1, i2 = per[TABLES[0]]
        shared = all(np.array_equal(per[t][0], i1) and np.array_equal(per[t][1], i2) for t in TABLES)
        return ArcTables(arc, i1, i2, vals, None if shared else dict(per))

    # ------------------------------------------------------------------ the dense surfaces
    def _dense_wanted(self, arcs) -> list:
        return [(a, s, ld) for a in arcs for s in self.axes[a][0] for ld in self.axes[a][1]]

    def dense(self, arc) -> Dense:
        a1, a2 = self.axes[arc]
        return Dense(a1, a2, self.values(arc, a1, a2))

    def refine(self, arc, points) -> None:
        """Add a dense row and column through each point (slew, load) of the arc."""
        a1, a2 = self.axes[arc]
        self.axes[arc] = [np.union1d(a1, [p[0] for p in points]), np.union1d(a2, [p[1] for p in points])]

    # ------------------------------------------------------------------ candidates
    def _arcs_of(self, cell: str) -> list:
        return [a for a in self.arcs if a.cell == cell]

    def _regular(self, cell: str, n: int) -> list[Candidate]:
        spacings = [(g.spacing_1, g.spacing_2) for g in self.grids if g.size == n]
        if n <= 9 and ("log", "log") not in spacings:
            spacings.append(("log", "log"))
        spacings.sort(key=lambda sp: sp != ("log", "log"))
        out = []
        for s1, s2 in spacings:
            idx = {}
            for a in self._arcs_of(cell):
                r1, r2 = self.ranges(a.cell, a.out)
                ij = (index(*r1, n, s1), index(*r2, n, s2))
                idx[a] = {t: ij for t in TABLES}
            if all(spaced(i) for d in idx.values() for ij in d.values() for i in ij):   # the minimum spacing
                out.append(Candidate(cell, n, "regular", Grid(n, s1, s2).name, idx))
        return out

    def _placement_groups(self, cell: str, mode: str) -> list:
        """(arcs, tables) that share one placement in this mode."""
        keys = [k for k in self.outputs if k[0] == cell]
        if mode == "per output":
            return [(self.outputs[k], TABLES) for k in keys]
        if mode == "per arc":
            return [([a], TABLES) for k in keys for a in self.outputs[k]]
        return [([a], (t,)) for k in keys for a in self.outputs[k] for t in TABLES]

    def _modes(self, cell: str) -> list[str]:
        several = any(len(v) > 1 for k, v in self.outputs.items() if k[0] == cell)
        return ["per output"] + (["per arc"] if several else []) + ["per table"]

    def optimised(self, cells: list, n: int) -> list[Candidate]:
        """Every optimised candidate of size n for the cells, mode by mode (a finer sharing starts from the
        coarser one's indices, so it is never worse on the dense run); the placements of a mode run in a
        process pool, one job per shared index set."""
        out, previous, hopeless = [], {}, set()
        for mode in PREFERENCE[1:]:
            jobs, owners = [], []
            for cell in cells:
                if mode not in self._modes(cell) or cell in hopeless:
                    continue
                for arcs, tables in self._placement_groups(cell, mode):
                    r1, r2 = self.ranges(cell, arcs[0].out)
                    dense = [(d.axis_1, d.axis_2, {t: d.values[t] for t in tables}) for d in map(self.dense, arcs)]
                    starts = list({(tuple(previous[(a, t)][0]), tuple(previous[(a, t)][1]))
                                   for a in arcs for t in tables if (a, t) in previous})
                    jobs.append((dense, r1, r2, n, FLOOR, tables, starts))
                    owners.append((cell, arcs, tables))
            if not jobs:
                continue
            tag = self.ch.runner.tag
            placements = pool_map(_place_job, jobs, self.jobs,
                                  f"{tag + ': ' if tag else ''}index placement ({n}x{n}, {mode})",
                                  self.ch.runner.progress, unit="index sets")
            cands: dict = {}
            for (cell, arcs, tables), p in zip(owners, placements):
                x = cands.setdefault(cell, Candidate(cell, n, mode, f"{n}x{n} optimised {mode}", {}, predicted=0.0))
                x.predicted = max(x.predicted, p.worst)
                for a in arcs:
                    for t in tables:
                        x.indices.setdefault(a, {})[t] = (p.index_1, p.index_2)
                        previous[(a, t)] = (p.index_1, p.index_2)
            out += cands.values()
            # finer sharing has bought at most a few tenths of the error: far past it, no use trying
            hopeless |= {c for c, x in cands.items() if x.predicted > FINER_REACH * RELEASE_TOLERANCE}
        return out

    # ------------------------------------------------------------------ selection and validation
    def _selection_points(self, cand: Candidate) -> None:
        """Per arc and distinct index set: in each cell of the table, where the dense surface says the
        error of its tables is largest (the cell's centre where that falls on an index line)."""
        worst = 0.0
        for a, per in cand.indices.items():
            d = self.dense(a)
            r1, r2 = self.ranges(a.cell, a.out)
            sets: dict = {}
            for t, (i1, i2) in per.items():
                sets.setdefault((tuple(i1), tuple(i2)), []).append(t)
            pts = []
            for (i1, i2), tables in sets.items():
                i1, i2 = np.array(i1), np.array(i2)
                placer = Placer([Dense(d.axis_1, d.axis_2, {t: d.values[t] for t in tables})], r1, r2, FLOOR)
                err = placer.error_map(i1, i2)
                worst = max(worst, float(err.max()))
                ia = np.searchsorted(i1, placer.s, side="right") - 1
                ib = np.searchsorted(i2, placer.ld, side="right") - 1
                for p in range(len(i1) - 1):
                    rows = np.flatnonzero(ia == p)
                    for q in range(len(i2) - 1):
                        cols = np.flatnonzero(ib == q)
                        centre = (float(round_sig(np.sqrt(i1[p] * i1[p + 1]))), float(round_sig(np.sqrt(i2[q] * i2[q + 1]))))
                        if len(rows) and len(cols):
                            sub = err[np.ix_(rows, cols)]
                            u, v = np.unravel_index(int(np.argmax(sub)), sub.shape)
                            pt = (float(round_sig(placer.s[rows[u]])), float(round_sig(placer.ld[cols[v]])))
                            if pt[0] in i1 or pt[1] in i2:
                                pt = centre
                        else:
                            pt = centre
                        pts.append(pt)
            cand.selection_points[a] = sorted(set(pts))
        cand.predicted = worst if not np.isfinite(cand.predicted) else max(cand.predicted, worst)

    def _score(self, cand: Candidate, points: dict) -> tuple[dict, dict]:
        """Per arc and table: |error| at the given points (arc -> list of (slew, load))."""
        out, refs = {}, {}
        for a, per in cand.indices.items():
            pts = points[a]
            s = np.array([p[0] for p in pts])
            ld = np.array([p[1] for p in pts])
            ref = self.at_points(a, pts)
            out[a] = {}
            for t in TABLES:
                i1, i2 = per[t]
                out[a][t] = _rel(lookup(i1, i2, self.values(a, i1, i2)[t], s, ld), ref[t])
            refs[a] = (s, ld, ref)
        return out, refs

    def _score_selection(self, cand: Candidate) -> list:
        """Worst error at the selection points; per arc, the points that missed the tolerance, worst first."""
        errs, refs = self._score(cand, cand.selection_points)
        worst, where, misses = -1.0, "", []
        for a, per in errs.items():
            e = np.max(list(per.values()), axis=0)
            s, ld, _ = refs[a]
            k = int(np.argmax(e))
            if e[k] > worst:
                t = max(per, key=lambda t: per[t][k])
                worst, where = float(e[k]), f"{a.pin}->{a.out} [{a.when or '-'}] {t} at ({s[k]:g} ns, {ld[k]:g} pF)"
            order = np.argsort(-e)
            misses.append((a, [cand.selection_points[a][j] for j in order if e[j] > RELEASE_TOLERANCE][:REFINE_PER_ROUND]))
        cand.selection_worst, cand.selection_where = worst, where
        return misses

    def _validation_points(self, cand: Candidate, k: int) -> dict:
        """The k-th certification's draw for the candidate: seed points.validation_seed(k), none within 1 % of an
        index, none run before by this certifier (dense, table, selection, earlier draws)."""
        out = {}
        for a, per in cand.indices.items():
            r1, r2 = self.ranges(a.cell, a.out)
            i1 = np.unique(np.concatenate([ij[0] for ij in per.values()]))
            i2 = np.unique(np.concatenate([ij[1] for ij in per.values()]))
            before = set(self.store.get(a, {}))
            pts = validation(r1, r2, i1, i2, seed=validation_seed(k), avoid=before)
            used = set(cand.selection_points.get(a, [])) | {(float(s), float(ld)) for s in i1 for ld in i2} | before
            check_apart(pts, i1, i2, used, f"{a.name}: validation draw {k}")
            out[a] = pts
        return out

    @staticmethod
    def rank(cands: list) -> list:
        """The order in which a cell's candidates are certified, from their selection runs alone: those within the
        tolerance there, smallest size first, then coarser sharing (PREFERENCE), then the least selection worst.
        Nothing of a validation run is read here."""
        ok = [x for x in cands if np.isfinite(x.selection_worst) and x.selection_worst <= RELEASE_TOLERANCE]
        return sorted(ok, key=lambda x: (x.size, PREFERENCE.index(x.mode), x.selection_worst))

    def certify_in_turn(self, cands: list, chosen: dict, title: str = "validation runs") -> None:
        """Per cell, certify the first candidate of rank(cands) on a fresh draw; if it misses, the next one on a
        new draw, until one is certified, the ranking is spent or the cell has used MAX_CERTIFICATIONS draws. The
        cells take their turns together (one batch of runs a turn)."""
        queue: dict = {}
        for x in self.rank(cands):
            if x.cell not in chosen:
                queue.setdefault(x.cell, []).append(x)
        while True:
            turn = []
            for cell, xs in queue.items():
                made = self.certifications.setdefault(cell, [])
                if cell in chosen or not xs or len(made) >= MAX_CERTIFICATIONS:
                    continue
                x = xs.pop(0)
                x.draw, x.seed = len(made), validation_seed(len(made))
                turn.append((x, self._validation_points(x, x.draw)))
                made.append(x)
            if not turn:
                return
            self.measure([(a, s, ld) for x, vp in turn for a, pts in vp.items() for s, ld in pts], "validation",
                         f"{title}, draw {', '.join(sorted({str(x.draw) for x, _ in turn}))}")
            for x, vp in turn:
                self._certify(x, vp)
                n = sum(c.n for c in x.certificates.values())
                if x.certified:
                    chosen[x.cell] = x
                self.log(f"{'certified' if x.certified else 'not certified'} {kit.short_name(x.cell)}: {x.label}, "
                         f"worst {100 * x.validation_worst:.2f} % at {n} validation points (draw {x.draw}, "
                         f"seed {x.seed})")

    def _certify(self, cand: Candidate, vpoints: dict) -> None:
        errs, refs = self._score(cand, vpoints)
        for a, per in errs.items():
            s, ld, ref = refs[a]
            worst = {t: float(per[t].max()) for t in TABLES}
            where = {t: (float(s[int(per[t].argmax())]), float(ld[int(per[t].argmax())])) for t in TABLES}
            cand.certificates[a] = Certificate(worst, where, len(s), s, ld, ref)

    @staticmethod
    def _worth_running(cands: list, last: bool) -> list:
        """Which candidates get ngspice runs this round.

        The selection runs have come out worse than the dense run predicts, never better, so a
        candidate predicted past the tolerance costs no runs (at the last size of the ladder the best
        one is run regardless). Of the optimised ones, one per cell: the most preferred (coarsest
        sharing) predicted within PROMISE x the tolerance, else the best predicted. `last`: run the best
        one even when it is predicted past the tolerance.
        """
        out = []
        for cell in dict.fromkeys(x.cell for x in cands):
            mine = [x for x in cands if x.cell == cell]
            out += [x for x in mine if x.mode == "regular" and x.predicted <= RELEASE_TOLERANCE]
            opt = [x for x in mine if x.mode != "regular"]
            if not opt:
                continue
            sure = [x for x in opt if x.predicted <= PROMISE * RELEASE_TOLERANCE]
            pick = sure[0] if sure else min(opt, key=lambda x: x.predicted)
            if pick.predicted <= RELEASE_TOLERANCE or last:
                out.append(pick)
        return out

    # ------------------------------------------------------------------ the rule
    def _open(self, cell: str, chosen: dict) -> bool:
        """Still to be certified: not chosen, and draws left (MAX_CERTIFICATIONS)."""
        return cell not in chosen and len(self.certifications.get(cell, [])) < MAX_CERTIFICATIONS

    def run(self) -> dict:
        cells = list(dict.fromkeys(a.cell for a in self.arcs))
        self.measure(self._dense_wanted(self.arcs), "dense", "dense runs (index placement)")
        tried: dict = {c: [] for c in cells}
        chosen: dict = {}
        for n in LADDER:
            pending = [c for c in cells if self._open(c, chosen)]
            if not pending:
                break
            redo = set(pending)              # cells whose placement is (re)done this round
            for rnd in range(ROUNDS):
                cands = [x for c in pending if c in redo and rnd == 0 and n <= 9 for x in self._regular(c, n)]
                cands += self.optimised([c for c in pending if c in redo], n)
                for x in cands:
                    self._selection_points(x)
                    tried[x.cell].append(x)
                # past 9 points a side the report owes a measured reason: the best 9x9 is run regardless
                cands = self._worth_running(cands, last=n == LADDER[-1] or (n == 9 and rnd == 0))
                self.measure([(a, s, ld, "table") for x in cands for a, s, ld in x.points()]
                             + [(a, s, ld, "selection") for x in cands for a, pts in x.selection_points.items()
                                for s, ld in pts], None, f"table and selection runs ({n}x{n}, round {rnd + 1})")
                refine: dict = {}
                for x in cands:
                    misses = self._score_selection(x)
                    # the dense surface promised the tolerance but the runs disagree: it was wrong there
                    if x.mode != "regular" and x.selection_worst > RELEASE_TOLERANCE >= x.predicted:
                        for a, pts in misses:
                            if pts:
                                refine.setdefault(a, set()).update(pts)
                self.certify_in_turn(cands, chosen, f"validation runs ({n}x{n}, round {rnd + 1})")
                refine = {k: v for k, v in refine.items() if self._open(k.cell, chosen)}
                if not refine:
                    break
                for key, pts in refine.items():
                    self.refine(key, pts)
                self.measure(self._dense_wanted(list(refine)), "dense", f"dense refinement ({n}x{n})")
                redo = {k.cell for k in refine}
        releases = {}
        for c in cells:
            r = CellRelease(c, chosen.get(c), [], tried[c], certifications=list(self.certifications.get(c, [])))
            r.tables = [self.arc_tables(a, per) for a, per in r.best.indices.items()]
            releases[c] = r
        self._defaults(releases)
        self._power_tables(releases)
        self._reach(releases)
        for c, r in releases.items():
            r.runs = {p: n for (cell, p), n in self.runs.items() if cell == c}
        return releases

    def _defaults(self, releases: dict) -> None:
        """The default group of every pin pair with several side vectors: per table and point the largest of
        its vectors' ngspice values (liberty.writer.envelope: the kit header's default_arc_mode
        "worst_edges"), on the worst vector's indices, every vector run there; certified at that vector's
        validation points against the largest of every vector's runs there (each vector run at them)."""
        plan, wanted = [], []
        for r in releases.values():
            for key, members in group_arcs(r.tables).items():
                if len(members) < 2:
                    continue
                head = members[0]
                cert = r.best.certificates.get(head.arc)
                vpts = list(zip(cert.slew.tolist(), cert.load.tolist())) if cert is not None else []
                for m in members:
                    for t in TABLES:
                        i1, i2 = head.indices(t)
                        wanted += [(m.arc, s, ld) for s in i1 for ld in i2]
                    wanted += [(m.arc, s, ld) for s, ld in vpts]
                plan.append((r, key, members, vpts))
        self.measure(wanted, "default", "default groups: every side vector at the worst one's points")
        for r, key, members, vpts in plan:
            head = members[0]
            vals = largest([{t: self.values(m.arc, *head.indices(t))[t] for t in TABLES} for m in members])
            per = {t: head.indices(t) for t in TABLES} if head.per_table else None
            env = ArcTables(head.arc, head.index_1, head.index_2, vals, per)
            r.defaults[key] = env
            if not vpts:
                continue
            s = np.array([p[0] for p in vpts])
            ld = np.array([p[1] for p in vpts])
            ref = largest([self.at_points(m.arc, vpts) for m in members])
            errs = {t: _rel(lookup(*env.indices(t), env.values[t], s, ld), ref[t]) for t in TABLES}
            r.default_certs[key] = Certificate({t: float(e.max()) for t, e in errs.items()},
                                               {t: (float(s[int(e.argmax())]), float(ld[int(e.argmax())]))
                                                for t, e in errs.items()}, len(s), s, ld, ref)

    def _power_tables(self, releases: dict) -> None:
        """rise_power / fall_power of every arc of a (related_pin, output) pair on one pair of indices
        (the first arc's cell_rise indices), so the Liberty's one internal_power group of the pair can
        hold their mean: arcs placed on other indices are run there too."""
        common: dict = {}
        for r in releases.values():
            for at in r.tables:
                common.setdefault((at.arc.cell, at.arc.out, at.arc.pin), at.indices("cell_rise"))
        self.measure([(at.arc, s, ld) for r in releases.values() for at in r.tables
                      for s in common[(at.arc.cell, at.arc.out, at.arc.pin)][0]
                      for ld in common[(at.arc.cell, at.arc.out, at.arc.pin)][1]], "power",
                     "internal power on shared indices")
        for r in releases.values():
            for at in r.tables:
                i1, i2 = common[(at.arc.cell, at.arc.out, at.arc.pin)]
                st = self.store[at.arc]
                v = np.array([[st[(float(s), float(ld))][4:6] for ld in i2] for s in i1])
                at.values["rise_power"], at.values["fall_power"] = v[:, :, 0], v[:, :, 1]
                if at.per_table is not None or not (np.array_equal(i1, at.index_1) and np.array_equal(i2, at.index_2)):
                    at.per_table = dict(at.per_table or {t: (at.index_1, at.index_2) for t in TABLES})
                    at.per_table.update({t: (i1, i2) for t in POWER_TABLES})

    # ------------------------------------------------------------------ beyond the range
    @staticmethod
    def _reach_points(at: ArcTables) -> dict:
        i1 = np.unique(np.concatenate([at.indices(t)[0] for t in TABLES]))
        i2 = np.unique(np.concatenate([at.indices(t)[1] for t in TABLES]))
        s_in = round_sig(np.geomspace(i1[0], i1[-1], REACH_POINTS))
        l_in = round_sig(np.geomspace(i2[0], i2[-1], REACH_POINTS))
        out = {}
        for f in REACH_FACTORS:
            S, L = float(round_sig(i1[-1] * f)), float(round_sig(i2[-1] * f))
            out[f] = [(S, float(ld)) for ld in l_in] + [(float(s), L) for s in s_in] + [(S, L)]
        return out

    def _reach(self, releases: dict) -> None:
        """Per arc: the largest factor past the last index (both axes) up to which every point stays within
        the tolerance; 1.0 when the first step past it already misses."""
        wanted, plan = [], []
        for r in releases.values():
            for at in r.tables:
                pts = self._reach_points(at)
                plan.append((r, at, pts))
                wanted += [(at.arc, s, ld) for f in REACH_FACTORS for s, ld in pts[f]]
        self.measure(wanted, "reach", "beyond-range runs (extrapolation reach)")
        for r, at, pts in plan:
            reach, where = 1.0, ""
            for f in REACH_FACTORS:
                ref = self.at_points(at.arc, pts[f])
                s = np.array([p[0] for p in pts[f]])
                ld = np.array([p[1] for p in pts[f]])
                e = np.max([_rel(lookup(*at.indices(t), at.values[t], s, ld), ref[t]) for t in TABLES], axis=0)
                if e.max() > RELEASE_TOLERANCE:
                    k = int(np.argmax(e))
                    where = f"{100 * e[k]:.1f} % at {f:g}x ({s[k]:g} ns, {ld[k]:g} pF)"
                    break
                reach = f
            r.reach[at.arc] = reach
            r.reach_where[at.arc] = where


HELD_OUT_PER_ARC = 24
HELD_OUT_SEED = 20261216       # its own: not a validation seed (points.validation_seed), nor CI's sample's


def ran_for(r: CellRelease, arc) -> set:
    """Every point of the arc that took part in choosing or certifying the cell's release: the selection runs of
    every candidate tried, the validation runs of every certification made."""
    out = set()
    for x in r.tried:
        out |= {(float(s), float(ld)) for s, ld in x.selection_points.get(arc, [])}
    for x in r.certifications:
        c = x.certificates.get(arc)
        if c is not None and c.slew is not None:
            out |= set(zip(c.slew.tolist(), c.load.tolist()))
    return out


def held_out(ch: Characterizer, releases: dict, n: int = HELD_OUT_PER_ARC, seed: int = HELD_OUT_SEED,
             seen: dict | None = None, drawn: dict | None = None) -> dict:
    """An independent look at the released tables: fresh ngspice runs at random (log-uniform) points of its own
    seed, each > 1 % from every index value of the arc's tables and none a selection or validation point of the
    cell (ran_for) nor a point in seen[arc] (the certifier's other runs: dense, table, reach); checked
    (points.check_apart) before any is run. cell -> (worst |error|, where, points); drawn[arc] gets the points."""
    rng = np.random.default_rng(seed)
    plan, points = [], []
    for r in releases.values():
        for at in r.tables:
            i1 = np.unique(np.concatenate([at.indices(t)[0] for t in TABLES]))
            i2 = np.unique(np.concatenate([at.indices(t)[1] for t in TABLES]))
            before = ran_for(r, at.arc) | set((seen or {}).get(at.arc, ()))
            pts = log_uniform_apart(rng, (i1[0], i1[-1]), (i2[0], i2[-1]), i1, i2, n, avoid=before)
            check_apart(pts, i1, i2, before, f"{at.arc.name}: held-out sample")
            if drawn is not None:
                drawn[at.arc] = pts
            s = np.array([p[0] for p in pts])
            ld = np.array([p[1] for p in pts])
            plan.append((r.cell, at, s, ld))
            points += [p for k in range(n) for p in ch.points_at([at.arc], [s[k]], [ld[k]])]
    results = iter(ch.measure_points(points, "held-out random runs"))
    out: dict = {}
    for cell, at, s, ld in plan:
        ref = Evals.from_results("held-out", [next(results) for _ in range(n)]).values
        for t in TABLES:
            e = _rel(lookup(*at.indices(t), at.values[t], s, ld), ref[t])
            k = int(np.argmax(e))
            w, _, cnt = out.get(cell, (-1.0, "", 0))
            if e[k] > w:
                out[cell] = (float(e[k]), f"{at.arc.pin}->{at.arc.out} [{at.arc.when or '-'}] {t} at "
                                          f"({s[k]:g} ns, {ld[k]:g} pF)", cnt)
        w, where, cnt = out[cell]
        out[cell] = (w, where, cnt + n)
    return out
