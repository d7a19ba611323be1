"""A flip-flop's asynchronous clear or preset (active low, e.g. RESET_B of dfrtp_1, SET_B of dfstp_2).

  clear / preset arc  RESET_B -> Q (timing_type clear, positive_unate: Q falls) or SET_B -> Q
                      (preset, negative_unate: Q rises): cell_fall and fall_transition (clear) or
                      cell_rise and rise_transition (preset) over the pin's slew x load. The clock
                      first stores the other value (fast pulse), then the pin asserts.
  recovery_rising     the release (rising) before the clock edge: the smallest offset at which the
                      edge still captures D as constraints.py's criterion says (as setup).
  removal_rising      the release after the clock edge: the smallest offset at which the edge is
                      still ignored (Q never crosses 50 % and stays at the forced value).
  min_pulse_width     the narrowest active (low) pulse that forces Q within the criterion
                      (fall_constraint), from the full-swing floor as the clock's.
Both constraint tables are over related_pin_transition (CLK) x constrained_pin_transition (the pin).
"""

from __future__ import annotations

from dataclasses import dataclass, replace

import numpy as np

from ..errors import MeasurementError
from ..grid import SLEW_MIN
from ..runner import Runner
from ..spice.deck import num
from .bench import STEPS_PER_TRANSITION, Bench, Wave, run_checked
from .clock_to_q import MIN_STEPS, PRE_HIGH_S, SETTLE_FRACTION, settle
from .constraints import Probe, Search, bisect, bracket, floor

WIDE_S = 1.0e-9


@dataclass(frozen=True)
class ArcPoint:
    cell: str
    slew: float                 # the asynchronous pin's input_net_transition
    load: float
    est: float
    hold: float = 0.0

    @property
    def label(self) -> str:
        return (f"{self.cell} asynchronous -> Q at input_net_transition={self.slew:g}, "
                f"total_output_net_capacitance={self.load:g}")


def tables_of(b: Bench) -> tuple[str, str]:
    """The arc's two tables: Q falls under a clear, rises under a preset."""
    return ("cell_fall", "fall_transition") if b.forced == 0 else ("cell_rise", "rise_transition")


def _timeline(b: Bench, p: ArcPoint) -> dict:
    fr = b.ramp(SLEW_MIN, True)
    wait = settle(b, p.est, p.hold)
    other = 1 - b.forced
    clk, d, a = Wave(0.0), Wave(b.vdd * other), Wave(b.vdd)
    clk.ramp(50e-12, fr, b.vdd)                         # stores `other`: the assertion then moves Q
    t1 = clk.end + max(PRE_HIGH_S, wait)
    a.ramp(t1, b.ramp(p.slew, False), 0.0)
    tend = a.end + wait
    return dict(waves={b.clock: clk, b.data: d, b.asynchronous: a}, t1=t1, tend=tend)


def task(b: Bench, p: ArcPoint):
    tl = _timeline(b, p)
    rising = b.forced == 1
    mid, lo, hi = b.out_levels(rising)
    a_lvl, b_lvl = (lo, hi) if rising else (hi, lo)
    return b.task("asynchronous.sp", "async_arc", tl["waves"], p.load, tl["tend"] * 1.01,
                  b.seconds(p.est) / STEPS_PER_TRANSITION, p.label, pin=b.asynchronous, out=b.out,
                  t1=num(tl["t1"]), tend=num(tl["tend"]), in_mid=num(b.in_mid(False)), in_dir="FALL",
                  out_mid=num(mid), out_dir="RISE" if rising else "FALL", out_a=num(a_lvl), out_b=num(b_lvl))


def read(b: Bench, p: ArcPoint, raw: dict):
    for key, rail in (("qstart", 1 - b.forced), ("qend", b.forced)):
        v = raw.get(key)
        if v is None or abs(v - b.vdd * rail) > SETTLE_FRACTION * b.vdd:
            return replace(p, hold=3 * (p.hold or b.lib_time(settle(b, p.est))))
    if raw.get("delay") is None or raw.get("slew") is None:
        raise MeasurementError(f"unmeasurable point: {p.label}: ngspice could not measure the delay or slew")
    delay, slew = tables_of(b)
    values = {delay: b.lib_time(raw["delay"]), slew: b.lib_time(raw["slew"] / b.header.slew_derate_from_library)}
    if values[slew] <= 0:
        raise MeasurementError(f"wrong output direction: {p.label}")
    if b.seconds(values[slew]) / (b.seconds(p.est) / STEPS_PER_TRANSITION) < MIN_STEPS:
        return replace(p, est=0.8 * values[slew], hold=p.hold or b.lib_time(settle(b, p.est)))
    return values


def arc_tables(runner: Runner, benches: dict[str, Bench], est, axes: dict[str, tuple]) -> dict[str, dict]:
    """Per cell: the clear/preset arc's two tables on (index_1 pin slews, index_2 loads)."""
    points = [ArcPoint(c, float(s), float(ld), est[c](float(ld))) for c, (i1, i2) in axes.items()
              for s in i1 for ld in i2]
    got = run_checked(runner, points, lambda p: task(benches[p.cell], p),
                      lambda p, raw: read(benches[p.cell], p, raw), "clear/preset arc")
    out = {}
    for c, (i1, i2) in axes.items():
        mine = [r for p, r in zip(points, got) if p.cell == c]
        out[c] = {t: np.array([r[t] for r in mine]).reshape(len(i1), len(i2)) for t in tables_of(benches[c])}
    return out


def searches(b: Bench, clk_slews, pin_slews, load: float, est: float) -> list[Search]:
    out = []
    for kind, like in (("recovery", "setup"), ("removal", "hold")):
        for cs in clk_slews:
            for ps in pin_slews:
                lo, hi = bracket(b, like, float(cs), float(ps), True)
                out.append(Search(Probe(b.cell, kind, True, float(cs), float(ps), 0.0, load, est), lo, hi))
    for ps in pin_slews:
        lo = floor(b, float(ps), "low")
        out.append(Search(Probe(b.cell, "apulse", True, float(ps), float(ps), 0.0, load, est),
                          lo, lo + b.lib_time(WIDE_S), floor=lo))
    return out


def constraint_tables(runner: Runner, benches: dict[str, Bench], axes: dict, load: dict, est: dict):
    """Per cell: {recovery|removal: rise_constraint array (CLK slews, pin slews)} and
    {min_pulse_width: fall_constraint over the pin's slews}; and the searches."""
    found = []
    for c, (i1, i2) in axes.items():
        found += searches(benches[c], i1, i2, load[c], est[c])
    bisect(runner, benches, found, "recovery/removal/pulse (asynchronous)")
    out = {}
    for c, (i1, i2) in axes.items():
        for kind in ("recovery", "removal"):
            vals = [s.value for s in found if s.probe.cell == c and s.probe.kind == kind]
            out.setdefault(c, {})[kind] = {"rise_constraint": np.array(vals).reshape(len(i1), len(i2))}
        out[c]["min_pulse_width"] = {"fall_constraint": np.array(
            [s.value for s in found if s.probe.cell == c and s.probe.kind == "apulse"])}
    return out, found
