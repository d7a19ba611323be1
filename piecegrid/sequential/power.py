"""Power of flip-flops and latches, from the project's own runs, in the convention of the combinational
cells (power/internal.py) and the kit's Liberty:

  pin energy   the clock (a latch's enable) rising and falling with D at the stored value, so Q stays put,
               mean over the two stored values; D rising and falling with the clock low and high (a
               latch: low only, where it is closed), mean over those and the two stored values. Over
               PIN_SLEWS log-spaced input_transition_time points from 0.01 ns to max_transition, the rise
               PIN_QUIET_S after anything else moved, each window ending PIN_HOLD_NS after its ramp (a flop
               has no DC state to start an edge from: a quiet time that no longer changes the energy stands
               in for it); Q, sampled at each window's end, must not have moved; an enable (edfxtp's DE)
               toggles with D at the stored value, a clear or preset with Q at the value it forces. Written
               as the pin's internal_power (OpenSTA adds it on every toggle of the pin).
  arc energy   Q related to the clock: the CLK->Q table runs' energy from VPWR over each edge's window,
               E - 1/2 C VDD^2 - the clock pin's own energy on its RISING edge at that slew, on both of Q's
               edges: Q rises and falls on the clock's rising edge, and each window holds that ramp and no
               other (clock_to_q.sp) (+ the rest of a rising Q's swing, C VDD (VDD - v(Q)), where its window
               ends short of VDD); a latch's Q related to D: the D->Q runs' likewise, less D's own energy on
               the edge that moves Q (D rising for Q rising, falling for falling: positive_unate). rise_power
               is Q rising. Why that edge: OpenSTA adds a pin's own internal_power on every toggle of the pin
               and 1/2 C VDD^2 a toggle as switching power (docs/sequential-and-power.md, "Power"), so the energy of one clock edge
               that moves Q is the clock's table for ITS edge (rising) plus Q's table for Q's edge plus the
               load's part. Until 2026-12-17 Q's fall_power subtracted the clock's falling-edge energy
               (dfxtp_1 plain, 0.104 ns: 0.01045 pJ where the rising edge's 0.0062 pJ belongs; the table
               0.0043 pJ low).
  leakage      every reachable state of the inputs and Q (an asserted clear or preset forces Q; an open
               latch has Q = D), reached by a DC sweep that moves the inputs one after another from a
               level where Q is stored (leakage_cell.sp: an operating point solved from scratch may land
               in either state of the storage loop, and one on dlxtp_1 did), each point solved from the
               last; at the state, VDD x (I(VPWR) + I(VPB)) at gmin 1e-18 S, as the combinational states
               (power/leakage.py). Each state a `leakage_power` with `when` (Q included, as the kit
               writes it); cell_leakage_power their mean.
"""

from __future__ import annotations

from dataclasses import dataclass, field, fields
from itertools import product
from pathlib import Path

import numpy as np

from .. import cache as cachemod
from .. import templates
from ..errors import MeasurementError
from ..grid import SLEW_MIN, index
from ..power.internal import PIN_SLEWS, PinPower, mean_over
from ..power.leakage import GMIN, Leakage
from ..runner import Runner, Task
from ..spice.deck import num
from .bench import Bench, FlopCircuit, Wave, fill
from .clock_to_q import PRE_HIGH_S

PIN_HOLD_NS = 2.0             # after each ramp, before its window ends (internal nodes settle)
# Quiet time before the measured rise, after the pulse that stores the value (and any other move). Until
# 2026-12-17 it was 0.3 ns, and the nodes that pulse had moved were still settling: the rise energy of the
# extracted dfxtp_1's CLK came out 0.00065 pJ (3.6 %) high at 0.12 ns, D's 0.00054 pJ (8 %) at 1.5 ns;
# 2 and 5 ns agree within 1.2e-5 pJ. The fall follows PIN_HOLD_NS after the rise: 20 ns instead moved no
# value by more than 3e-5 pJ.
PIN_QUIET_S = 2.0e-9
PIN_STEPS_PER_RAMP = 50
SETTLE_FRACTION = 0.02        # Q at each window's end within 2 % of VDD of the stored value
HERE = Path(__file__).parent
LOAD_MIN_PF = 0.0005          # Q's load meanwhile: the tables' first index_2 value


@dataclass
class FlopPower:
    pins: dict = field(default_factory=dict)        # pin -> PinPower (every input)
    arcs: dict = field(default_factory=dict)        # related pin -> {rise_power, fall_power: array}
    arc_index: dict = field(default_factory=dict)   # related pin -> (index_1, index_2)
    leakage: list = field(default_factory=list)     # [Leakage] per reachable state


