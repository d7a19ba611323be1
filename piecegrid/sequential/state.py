"""The state element from the netlist, by the project's own runs: which storage group Q comes from.

One transient changes the clock and the data input one at a time (fast edges, a small load)
and samples the output after each change. Every candidate of Liberty's one-bit storage
groups, an `ff` (clocked_on CLK or !CLK, next_state D or !D) or a `latch` (enable CLK or !CLK,
data_in D or !D), is played on the same event sequence from an unknown state; the measured
samples must match exactly one of them. A sample between the rails, or no or several
matching candidates, is an error naming the cell.
"""

from __future__ import annotations

from dataclasses import dataclass
from itertools import product

from ..errors import MeasurementError
from ..grid import SLEW_MIN
from ..runner import Runner
from ..spice.deck import num
from .bench import Bench, Wave

# (pin, new level): clock C and data D, from C=0, D=0. Edges of both polarities on the clock,
# data changes while the clock is high and while it is low, captures of 1 and of 0.
EVENTS = (("C", 1), ("D", 1), ("C", 0), ("D", 0), ("D", 1), ("C", 1), ("C", 0), ("D", 0), ("C", 1))
SPACING_S = 1.0e-9        # between changes: the output settles well within it at the small load
SAMPLE_S = 0.9e-9         # when, after a change, the output is sampled
LOAD_PF = 0.005


@dataclass(frozen=True)
class State:
    kind: str             # "ff" or "latch"
    clock: str            # clocked_on (ff) or enable (latch), e.g. "CLK" or "!CLK"
    data: str             # next_state (ff) or data_in (latch), e.g. "D"

    def group(self, pin_q: str = "IQ", pin_qn: str = "IQ_N") -> tuple[str, dict[str, str]]:
        """The Liberty group head and its attributes."""
        if self.kind == "ff":
            return f'ff ("{pin_q}","{pin_qn}")', {"clocked_on": self.clock, "next_state": self.data}
        return f'latch ("{pin_q}","{pin_qn}")', {"enable": self.clock, "data_in": self.data}


def _predict(kind: str, clock_pos: bool, data_pos: bool) -> list:
    """Output samples a candidate gives on EVENTS (None: unknown, the state before any capture)."""
    c, d, q, out = 0, 0, None, []
    for pin, level in EVENTS:
        before = c
        if pin == "C":
            c = level
        else:
            d = level
        active = c if clock_pos else 1 - c
        value = d if data_pos else 1 - d
        if kind == "ff":
            edge = (before != c) and active == 1
            if edge:
                q = value
        elif active == 1:                # latch: transparent while enabled
            q = value
        out.append(q)
    return out


def candidates(clock: str, data: str) -> dict[State, list]:
    found = {}
    for kind, cpos, dpos in product(("ff", "latch"), (True, False), (True, False)):
        st = State(kind, clock if cpos else "!" + clock, data if dpos else "!" + data)
        found[st] = _predict(kind, cpos, dpos)
    return found


def _task(bench: Bench):
    fast = bench.ramp(SLEW_MIN, True)
    waves = {bench.clock: Wave(0.0), bench.data: Wave(0.0)}
    samples = []
    for k, (pin, level) in enumerate(EVENTS):
        t = (k + 1) * SPACING_S
        name = bench.clock if pin == "C" else bench.data
        waves[name].ramp(t, fast, bench.vdd * level)
        samples.append(t + SAMPLE_S)
    tstop = samples[-1] + 0.05e-9
    lines = "\n".join(f"meas tran q{k} FIND v({bench.out}) AT={num(t)}" for k, t in enumerate(samples))
    echoes = " ".join(f"q{k}=$&q{k}" for k in range(len(samples)))
    label = f"{bench.cell} state: {bench.clock}/{bench.data} changed one at a time, {bench.out} sampled"
    return bench.task("state.sp", "state", waves, LOAD_PF * 1e-12 / bench.cf, tstop, 2e-12, label,
                      samples=lines, echoes=echoes)


def find_states(runner: Runner, benches: list[Bench]) -> dict[str, State]:
    """Cell -> its state element, from one ngspice run each."""
    raws = runner.run([_task(b) for b in benches], "state element")
    found = {}
    for b, raw in zip(benches, raws):
        levels = []
        for k in range(len(EVENTS)):
            v = raw.get(f"q{k}")
            if v is None or 0.1 * b.vdd < v < 0.9 * b.vdd:
                raise MeasurementError(f"{b.cell}: output {b.out} at {v} V after change {k + 1} of the state "
                                       f"run (not a logic level)")
            levels.append(int(v > 0.5 * b.vdd))
        match = [st for st, pred in candidates(b.clock, b.data).items()
                 if all(p is None or p == m for p, m in zip(pred, levels))]
        if len(match) != 1:
            raise MeasurementError(f"{b.cell}: output samples {levels} match {len(match)} storage candidates "
                                   f"({', '.join(f'{s.kind} {s.clock}/{s.data}' for s in match) or 'none'})")
        found[b.cell] = match[0]
    return found
