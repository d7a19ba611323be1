"""setup_rising / hold_rising: rise_constraint and fall_constraint over clock slew x data slew.

The criterion (also written in the Liberty header comment and the report): a capture passes when
Q reaches the value it should hold with a CLK->Q delay no more than 10 % above the delay with the
data far from the edge (the same clock and data slews, the same load), and is still there after
it had time to settle; otherwise (pushed out by more than 10 %, or the wrong value captured) it
fails. The constraint is the smallest data-to-clock offset that passes, found by bisection to
RESOLUTION_PS; the value written is the passing end of the last interval (at most that much above
the boundary, never below it).

Offsets are between the 50 % (input threshold) crossings of D and CLK:
  setup: CLK crossing minus D crossing (D before the clock edge is positive); the value moves
         from the old value to the new one, which the edge must capture;
  hold:  D crossing minus CLK crossing (D after the edge is positive); the edge must capture the
         old value, and D then moves to the new one.
rise_constraint is D rising, fall_constraint D falling (Liberty's constrained pin transition).
Every run starts by capturing the opposite of what the measured edge must capture (a fast clock
pulse), so a pass is always an output transition. The same capture test and bisection serve the
clock's min_pulse_width (pulse_width.py), where the offset is the pulse width.

A latch (dlxtp_1) has setup_falling / hold_falling against its enable's closing (falling) edge
(`latch_setup`, `latch_hold`): it starts open (GATE high, Q following D), and the closing edge must
keep the value D had before it. Setup: D moves to the new value `offset` before GATE's 50 % crossing;
a capture passes when Q follows with a D->Q delay at most 10 % above its value with D far from the
closing edge, and still holds the new value after it had time to settle (the kit's own criterion,
violation_delay_degrade_pct 10). Hold: D moves `offset` after the crossing; the right outcome is the
old value kept, so a capture passes when Q never crosses 50 % and ends at its rail.

A loopback enable (edfxtp's DE; D is measured with DE held at 1) is measured the same way with D
against the stored value, so that the enable decides what the edge captures: the first pulse stores
a value, D moves to the other SETUP_FAR before the enable's edge may start, and the enable's edge at
the offset decides. Both sides are run (0 stored and D = 1, 1 stored and D = 0: on edfxtp_1 they
differ by up to 225 ps) and each table point is the larger of the two, the one that holds for
either (Liberty's DE tables cannot say which value D has). DE rising before the edge (setup rise_constraint) and DE
falling after it (hold fall_constraint) must let D in: a transition, judged as above. DE falling
before the edge (setup fall_constraint) and rising after it (hold rise_constraint) must keep the
stored value: there the right outcome is no transition, and a capture passes when Q never crosses
50 % and ends at its rail (as removal_rising's).
"""

from __future__ import annotations

from dataclasses import dataclass, field, replace

import numpy as np

from ..errors import MeasurementError
from ..grid import SLEW_MIN
from ..runner import Runner
from ..spice.deck import num
from .bench import Bench, Wave
from .clock_to_q import PRE_HIGH_S, SETUP_FAR_S, settle

PUSHOUT = 0.10                 # CLK->Q may grow by this fraction over its far-from-the-edge value
RESOLUTION_PS = 1.0            # bisection stops when the interval is this narrow
SETTLED = 0.10                 # the output at the end within this fraction of VDD of its rail
FAR_MARGIN_S = 0.5e-9          # the far end: D moves this long before the clock ramp starts (after, for hold)
NEAR_MARGIN_S = 0.3e-9         # the near end: D moves this long on the wrong side of the clock ramp
MAX_EXPANSIONS = 3
CAPTURE_S = 1.0e-9             # after the last edge, the capture's own CLK->Q (up to 0.6 ns seen), then settling
# max step = Q transition estimate / 10 (the tables use /50): a capture is judged on its CLK->Q delay
# against a 10 % pushout, and near the boundary that delay grows steeply as the offset shrinks, so the
# step moves the offset found far less than the delay. Measured on dfxtp_1 (plain, tt), 8 searches at
# clock slews 0.01 and 1.5 ns, data slew 0.5 ns: /5 and /20 found offsets at most 0.8 ps apart.
STEPS_PER_CAPTURE = 10
ENABLE_SIDES = (0, 1)          # an enable's runs: the value the first pulse stores; D then moves to the other
CRITERION = (f"a capture passes when Q reaches the captured value with CLK->Q at most {100 * PUSHOUT:g} % above "
             f"its value with D far from the edge, and stays; the constraint is the smallest D-to-CLK offset "
             f"(50 % crossings) that passes, by bisection to {RESOLUTION_PS:g} ps (the passing end written); "
             f"where the right outcome is the stored value kept (an enable falling before the edge or rising "
             f"after it, with D != Q), Q must never cross 50 % and end at its rail; a latch's setup_falling: Q "
             f"follows D with D->Q at most {100 * PUSHOUT:g} % above its value with D far from the enable's "
             f"closing edge, and holds it after; its hold_falling: Q keeps the old value (never crosses 50 %)")