def pin_slews(b: Bench) -> np.ndarray:
    return index(SLEW_MIN * 1e-9 / b.ts, b.header.max_transition, PIN_SLEWS, "log")


def _pin_cases(b: Bench) -> list[tuple[str, int, int]]:
    """(pin, clock level, stored value): the clock toggles with D = Q; D toggles with the clock steady (a
    latch's: closed); an enable toggles with D = Q, so either way Q keeps its value; an active-low clear
    or preset toggles with Q already at the value it forces."""
    cases = [(b.clock, 0, q) for q in (0, 1)]
    cases += [(b.data, c, q) for c in ((0,) if b.latch else (0, 1)) for q in (0, 1)]
    if b.enable:
        cases += [(b.enable, c, q) for c in (0, 1) for q in (0, 1)]
    if b.asynchronous:
        cases += [(b.asynchronous, c, b.forced) for c in (0, 1)]
    return cases


def _pin_task(b: Bench, pin: str, clock_level: int, stored: int, slew: float):
    fr, ff = b.ramp(SLEW_MIN * 1e-9 / b.ts, True), b.ramp(SLEW_MIN * 1e-9 / b.ts, False)
    r, f = b.ramp(slew, True), b.ramp(slew, False)
    clk, d = Wave(0.0), Wave(b.vdd * stored)
    clk.ramp(50e-12, fr, b.vdd).ramp(50e-12 + fr + PRE_HIGH_S, ff, 0.0)      # stores `stored`
    ready = clk.end + PIN_QUIET_S
    waves = {b.clock: clk, b.data: d}
    if pin not in waves:                                                          # an enable, a clear or preset
        waves[pin] = Wave(b.static[pin])
    moving = waves[pin]
    if pin != b.clock:
        if clock_level:
            clk.ramp(ready, fr, b.vdd)                                           # captures `stored` again
            ready = clk.end + PIN_QUIET_S
        if moving.level > 0:
            moving.ramp(ready, ff, 0.0)                                          # the pin starts its rise from 0
            ready = moving.end + PIN_QUIET_S
    hold = PIN_HOLD_NS * 1e-9
    a1 = ready
    moving.ramp(a1, r, b.vdd)
    b1 = moving.end + hold
    a2 = b1 + 1e-12
    moving.ramp(a2, f, 0.0)
    b2 = moving.end + hold
    label = (f"{b.cell} input pin {pin} energy ({b.clock}={clock_level if pin == b.data else 'toggling'}, "
             f"{b.out} stored {stored}) at input_transition_time={slew:g}")
    return b.task("pin_power.sp", "pin_power", waves, LOAD_MIN_PF * 1e-12 / b.cf,
                  b2 + 10e-12, min(r, f) / PIN_STEPS_PER_RAMP, label, pin=pin, out=b.out, a1=num(a1), b1=num(b1),
                  a2=num(a2), b2=num(b2))



def pin_energies(runner: Runner, benches: dict[str, Bench]) -> dict[str, dict[str, PinPower]]:
    """Cell -> pin -> PinPower (rise_power / fall_power over pin_slews, the mean of its cases)."""
    plan = [(c, case, float(s)) for c, b in benches.items() for case in _pin_cases(b) for s in pin_slews(b)]
    tasks = [_pin_task(benches[c], *case, s) for c, case, s in plan]
    raws = runner.run(tasks, "input pin energy (sequential)")
    got: dict = {}
    for (c, (pin, lv, q), s), raw, task in zip(plan, raws, tasks):
        b = benches[c]
        if raw.get("e1") is None or raw.get("e2") is None:
            raise MeasurementError(f"unmeasurable point: {task.label}: ngspice could not integrate i(VPWR)")
        for k in ("q1", "q2"):
            v = raw.get(k)
            if v is None or abs(v - b.vdd * q) > SETTLE_FRACTION * b.vdd:
                raise MeasurementError(f"{task.label}: {b.out} at {v} V at the end of window {k[1]}, not the "
                                       f"stored {q}: the pin's toggle moved the output")
        got.setdefault(c, {}).setdefault(pin, {}).setdefault((lv, q), []).append(
            (-raw["e1"] * b.vdd / b.cf, -raw["e2"] * b.vdd / b.cf))
    out: dict = {}
    for c, pins in got.items():
        b = benches[c]
        for pin, cases in pins.items():
            names = [f"{b.out}={q}" if pin == b.clock else f"{b.clock}={lv}, {b.out}={q}" for lv, q in cases]
            out.setdefault(c, {})[pin] = mean_over(pin_slews(b), list(cases.values()), names)
    return out


