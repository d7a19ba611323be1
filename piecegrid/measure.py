"""Measurements: what one point simulates and how its numbers are read and checked.

A transient point drives the arc's related_pin up (edge 1) and down (edge 2), each edge in its own
transient from the DC state before it (spice/point_tran.sp), with the side inputs held, at one
(input_net_transition, total_output_net_capacitance), and yields per edge: the 50 % delay, the 20-80 % transition (both as the header
defines them), the output direction, on a charge point the charge drawn from the input source while the input
ramps from its start to its delay threshold (pin capacitance, characterize.py), and the energy drawn from VPWR
over the edge's whole window (piecegrid/power/internal.py turns it into internal power).

The time step is set per point from an estimate of the output transition
(max step = estimate/35, reltol 1e-5, trapezoidal integration). After the run the estimate is checked
against what was measured: a too coarse step or an output that had not settled
is rerun with a corrected estimate; anything else that cannot be measured raises.

Every run goes to its end (tstop): the energy from VPWR is integrated over each edge's whole
window, and internal nodes of a multi-stage cell charge on after its output has settled (an early
stop once the output was within 0.1 % of its rail cut up to 6.5 % of an edge's charge on maj3_1;
see docs/ngspice.md). A run that ends before tstop, or that ngspice aborted, raises.
"""

from __future__ import annotations

from dataclasses import dataclass, field, replace

from . import cache as cachemod
from .errors import MeasurementError
from .header import Header
from .logic import Arc, POSITIVE, vectors
from .runner import Runner, Task
from .spice import deck as decks
from .spice.ngspice import ABORTED

STEPS_PER_TRANSITION = 35       # max step = transition estimate / 35 (cell.sp: method=trap)
MIN_STEPS_PER_TRANSITION = 17   # after the run: fewer steps than this in the measured transition -> rerun
SETTLE_FRACTION = 0.02          # output within 2 % of its rail before the next edge
PRINTED = 1e-4                  # relative slack for values ngspice echoes with 6 digits
MAX_TRIES = 4


@dataclass(frozen=True)
class Point:
    """One transient run of one arc (library units: header's time and capacitance units)."""
    arc: Arc
    slew: float                  # input_net_transition
    load: float                  # total_output_net_capacitance on arc.out
    other_load: float            # on every other output
    est: float                   # estimated output transition: sets the time step
    hold: float = 0.0            # extra time after each ramp for the output to settle (0: from est)
    charge: bool = False         # also integrates the input's charge up to its delay threshold (pin capacitance)

    @property
    def label(self) -> str:
        return f"{self.arc.name} at input_net_transition={self.slew:g}, total_output_net_capacitance={self.load:g}"


@dataclass
class Edge:
    """One measured edge, in library units."""
    out_rise: bool
    delay: float
    transition: float
    charge_cap: float | None     # |charge from the input source up to its delay threshold| / the volts it swung
                                 # there, in capacitance units (charge points)
    energy: float = 0.0          # drawn from VPWR over the edge's window, in capacitance x voltage^2 units (pJ)


@dataclass
class PointResult:
    point: Point
    rise_in: Edge                # input rising (edge 1)
    fall_in: Edge                # input falling (edge 2)
    raw: dict = field(repr=False, default_factory=dict)

    def edge_out(self, rising: bool) -> Edge:
        """The edge whose output rises (cell_rise/rise_transition) or falls."""
        return next(e for e in (self.rise_in, self.fall_in) if e.out_rise == rising)