@dataclass(frozen=True)
class Probe:
    """One capture run (library units)."""
    cell: str
    kind: str                   # setup, hold (constraints) or high, low (clock pulse width)
    data_rise: bool             # D's measured transition rises (rise_constraint); a pulse: it captures 1 (else 0)
    clk_slew: float
    data_slew: float
    offset: float               # setup/hold offset or pulse width
    load: float
    est: float                  # expected Q transition: sets the time step
    pin: str = ""               # the constrained pin when it is an enable (DE), not the data pin
    stored: int = 0             # an enable's runs: the value the first pulse stores (D the other)

    @property
    def keeps(self) -> bool:
        """The right outcome is no transition: removal, or an enable that closes before the edge
        (setup, falling) or opens after it (hold, rising)."""
        return self.kind in ("removal", "latch_hold") or (bool(self.pin) and (self.kind == "setup") != self.data_rise)

    @property
    def label(self) -> str:
        d = self.pin or "D"
        what = {"setup": f"{d} setup_rising", "hold": f"{d} hold_rising", "latch_setup": f"{d} setup_falling",
                "latch_hold": f"{d} hold_falling", "high": "CLK min_pulse_width high",
                "low": "CLK min_pulse_width low", "recovery": "async recovery_rising",
                "removal": "async removal_rising", "apulse": "async min_pulse_width"}[self.kind]
        edge = ("rise" if self.data_rise else "fall") + "_constraint" if self.kind in KINDS + LATCH_KINDS else ""
        if self.kind in PULSE_KINDS:
            edge = f"capturing {int(self.data_rise)}"
        side = f" with Q={self.stored}, D={1 - self.stored}" if self.stored else ""
        return (f"{self.cell} {what} {edge}{side} at related_pin_transition={self.clk_slew:g}, "
                f"constrained_pin_transition={self.data_slew:g}, offset={self.offset:g}").replace("  ", " ")


@dataclass
class Capture:
    probe: Probe
    delay: float | None          # CLK->Q (library units), None when Q did not cross
    settled: bool                # Q at the end within SETTLED of the rail it should hold


def _async_timeline(b: Bench, p: Probe) -> dict:
    """recovery / removal: the asynchronous pin (active low) releases at `offset` before / after the
    clock edge, D holding the other value; apulse: an active pulse of width `offset` on it.
    The forced value is b.forced (0 for clear, 1 for preset)."""
    fr = b.ramp(SLEW_MIN, True)
    wait = settle(b, p.est)
    forced, other = b.forced, 1 - b.forced
    off = b.seconds(p.offset)
    d, clk = Wave(b.vdd * other), Wave(0.0)
    if p.kind in ("recovery", "removal"):
        a = Wave(0.0)                                        # asserted from the start: Q = forced
        # the release rises (active low)
        t_clk = _around_the_edge(b, clk, a, 100e-12, p.kind == "recovery", off, p.clk_slew, p.data_slew, True)
        tend = max(clk.end, a.end) + CAPTURE_S + wait
        target = other if p.kind == "recovery" else forced
        return dict(waves={b.clock: clk, b.data: d, b.asynchronous: a}, t_clk=t_clk, tend=tend, target=target,
                    start=forced, cross_to=other, trig=b.clock, trig_rise=True)
    a = Wave(b.vdd)                                          # apulse: released, the clock stores `other`
    clk.ramp(50e-12, fr, b.vdd)
    tf = clk.end + CAPTURE_S + wait + b.ramp(p.clk_slew, False) * b.in_pct(False)
    b.edge(a, tf, p.clk_slew, False)                         # the pulse's own slew is the related pin's
    b.edge(a, tf + off, p.clk_slew, True)
    t_trig = tf - b.ramp(p.clk_slew, False) * b.in_pct(False)
    return dict(waves={b.clock: clk, b.data: d, b.asynchronous: a}, t_clk=t_trig, tend=a.end + CAPTURE_S + wait,
                target=forced, start=other, cross_to=forced, trig=b.asynchronous, trig_rise=False)