# The related pin's edge that moves Q, for Q rising and for Q falling: the clock (a latch's enable) rises for
# both (rising_edge); a latch's D rises for Q rising and falls for Q falling (positive_unate).
CLOCK_EDGES = (True, True)
DATA_EDGES = (True, False)


def arc_power(b: Bench, energy_rise, energy_fall, end_rise, index_1, index_2, own: PinPower,
              related_rise: tuple[bool, bool]) -> dict:
    """rise_power / fall_power of Q over (index_1 related pin slews, index_2 loads) from the runs' E(VPWR) per
    edge (Q rising on one, falling on the other) and Q's level at the rising edge's window end. `own` is the
    related pin's own energy; related_rise says which of its edges moves Q up and which moves it down
    (CLOCK_EDGES, DATA_EDGES): that edge's own energy is what each window holds and what is taken out."""
    vdd = b.vdd
    load = np.asarray(index_2, float)[None, :]
    up, down = (np.array([own.at(float(s), edge) for s in index_1])[:, None] for edge in related_rise)
    short = load * vdd * (vdd - np.asarray(end_rise, float))       # a rising Q's window ending short of VDD
    return {"rise_power": np.asarray(energy_rise) + short - 0.5 * load * vdd * vdd - up,
            "fall_power": np.asarray(energy_fall) - 0.5 * load * vdd * vdd - down}


def _reachable(b: Bench, levels: dict[str, int], q: int) -> bool:
    if b.asynchronous and levels[b.asynchronous] == 0 and q != b.forced:
        return False                     # an asserted (active-low) clear or preset forces Q
    if b.latch and levels[b.clock] == 1 and q != levels[b.data]:
        return False                     # an open latch: Q = D
    return True


def leakage_states(b: Bench) -> list[tuple[dict[str, int], int]]:
    inputs = list(b.circ.inputs)
    out = []
    for bits in product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, bits))
        for q in (0, 1):
            if _reachable(b, levels, q):
                out.append((levels, q))
    return out


def when(b: Bench, levels: dict[str, int], q: int) -> str:
    return "&".join([p if levels[p] else "!" + p for p in b.circ.inputs] + [b.out if q else "!" + b.out])


def path(b: Bench, levels: dict[str, int], q: int) -> dict[str, list[tuple[float, float]]]:
    """Each input's level (V) against the sweep variable s: D at q with the other inputs where a
    measurement holds them (an enable active, a clear or preset released) and the clock low (a flop's
    master takes q); the clock rises (the flop's slave, or the open latch, takes q); then the clock,
    then every other input, in turn, moves to its level over one unit of s."""
    start = {p: b.static.get(p, 0.0) for p in b.circ.inputs}
    start[b.data] = b.vdd * q
    out = {p: [(0.0, v)] for p, v in start.items()}
    out[b.clock].append((1.0, b.vdd))
    s = 1.0
    for p in [b.clock] + [p for p in b.circ.inputs if p != b.clock]:
        target = b.vdd * levels[p]
        if abs(out[p][-1][1] - target) > 1e-9:
            out[p].append((s, out[p][-1][1]))
            s += 1.0
            out[p].append((s, target))
    return {p: pts + [(s + 1.0, pts[-1][1])] for p, pts in out.items()}


@dataclass(frozen=True)
class LeakageCircuit(FlopCircuit):
    """One state's deck (leakage_cell.sp): every input a B-source following the sweep variable s."""
    state: str = ""
    sweep: tuple = ()             # (pin, ((s, volts), ...)) per input
    gmin: float = GMIN
    step: float = 0.01            # of the sweep variable

    def deck_text(self, bodies: list[str]) -> str:
        end = max(pts[-1][0] for _, pts in self.sweep)
        sources = "".join(fill("leakage_source.sp", pin=p, pwl=", ".join(f"{num(x)}, {num(v)}" for x, v in pts))
                          for p, pts in self.sweep).rstrip("\n")
        return fill("leakage_cell.sp", cell=self.cell, when=self.state, corner=self.corner, models=self.models,
                    models_section=self.models_section, netlist=self.netlist, temperature=num(self.temperature),
                    reltol=num(self.reltol), gmin=num(self.gmin), vdd=num(self.vdd), sources=sources,
                    out=self.outputs[0], ports=" ".join(self.ports), subckt=self.cell, send=num(end),
                    step=num(self.step))


SWEEP_STEP = 0.01             # of the sweep variable: a hundred points an input's move
# Where the sweep ends in the other stored value (Newton, following a steep jump of the transparent master,
# can land the held slave in its other state: seen on the extracted edfxtp_1 at !CLK&D&!DE&!Q, where a
# 5x finer step holds it), the state is swept again with the step divided by REFINE, at most REFINE_TRIES
# times; then it is an error.
REFINE, REFINE_TRIES = 5, 2


