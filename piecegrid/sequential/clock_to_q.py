"""CLK -> Q `rising_edge`: cell_rise, cell_fall, rise_transition, fall_transition over clock slew x load.

One run gives both edges. The clock first captures 0 with a fast edge (the state at t = 0 is
unknown), then the data input goes to 1 and stays SETUP_FAR before the measured clock edge 1
(Q rises), then to 0 the same time before edge 2 (Q falls): data well before the edge, so
the delay is the flop's own. Only the two measured edges have the point's clock slew; the
other edges are fast. The time step and the settling checks follow the combinational runs:
max step = expected Q transition / 50, a rerun with a finer step where fewer than 25 steps
fell inside the measured transition, or with a longer hold where Q had not settled within
2 % of its rail before the next edge.

Also here: max_capacitance of Q (the load where the worst transition reaches the header's
max_transition, a secant search as for combinational outputs) and the estimate of Q's
transition against load that sets every later run's time step.
"""

from __future__ import annotations

from dataclasses import dataclass, replace

import numpy as np

from ..errors import MeasurementError
from ..grid import LOAD_MIN, SLEW_MIN, round_sig
from ..runner import Runner
from ..spice.deck import num
from .bench import STEPS_PER_TRANSITION, Bench, Wave, run_checked

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = ("energy_rise", "energy_fall", "end_rise", "end_fall")   # E(VPWR) of the Q-rising and -falling edges
SETUP_FAR_S = 1.0e-9          # data settled this long before the clock edge starts: far from the setup time
PRE_HIGH_S = 0.3e-9           # the first (state-setting) clock pulse stays high at least this long
SETTLE_FRACTION = 0.02
MIN_STEPS = 25
SEARCH_LOADS_PF = (0.05, 0.2)
SEARCH_TOL = 0.002


@dataclass(frozen=True)
class CqPoint:
    cell: str
    slew: float                 # clock input_net_transition (library units)
    load: float                 # total_output_net_capacitance on Q (library units)
    est: float                  # expected Q transition: sets the time step
    hold: float = 0.0           # time Q gets after each edge to settle (0: from est)

    @property
    def label(self) -> str:
        return (f"{self.cell} CLK->Q rising_edge at input_net_transition={self.slew:g}, "
                f"total_output_net_capacitance={self.load:g}")


@dataclass
class CqResult:
    point: CqPoint
    values: dict                # table name -> value (library units)


def settle(bench: Bench, est: float, hold: float = 0.0) -> float:
    """Seconds the output gets after an edge: 10 x the expected transition + 100 ps, unless set."""
    return bench.seconds(hold) if hold else bench.seconds(10 * est) + 100e-12


def _timeline(bench: Bench, p: CqPoint) -> dict:
    fr, ff = bench.ramp(SLEW_MIN, True), bench.ramp(SLEW_MIN, False)
    wait = settle(bench, p.est, p.hold)
    clk, d = Wave(0.0), Wave(0.0)
    clk.ramp(50e-12, fr, bench.vdd)                         # captures 0: Q from unknown to 0
    t_fall = clk.end + max(PRE_HIGH_S, wait)
    clk.ramp(t_fall, ff, 0.0)
    d.ramp(clk.end + 50e-12, fr, bench.vdd)
    r, f = bench.ramp(p.slew, True), bench.ramp(SLEW_MIN, False)
    t1 = d.end + SETUP_FAR_S
    clk.ramp(t1, r, bench.vdd)                              # edge 1: captures 1
    t1end = clk.end + wait
    clk.ramp(t1end, f, 0.0)
    d.ramp(clk.end + 50e-12, ff, 0.0)
    t2 = d.end + SETUP_FAR_S
    clk.ramp(t2, r, bench.vdd)                              # edge 2: captures 0
    tend = clk.end + wait
    return dict(waves={bench.clock: clk, bench.data: d}, t1=t1, t1end=t1end, t2=t2, tend=tend,
                tstop=tend * 1.01, tmax=bench.seconds(p.est) / STEPS_PER_TRANSITION)


def task(bench: Bench, p: CqPoint):
    tl = _timeline(bench, p)
    mid_r, lo_r, hi_r = bench.out_levels(True)
    mid_f, lo_f, hi_f = bench.out_levels(False)
    return bench.task("clock_to_q.sp", "clock_to_q", tl["waves"], p.load, tl["tstop"], tl["tmax"], p.label,
                      clk=bench.clock, out=bench.out, in_mid=num(bench.in_mid(True)),
                      t1=num(tl["t1"]), t1end=num(tl["t1end"]), t2=num(tl["t2"]), tend=num(tl["tend"]),
                      out_mid_r=num(mid_r), out_lo_r=num(lo_r), out_hi_r=num(hi_r),
                      out_mid_f=num(mid_f), out_lo_f=num(lo_f), out_hi_f=num(hi_f))