def _around_the_edge(b: Bench, clk: Wave, pin: Wave, ready: float, before: bool, off: float, clk_slew: float,
                     pin_slew: float, pin_rise: bool) -> float:
    """The clock's rising edge and `pin`'s edge crossing `off` seconds before (after) it, neither ramp
    starting before `ready`; returns when the clock ramp starts."""
    rc, pc = b.ramp(clk_slew, True), b.in_pct(True)
    rp, pp = b.ramp(pin_slew, pin_rise), b.in_pct(pin_rise)
    if before:
        tc = max(ready + off + rp * pp, ready + rc * pc) + 1e-12
        cross = tc - off
    else:
        tc = max(ready + rc * pc, ready - off + rp * pp) + 1e-12
        cross = tc + off
    b.edge(pin, cross, pin_slew, pin_rise)
    t_clk = tc - rc * pc
    clk.ramp(t_clk, rc, b.vdd)
    return t_clk


def _enable_timeline(b: Bench, p: Probe) -> dict:
    """setup / hold of the enable (active high): the first pulse stores p.stored (enable 1), the
    enable moves to the level its measured edge leaves and D to the other value, both fast and
    SETUP_FAR before that edge may start; the enable's edge crosses at `offset` before (setup) or
    after (hold) the clock's."""
    fr, ff = b.ramp(SLEW_MIN, True), b.ramp(SLEW_MIN, False)
    wait = settle(b, p.est)
    stored = p.stored
    clk, d, e = Wave(0.0), Wave(b.vdd * stored), Wave(b.vdd)
    clk.ramp(50e-12, fr, b.vdd)
    clk.ramp(clk.end + max(PRE_HIGH_S, wait), ff, 0.0)
    ready = clk.end + 50e-12
    if p.data_rise:                                       # the enable rises: first low (D then unseen)
        e.ramp(ready, ff, 0.0)
        ready = e.end + 50e-12
    d.ramp(ready, ff if stored else fr, b.vdd * (1 - stored))
    t_clk = _around_the_edge(b, clk, e, d.end + SETUP_FAR_S, p.kind == "setup", b.seconds(p.offset), p.clk_slew,
                             p.data_slew, p.data_rise)
    tend = max(clk.end, e.end) + CAPTURE_S + wait
    return dict(waves={b.clock: clk, b.data: d, p.pin: e}, t_clk=t_clk, tend=tend,
                target=stored if p.keeps else 1 - stored, start=stored, cross_to=1 - stored, trig=b.clock,
                trig_rise=True)


def _latch_timeline(b: Bench, p: Probe) -> dict:
    """setup_falling / hold_falling of a latch: open from the start (GATE high, Q = the old value of D at
    the operating point); D moves to the new value `offset` before (setup) or after (hold) GATE's falling
    50 % crossing. Setup is judged on D->Q (the trigger is D's edge), hold on Q staying put after GATE."""
    wait = settle(b, p.est)
    new = 1 if p.data_rise else 0
    gate, d = Wave(b.vdd), Wave(b.vdd * (1 - new))
    ready = 100e-12
    rf, pf = b.ramp(p.clk_slew, False), b.in_pct(False)
    rd, pd = b.ramp(p.data_slew, bool(new)), b.in_pct(bool(new))
    off = b.seconds(p.offset)
    if p.kind == "latch_setup":
        tc = max(ready + off + rd * pd, ready + rf * pf) + 1e-12
        d_cross = tc - off
    else:
        tc = max(ready + rf * pf, ready - off + rd * pd) + 1e-12
        d_cross = tc + off
    d_start = b.edge(d, d_cross, p.data_slew, bool(new))
    g_start = b.edge(gate, tc, p.clk_slew, False)
    tend = max(gate.end, d.end) + CAPTURE_S + wait
    if p.kind == "latch_setup":
        return dict(waves={b.clock: gate, b.data: d}, t_clk=d_start, tend=tend, target=new, start=1 - new,
                    cross_to=new, trig=b.data, trig_rise=bool(new))
    # Q is sampled at the old value before either edge starts (D may move before GATE at the near end)
    return dict(waves={b.clock: gate, b.data: d}, t_clk=min(g_start, d_start), tend=tend, target=1 - new,
                start=1 - new, cross_to=new, trig=b.clock, trig_rise=False)