class Measurer:
    """Builds point bodies for one cell at one corner and reads their results."""

    def __init__(self, circ: decks.Circuit, header: Header, netlist_text: str):
        self.circ = circ
        self.h = header
        self.ts = header.time_s
        self.cf = header.cap_f
        self.vdd = circ.vdd
        # everything a result depends on, except the point itself
        self.base_key = cachemod.key("v1", netlist_text, decks.templates_digest_text(), circ.cell,
                                     circ.corner, circ.models.read_text(), circ.models_section,
                                     circ.vdd, circ.temperature, circ.reltol, circ.t1, header.as_dict())

    # ------------------------------------------------------------ deck values
    def waves(self, side: dict[str, int], pin: str | None, trr: float = 0.0, tw: float = 0.0,
              trf: float = 0.0) -> dict[str, list[tuple[float, float]]]:
        """PWL breakpoints (s, V) of every input: `pin` rises at t1 in trr, holds tw, falls in trf; the side
        inputs (and every input where pin is None: a DC vector) hold their levels."""
        t1 = self.circ.t1
        out = {}
        for p in self.circ.inputs:
            if p == pin:
                out[p] = [(0.0, 0.0), (t1, 0.0), (t1 + trr, self.vdd), (t1 + trr + tw, self.vdd),
                          (t1 + trr + tw + trf, 0.0)]
            else:
                out[p] = [(0.0, self.vdd * side[p]), (t1, self.vdd * side[p])]
        return out

    def _timing(self, p: Point) -> dict[str, float]:
        """Each edge's own transient: its ramp at t1, then `settle` for the output (and the energy) to
        settle; the run goes a little past the window's end, which ngspice refuses to measure at tstop."""
        trr = self.h.ramp_time(p.slew, True) * self.ts
        trf = self.h.ramp_time(p.slew, False) * self.ts
        est = p.est * self.ts
        settle = (p.hold * self.ts) if p.hold else (10 * est + 100e-12)
        t1 = self.circ.t1
        tend_1, tend_2 = t1 + trr + settle, t1 + trf + settle
        return dict(trr=trr, trf=trf, tend_1=tend_1, tend_2=tend_2, tstop_1=tend_1 * 1.01, tstop_2=tend_2 * 1.01,
                    tmax=est / STEPS_PER_TRANSITION)

    def hold(self, p: Point) -> float:
        """Time (library units) the output gets to settle after each ramp: from the estimate unless set."""
        return p.hold or (10 * p.est + 100e-12 / self.ts)

    def _thresholds(self, out_rise: bool) -> tuple[float, float, float]:
        return self.h.output_levels(out_rise, self.vdd)

    def edge_waves(self, arc: Arc, rising: bool, tm: dict) -> dict[str, list[tuple[float, float]]]:
        """One edge's PWLs from steady state: the related pin at its starting level from t = 0, ramping at
        t1 (in trr or trf); the side inputs hold their levels (waves with no pin: a DC vector)."""
        t1 = self.circ.t1
        start, end = (0.0, self.vdd) if rising else (self.vdd, 0.0)
        out = self.waves({**dict(arc.side), arc.pin: 0 if rising else 1}, None)
        out[arc.pin] = [(0.0, start), (t1, start), (t1 + tm["trr" if rising else "trf"], end)]
        return out

    def loads(self, p: Point) -> dict[str, float]:
        """Farads on every output: the point's load on the arc's, other_load on the rest."""
        return {o: (p.load if o == p.arc.out else p.other_load) * self.cf for o in self.circ.outputs}

    def tran_task(self, p: Point) -> Task:
        arc = p.arc
        tm = self._timing(p)
        t1 = self.circ.t1
        out_rise_1 = arc.sense == POSITIVE
        mid1, lo1, hi1 = self._thresholds(out_rise_1)
        mid2, lo2, hi2 = self._thresholds(not out_rise_1)
        n = decks.num
        fixed = dict(
            what=p.label, alters_1=decks.alters(self.edge_waves(arc, True, tm), self.loads(p)),
            alters_2=decks.alters(self.edge_waves(arc, False, tm), {}), t1=n(t1),
            tend_1=n(tm["tend_1"]), tend_2=n(tm["tend_2"]), tstop_1=n(tm["tstop_1"]), tstop_2=n(tm["tstop_2"]),
            tmax=n(tm["tmax"]), **{"in": arc.pin}, out=arc.out,
            in_mid_1=n(self.vdd * self.h.input_threshold_pct_rise / 100),
            in_mid_2=n(self.vdd * self.h.input_threshold_pct_fall / 100),
            out_mid_1=n(mid1), out_lo_1=n(lo1), out_hi_1=n(hi1),
            out_mid_2=n(mid2), out_lo_2=n(lo2), out_hi_2=n(hi2))
        charge = None
        if p.charge:                # each edge's window: its input ramp from its start to the delay threshold
            (a1, b1, _), (a2, b2, _) = self.h.delay_window(True), self.h.delay_window(False)
            charge = {"in": arc.pin, "ta_1": n(t1 + a1 * tm["trr"]), "tb_1": n(t1 + b1 * tm["trr"]),
                      "ta_2": n(t1 + a2 * tm["trf"]), "tb_2": n(t1 + b2 * tm["trf"])}
        key = cachemod.key(self.base_key, "tran", fixed, charge)

        def body(i: str) -> str:
            q = {f"charge_{k}": decks.fill("charge.sp", id=i, n=k, ta=charge[f"ta_{k}"], tb=charge[f"tb_{k}"],
                                            **{"in": charge["in"]}) if charge else "" for k in (1, 2)}
            return decks.fill("point_tran.sp", id=i, **q, **fixed)
        return Task(self.circ, key, body, p.label)

    def op_task(self, assign: dict[str, int]) -> Task:
        alters = decks.alters(self.waves(assign, None), {})
        lets = "\n".join(f"let o_{o} = v({o})" for o in self.circ.outputs)
        echoes = " ".join(f"{o}=$&o_{o}" for o in self.circ.outputs)
        fixed = dict(alters=alters, lets=lets, echoes=echoes)
        label = f"{self.circ.cell} DC vector " + " ".join(f"{k}={v}" for k, v in assign.items())
        key = cachemod.key(self.base_key, "op", fixed)
        return Task(self.circ, key, lambda i: decks.fill("point_op.sp", id=i, **fixed), label)

    # ------------------------------------------------------------ reading results
    def read_tran(self, p: Point, raw: dict) -> PointResult | Point:
        """A checked result, or a Point with a corrected estimate to rerun; raises if unmeasurable."""
        tm = self._timing(p)
        out_rise_1 = p.arc.sense == POSITIVE
        refuse_aborted(raw, p.label)
        self._check_end(p, raw, tm)
        # 0) the output went the other way: it crossed the slew thresholds in the reverse order and ended at the
        #    rail the arc's sense does not lead to; no longer hold mends that (the arc's sense is wrong)
        for e, out_rise in (("1", out_rise_1), ("2", not out_rise_1)):
            r, v = raw.get("r" + e), raw.get("s" + e)
            if r is not None and v is not None and (r > 0) != out_rise and \
                    abs(v - (0.0 if out_rise else self.vdd)) <= SETTLE_FRACTION * self.vdd:
                raise MeasurementError(f"wrong output direction: {p.label}: edge {e} expected output "
                                       f"{'rise' if out_rise else 'fall'}, the output went to {v:.3g} V")
        # 1) settled at each window's end? otherwise hold longer
        for s, rail in (("s1", out_rise_1), ("s2", not out_rise_1)):
            v = raw.get(s)
            target = self.vdd if rail else 0.0
            if v is None or abs(v - target) > SETTLE_FRACTION * self.vdd:
                return replace(p, hold=3 * self.hold(p))
        missing = [k for k in ("d1", "r1", "e1", "d2", "r2", "e2") + (("q1", "q2") if p.charge else ())
                   if raw.get(k) is None]
        if missing:
            raise MeasurementError(f"unmeasurable point: {p.label}: ngspice could not measure {', '.join(missing)}")
        edges = []
        for e, out_rise in (("1", out_rise_1), ("2", not out_rise_1)):
            r = raw["r" + e]        # upper-threshold time minus lower-threshold time
            if (r > 0) != out_rise:
                raise MeasurementError(
                    f"wrong output direction: {p.label}: edge {e} expected output {'rise' if out_rise else 'fall'}")
            trans = abs(r) / self.h.slew_derate_from_library
            swing = self.h.delay_window(e == "1")[2] * self.vdd    # volts to the input's delay threshold
            charge = abs(raw["q" + e]) / swing / self.cf if p.charge else None
            # i(VPWR) is the current into the source's + node: the energy it delivers is -vdd x its integral
            # (a rising output's short swing, where the window ends below VDD, is power/internal.py's to add)
            edges.append(Edge(out_rise, raw["d" + e] / self.ts, trans / self.ts, charge,
                              -raw["e" + e] * self.vdd / self.cf))
        # 2) enough steps inside the measured transition? otherwise a finer step
        shortest = min(e.transition for e in edges)
        if shortest * self.ts / tm["tmax"] < MIN_STEPS_PER_TRANSITION:
            return replace(p, est=shortest * 0.8, hold=self.hold(p))
        return PointResult(p, edges[0], edges[1], raw)

    def _check_end(self, p: Point, raw: dict, tm: dict) -> None:
        """Both transients reached tstop; anything else is a transient ngspice gave up on, whatever it printed."""
        for k in ("1", "2"):
            tl = raw.get("tl" + k)
            if tl is None:
                raise MeasurementError(f"unmeasurable point: {p.label}: ngspice gave no end time for edge {k}'s "
                                       f"transient")
            if tl < tm["tstop_" + k] * (1 - PRINTED):
                raise MeasurementError(f"transient ended early: {p.label}: edge {k} at {tl:.4g} s of "
                                       f"{tm['tstop_' + k]:.4g} s, output {raw.get('s' + k)} V (ngspice gave up on it)")