def _leak_task(b: Bench, levels: dict[str, int], q: int, gmin: float, step: float = SWEEP_STEP) -> Task:
    st = when(b, levels, q)
    sweep = tuple((p, tuple(pts)) for p, pts in path(b, levels, q).items())
    circ = LeakageCircuit(**{f.name: getattr(b.circ, f.name) for f in fields(FlopCircuit)}, state=st, sweep=sweep,
                          gmin=gmin, step=step)
    key = cachemod.key(b.base_key, "leakage", templates.read(HERE / "leakage_cell.sp"),
                       templates.read(HERE / "leakage_source.sp"), st, sweep, gmin, step)
    return Task(circ, key, lambda i: "", f"{b.cell} leakage at {st} (sweep step {step:g})")


def leakage(runner: Runner, benches: dict[str, Bench], gmin: float = GMIN) -> dict[str, list[Leakage]]:
    """Cell -> [Leakage] per reachable state; one ngspice process a state (its own deck)."""
    plan = [(c, lv, q) for c, b in benches.items() for lv, q in leakage_states(b)]
    steps = [SWEEP_STEP] * len(plan)
    raws: list = [None] * len(plan)
    todo = list(range(len(plan)))
    for attempt in range(REFINE_TRIES + 1):
        tasks = {i: _leak_task(benches[plan[i][0]], plan[i][1], plan[i][2], gmin, steps[i]) for i in todo}
        title = "leakage (sequential)" + (f" (sweep step / {REFINE ** attempt})" if attempt else "")
        for i, raw in zip(todo, runner.run(list(tasks.values()), title)):
            if raw.get("vpwr") is None or raw.get("vpb") is None or raw.get("q") is None:
                raise MeasurementError(f"{tasks[i].label}: ngspice gave no supply current or output level")
            raws[i] = raw
        wrong = [i for i in todo if abs(raws[i]["q"] - benches[plan[i][0]].vdd * plan[i][2])
                 > 0.1 * benches[plan[i][0]].vdd]
        if not wrong:
            break
        if attempt == REFINE_TRIES:
            i = wrong[0]
            b = benches[plan[i][0]]
            raise MeasurementError(f"{tasks[i].label}: {b.out} at {raws[i]['q']:.3f} V at the state's operating "
                                   f"point, not the stored {plan[i][2]}")
        for i in wrong:
            steps[i] /= REFINE
        todo = wrong
    out: dict = {}
    for (c, lv, q), raw in zip(plan, raws):
        b = benches[c]
        unit = b.header.power_w
        vpwr, vpb = raw["vpwr"] * b.vdd / unit, raw["vpb"] * b.vdd / unit
        out.setdefault(c, []).append(Leakage(when(b, lv, q), vpwr + vpb, vpwr, vpb))
    return out


def report_power_clock(liberty: Path, b: Bench, slew: float, load: float, density: float) -> tuple[dict, dict]:
    """OpenSTA's report_power on one instance with only the clock (a latch's enable) toggling, at `density`
    toggles per ns, and what the written tables say it must be: the clock pin's mean(rise_power, fall_power)
    at `slew` x density (Q and D stay put, so no other group counts), and the leakage states' mean (every
    `when` at duty 0.5). Both in W: ({internal, leakage} reported, {internal, leakage} expected)."""
    import re
    from ..errors import PiecegridError
    from ..liberty.reader import read_library
    from ..models.bilinear import lookup_1d
    from ..proofs.one_cell import run_sta
    text = run_sta(HERE / "power_clock.tcl", liberty, b.cell, list(b.circ.inputs), list(b.circ.outputs),
                   "report_power", slew=slew, load=load, density=density, clock=b.clock)
    m = re.search(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+u1\s*$", text, re.M)
    if not m:
        raise PiecegridError(f"OpenSTA report_power on {b.cell}: no line for u1")
    got = dict(zip(("internal", "switching", "leakage", "total"), map(float, m.groups())))
    cell = read_library(liberty)[1][b.cell]
    group = next(g for g in cell.power if g.pin == b.clock and not g.related_pin)
    energy = np.mean([float(lookup_1d(t.index_1, t.values, slew)) for t in group.tables.values()])
    joules, per_ns = b.cf * 1.0, 1e9           # the tables' energy unit: capacitive_load_unit x 1 V^2
    want = {"internal": energy * joules * density * per_ns,
            "leakage": float(np.mean(list(cell.leakage.values()))) * b.header.power_w}
    return got, want