def _timeline(b: Bench, p: Probe) -> dict:
    """Waveforms of one capture and the times the body measures at (seconds)."""
    if p.kind in ("recovery", "removal", "apulse"):
        return _async_timeline(b, p)
    if p.kind in LATCH_KINDS:
        return _latch_timeline(b, p)
    if p.pin:
        return _enable_timeline(b, p)
    fr, ff = b.ramp(SLEW_MIN, True), b.ramp(SLEW_MIN, False)
    wait = settle(b, p.est)
    new = 1 if p.data_rise else 0
    # the value Q must end at, and the value the first (fast) pulse stores so that a pass is a transition
    if p.kind == "setup":
        target, first = new, 1 - new
    elif p.kind == "hold":
        target, first = 1 - new, new
    else:                                  # a pulse: captures 1 (data_rise) or 0, the first pulse stores the other
        target, first = int(p.data_rise), 1 - int(p.data_rise)
    clk, d = Wave(0.0), Wave(b.vdd * first)
    clk.ramp(50e-12, fr, b.vdd)
    t_fall = clk.end + max(PRE_HIGH_S, wait)
    pc, pcf = b.in_pct(True), b.in_pct(False)
    rc, rcf = b.ramp(p.clk_slew, True), b.ramp(p.clk_slew, False)
    off = b.seconds(p.offset)
    if p.kind in ("setup", "hold"):
        clk.ramp(t_fall, ff, 0.0)
        ready = clk.end + CAPTURE_S          # Q settles at the first pulse's value before anything moves
        rising = bool(new)                # D's measured move is always to the new value
        rd, pd = b.ramp(p.data_slew, rising), b.in_pct(rising)
        if p.kind == "setup":
            tc = max(ready + off + rd * pd, ready + rc * pc) + 1e-12
            d_cross = tc - off
        else:
            d.ramp(ready, fr if not first else ff, b.vdd * (1 - first))     # to the old value, fast
            tc = max(d.end + SETUP_FAR_S + rc * pc, d.end + 50e-12 - off + rd * pd) + 1e-12
            d_cross = tc + off
        t_clk = tc - rc * pc
        b.edge(d, d_cross, p.data_slew, rising)
        clk.ramp(t_clk, rc, b.vdd)
        tend = max(clk.end, d.end) + CAPTURE_S + wait
    elif p.kind == "high":
        clk.ramp(t_fall, ff, 0.0)
        d.ramp(clk.end + 50e-12, fr if target else ff, b.vdd * target)
        tc = d.end + SETUP_FAR_S + rc * pc
        t_clk = tc - rc * pc
        clk.ramp(t_clk, rc, b.vdd)
        b.edge(clk, tc + off, p.clk_slew, False)          # the high pulse ends: off = its width
        tend = clk.end + CAPTURE_S + wait
    else:                                                  # low pulse: the clock stays high after the first
        d.ramp(t_fall, fr if target else ff, b.vdd * target)
        tf = d.end + SETUP_FAR_S + rcf * pcf
        b.edge(clk, tf, p.clk_slew, False)
        t_clk = tf + off - rc * pc
        clk.ramp(t_clk, rc, b.vdd)                         # the low pulse ends: off = its width
        tend = clk.end + CAPTURE_S + wait
    return dict(waves={b.clock: clk, b.data: d}, t_clk=t_clk, tend=tend, target=target, start=1 - target,
                cross_to=target, trig=b.clock, trig_rise=True)


def floor(b: Bench, clk_slew: float, kind: str) -> float:
    """The narrowest full-swing pulse of this slew (library units): its two ramps meet at the rail."""
    rise, fall = b.ramp(clk_slew, True), b.ramp(clk_slew, False)
    if kind == "high":
        w = rise * (1 - b.in_pct(True)) + fall * b.in_pct(False)
    else:
        w = fall * (1 - b.in_pct(False)) + rise * b.in_pct(True)
    return b.lib_time(w + 1e-15)          # 1 fs: PWL breakpoints must increase