def run_points(runner: Runner, measurers: dict[str, Measurer], points: list[Point],
               title: str = "ngspice") -> list[PointResult]:
    """Run points (of any cells), rerunning those whose step or hold time was off. Order kept."""
    pending = list(enumerate(points))
    done: dict[int, PointResult] = {}
    why = ""
    for attempt in range(MAX_TRIES):
        if not pending:
            break
        tasks = [measurers[p.arc.cell].tran_task(p) for _, p in pending]
        raws = runner.run(tasks, title if attempt == 0 else f"{title} (rerun {attempt}: {why})")
        again, step, settle = [], 0, 0
        for (i, p), raw in zip(pending, raws):
            got = measurers[p.arc.cell].read_tran(p, raw)
            if isinstance(got, PointResult):
                done[i] = PointResult(points[i], got.rise_in, got.fall_in, got.raw)
            else:
                again.append((i, got))
                if got.est != p.est:
                    step += 1
                else:
                    settle += 1
        pending = again
        why = ", ".join(x for x in (f"{step} with too coarse a time step" if step else "",
                                    f"{settle} whose output had not settled" if settle else "") if x)
    if pending:
        p = pending[0][1]
        raise MeasurementError(f"no converged measurement after {MAX_TRIES} step/hold corrections: {p.label}")
    return [done[i] for i in range(len(points))]


def refuse_aborted(raw: dict, label: str) -> None:
    """ngspice aborted this point's analysis (its message came before the point's PT line)."""
    if raw.get(ABORTED):
        raise MeasurementError(f"ngspice aborted the analysis: {label}: {raw[ABORTED]}")


def truth_table_tasks(m: Measurer) -> tuple[list[dict[str, int]], list[Task]]:
    vecs = vectors(m.circ.inputs)
    return vecs, [m.op_task(v) for v in vecs]


def read_levels(m: Measurer, assign: dict[str, int], raw: dict) -> dict[str, int]:
    """Output logic levels of one DC vector; a level between the rails is an error."""
    out = {}
    vec = " ".join(f"{k}={x}" for k, x in assign.items())
    refuse_aborted(raw, f"{m.circ.cell} DC vector {vec}")
    for o in m.circ.outputs:
        v = raw.get(o)
        if v is None:
            raise MeasurementError(f"{m.circ.cell}: no DC value for output {o} at {vec}")
        if v > 0.9 * m.vdd:
            out[o] = 1
        elif v < 0.1 * m.vdd:
            out[o] = 0
        else:
            raise MeasurementError(f"{m.circ.cell}: output {o} at {v:.3f} V (not a logic level) at {vec}")
    return out