def read(bench: Bench, p: CqPoint, raw: dict):
    """A result, a point to rerun (longer hold, finer step), or an error naming the point."""
    for key, rail in (("s0", 0.0), ("s1", bench.vdd), ("s2", 0.0)):
        v = raw.get(key)
        if v is None or abs(v - rail) > SETTLE_FRACTION * bench.vdd:
            hold = p.hold or bench.lib_time(settle(bench, p.est))
            return replace(p, hold=3 * hold)
    missing = [k for k in ("d1", "r1", "d2", "r2") if raw.get(k) is None]
    if missing:
        raise MeasurementError(f"unmeasurable point: {p.label}: ngspice could not measure {', '.join(missing)}")
    derate = bench.header.slew_derate_from_library
    values = {"cell_rise": bench.lib_time(raw["d1"]), "cell_fall": bench.lib_time(raw["d2"]),
              "rise_transition": bench.lib_time(raw["r1"] / derate),
              "fall_transition": bench.lib_time(raw["r2"] / derate)}
    if raw.get("e1") is None or raw.get("e2") is None:
        raise MeasurementError(f"unmeasurable point: {p.label}: ngspice could not integrate i(VPWR)")
    # the energy from VPWR over each edge's window (capacitance x voltage^2 units), and Q at each window's end
    values.update(energy_rise=-raw["e1"] * bench.vdd / bench.cf, energy_fall=-raw["e2"] * bench.vdd / bench.cf,
                  end_rise=raw["s1"], end_fall=raw["s2"])
    if min(raw["r1"], raw["r2"]) < 0:
        raise MeasurementError(f"wrong output direction: {p.label}")
    shortest = min(values["rise_transition"], values["fall_transition"])
    if bench.seconds(shortest) / (bench.seconds(p.est) / STEPS_PER_TRANSITION) < MIN_STEPS:
        return replace(p, est=0.8 * shortest, hold=p.hold or bench.lib_time(settle(bench, p.est)))
    return CqResult(p, values)


def run(runner: Runner, benches: dict[str, Bench], points: list[CqPoint], title: str) -> list[CqResult]:
    return run_checked(runner, points, lambda p: task(benches[p.cell], p),
                       lambda p, raw: read(benches[p.cell], p, raw), title)


@dataclass
class OutputModel:
    """Q's transition against load, fitted to the max_capacitance search: sets time steps."""
    a: float
    k: float

    def est(self, load: float, floor: float) -> float:
        return max(floor, 0.9 * (self.a + self.k * load))


def max_capacitance(runner: Runner, benches: dict[str, Bench]) -> tuple[dict[str, float], dict[str, OutputModel]]:
    """Per cell: the Q load where the worst transition (clock slew SLEW_MIN or max_transition) reaches
    the header's max_transition, by secant search; and Q's transition model."""
    any_bench = next(iter(benches.values()))
    h = any_bench.header
    pf = 1e-12 / any_bench.cf
    ns = 1e-9 / any_bench.ts
    target = h.max_transition
    slews = (SLEW_MIN * ns, target)
    loads = {c: SEARCH_LOADS_PF[0] * pf for c in benches}
    hist: dict[str, list] = {c: [] for c in benches}
    samples: dict[str, list] = {c: [] for c in benches}
    found: dict[str, float] = {}

    def guess(c, load):
        if not samples[c]:
            return 0.01 * ns + 5e3 * load * any_bench.cf / any_bench.ts
        l0, t0 = samples[c][0]
        return max(0.003 * ns, 0.8 * t0 * load / l0)
    for rnd in range(12):
        if not loads:
            break
        points = [CqPoint(c, s, load, guess(c, load)) for c, load in loads.items() for s in slews]
        results = run(runner, benches, points, f"max_capacitance search (Q), round {rnd + 1}")
        worst: dict[str, float] = {}
        for r in results:
            c = r.point.cell
            tr = max(r.values["rise_transition"], r.values["fall_transition"])
            worst[c] = max(worst.get(c, 0.0), tr)
            if r.point.slew == slews[0]:
                samples[c].append((r.point.load, min(r.values["rise_transition"], r.values["fall_transition"])))
        nxt = {}
        for c, load in loads.items():
            hist[c].append((load, worst[c]))
            if abs(worst[c] - target) <= SEARCH_TOL * target:
                found[c] = float(round_sig(load))
                continue
            if len(hist[c]) == 1:
                nxt[c] = SEARCH_LOADS_PF[1] * pf
                continue
            (l0, t0), (l1, t1) = hist[c][-2], hist[c][-1]
            slope = (t1 - t0) / (l1 - l0)
            if slope <= 0:
                raise MeasurementError(f"{c} output Q: transition does not grow with load ({t0:g} at {l0:g}, "
                                       f"{t1:g} at {l1:g})")
            nxt[c] = max(2 * LOAD_MIN * pf, l1 + (target - t1) / slope)
        loads = nxt
    if loads:
        raise MeasurementError(f"max_capacitance search (Q) did not converge for {sorted(loads)}")
    models = {}
    for c, pts in samples.items():
        k, a = np.polyfit([x for x, _ in pts], [y for _, y in pts], 1)
        models[c] = OutputModel(max(float(a), 0.003 * ns), max(float(k), 1e-9))
    return found, models


def tables(runner: Runner, benches: dict[str, Bench], models: dict[str, OutputModel],
           axes: dict[str, tuple]) -> dict[str, dict]:
    """Per cell, its four tables on (index_1 clock slews, index_2 loads): table name -> array."""
    points = []
    for c, (i1, i2) in axes.items():
        floor = 0.003e-9 / benches[c].ts
        points += [CqPoint(c, float(s), float(ld), models[c].est(float(ld), floor)) for s in i1 for ld in i2]
    results = run(runner, benches, points, "CLK->Q tables")
    out = {}
    for c, (i1, i2) in axes.items():
        mine = [r for r in results if r.point.cell == c]
        out[c] = {t: np.array([r.values[t] for r in mine]).reshape(len(i1), len(i2))
                  for t in TABLES + ENERGIES}
    return out