def task(b: Bench, p: Probe):
    tl = _timeline(b, p)
    rising = tl["cross_to"] == 1
    mid, _, _ = b.out_levels(rising)
    return b.task("constraints.sp", "capture", tl["waves"], p.load, tl["tend"] + 10e-12,
                  b.seconds(p.est) / STEPS_PER_CAPTURE, p.label, trig=tl["trig"], out=b.out,
                  trig_dir="RISE" if tl["trig_rise"] else "FALL", in_mid=num(b.in_mid(tl["trig_rise"])),
                  out_mid=num(mid), out_dir="RISE" if rising else "FALL",
                  tclk=num(tl["t_clk"]), tend=num(tl["tend"]))


def read(b: Bench, p: Probe, raw: dict) -> Capture:
    tl = _timeline(b, p)
    start = b.vdd * tl["start"]
    s0, s = raw.get("qstart"), raw.get("qend")
    if s0 is None or s is None:
        raise MeasurementError(f"unmeasurable point: {p.label}: ngspice could not sample Q")
    if abs(s0 - start) > SETTLED * b.vdd:
        raise MeasurementError(f"{p.label}: Q at {s0:.3f} V before the measured clock edge, not at the value "
                               f"the first pulse stored")
    d = raw.get("cq")
    return Capture(p, None if d is None else b.lib_time(d), abs(s - b.vdd * tl["target"]) <= SETTLED * b.vdd)


def run_probes(runner: Runner, benches: dict[str, Bench], probes: list[Probe], title: str) -> list[Capture]:
    raws = runner.run([task(benches[p.cell], p) for p in probes], title)
    return [read(benches[p.cell], p, raw) for p, raw in zip(probes, raws)]


def passes(c: Capture, reference: float | None) -> bool:
    if c.probe.keeps:                      # the clock edge must leave Q: it never crosses, stays
        return c.delay is None and c.settled
    return c.delay is not None and c.settled and c.delay <= (1 + PUSHOUT) * reference


@dataclass
class Search:
    """One bisection: `lo` fails, `hi` passes (library units); `reference` is CLK->Q with D far."""
    probe: Probe                 # offset unused
    lo: float
    hi: float
    floor: float | None = None   # pulses: the narrowest width that is a pulse of this slew
    reference: float | None = None
    expansions: int = 0
    runs: int = 0
    at_floor: bool = False
    history: list = field(default_factory=list)     # (offset, passed, delay)

    def at(self, offset: float) -> Probe:
        return replace(self.probe, offset=float(offset))

    @property
    def value(self) -> float:
        return self.hi


def bisect(runner: Runner, benches: dict[str, Bench], searches: list[Search], title: str) -> list[Search]:
    """All searches in lockstep: each round runs every open search's next probe in one pool."""
    res = RESOLUTION_PS * 1e-12 / next(iter(benches.values())).ts
    far = run_probes(runner, benches, [s.at(s.hi) for s in searches], f"{title}: far from the edge")
    for s, c in zip(searches, far):
        s.runs += 1
        if not passes(c, c.delay):
            raise MeasurementError(f"{c.probe.label}: Q did not do what it must far from the edge "
                                   f"(CLK->Q {c.delay}, settled {c.settled})")
        s.reference = c.delay
        s.history.append((s.hi, True, c.delay))
    # the near end must fail (else it moves out; a pulse passing at its floor is done there)
    open_ = list(searches)
    while open_:
        near = run_probes(runner, benches, [s.at(s.lo) for s in open_], f"{title}: near end")
        nxt = []
        for s, c in zip(open_, near):
            s.runs += 1
            ok = passes(c, s.reference)
            s.history.append((s.lo, ok, c.delay))
            if not ok:
                continue
            if s.floor is not None:
                s.hi, s.at_floor = s.lo, True
                continue
            if s.expansions == MAX_EXPANSIONS:
                raise MeasurementError(f"{c.probe.label}: still passes {MAX_EXPANSIONS} bracket widenings out")
            s.hi, s.lo = s.lo, s.lo - (s.hi - s.lo)
            s.expansions += 1
            nxt.append(s)
        open_ = nxt
    rnd = 0
    while True:
        open_ = [s for s in searches if s.hi - s.lo > res and not s.at_floor]
        if not open_:
            return searches
        rnd += 1
        mids = [(s.lo + s.hi) / 2 for s in open_]
        caps = run_probes(runner, benches, [s.at(m) for s, m in zip(open_, mids)], f"{title}: bisection {rnd}")
        for s, m, c in zip(open_, mids, caps):
            s.runs += 1
            ok = passes(c, s.reference)
            s.history.append((m, ok, c.delay))
            if ok:
                s.hi = m
            else:
                s.lo = m


def bracket(b: Bench, kind: str, clk_slew: float, data_slew: float, data_rise: bool) -> tuple[float, float]:
    """(near end that should fail, far end that should pass), library units. The related edge rises (a
    flop's clock) or, for a latch, falls (its enable closing)."""
    clk_rise = kind not in LATCH_KINDS
    rc, rd = b.ramp(clk_slew, clk_rise), b.ramp(data_slew, data_rise)
    pc, pd = b.in_pct(clk_rise), b.in_pct(data_rise)
    if kind in ("setup", "latch_setup"):      # far: D done before the clock ramp starts; near: D starts after it ends
        hi = rd * (1 - pd) + rc * pc + FAR_MARGIN_S
        lo = -(rc * (1 - pc) + rd * pd + NEAR_MARGIN_S)
    else:                    # hold: far: D starts after the clock ramp ends; near: D done before it starts
        hi = rc * (1 - pc) + rd * pd + FAR_MARGIN_S
        lo = -(rd * (1 - pd) + rc * pc + NEAR_MARGIN_S)
    return b.lib_time(lo), b.lib_time(hi)


KINDS = ("setup", "hold")
LATCH_KINDS = ("latch_setup", "latch_hold")
PULSE_KINDS = ("high", "low")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def constraint_searches(b: Bench, clk_slews, data_slews, load: float, est: float, kinds=KINDS,
                        pin: str = "") -> list[Search]:
    """Searches of the data pin, or of the enable `pin` (both stored values)."""
    out = []
    for kind in kinds:
        for rise in (True, False):
            for cs in clk_slews:
                for ds in data_slews:
                    lo, hi = bracket(b, kind, float(cs), float(ds), rise)
                    for stored in ENABLE_SIDES if pin else (0,):
                        out.append(Search(Probe(b.cell, kind, rise, float(cs), float(ds), 0.0, load, est, pin,
                                                stored), lo, hi))
    return out


def worst_sides(searches: list[Search], shape: tuple) -> np.ndarray:
    """A table from searches in index order: a point searched on both sides of an enable takes the larger
    value (the offset that holds whichever value D has)."""
    vals: dict = {}
    for s in searches:
        k = (s.probe.clk_slew, s.probe.data_slew)
        vals[k] = max(vals.get(k, -np.inf), s.value)
    return np.array(list(vals.values())).reshape(shape)


def tables(runner: Runner, benches: dict[str, Bench], axes: dict[str, tuple], load: dict[str, float],
           est: dict[str, float]) -> tuple[dict, list[Search]]:
    """Per cell and constrained pin (D, and an enable where there is one):
    {pin: {setup|hold: {rise_constraint|fall_constraint: array (clock slews, data slews)}}}."""
    searches = []
    for c, (i1, i2) in axes.items():
        b = benches[c]
        searches += constraint_searches(b, i1, i2, load[c], est[c], LATCH_KINDS if b.latch else KINDS)
        if b.enable:
            searches += constraint_searches(b, i1, i2, load[c], est[c], pin=b.enable)
    bisect(runner, benches, searches, "setup/hold")
    out: dict = {}
    for c, (i1, i2) in axes.items():
        b = benches[c]
        for pin in (p for p in (b.data, b.enable) if p):
            for kind in LATCH_KINDS if b.latch else KINDS:
                for rise, table in ((True, "rise_constraint"), (False, "fall_constraint")):
                    mine = [s for s in searches if s.probe.cell == c and s.probe.kind == kind
                            and s.probe.data_rise == rise and (s.probe.pin or b.data) == pin]
                    out.setdefault(c, {}).setdefault(pin, {}).setdefault(kind, {})[table] = \
                        worst_sides(mine, (len(i1), len(i2)))
    return out, searches
