"""The state element from the netlist, by the project's own runs: which storage group Q comes from.

Transient runs change the clock and the other inputs one at a time (fast edges, a small load)
and sample the output after each change. Every candidate is played on the same event sequences
from an unknown state, and the measured samples must match exactly one of them:
  one other input:  Liberty's one-bit groups, an `ff` (clocked_on CLK or !CLK, next_state D or !D)
                    or a `latch` (enable CLK or !CLK, data_in D or !D);
  two other inputs: an `ff` whose next_state is one of them (either polarity) and whose `clear` or
                    `preset` is the other, active low or high (32 candidates), or an `ff` whose
                    next_state is one of them when the other (an enable, either polarity) is active
                    and its own state otherwise, "(D&DE) | (IQ&!DE)" (16 candidates); the five
                    sequences below, found by search, tell all 48 apart (the first two the 32
                    without an enable: tests/test_sequential_edf.py checks that no two candidates
                    agree wherever both are known).
A sample between the rails, or no or several matching candidates, is an error naming the cell.
"""

from __future__ import annotations

from dataclasses import dataclass
from itertools import product

from ..errors import MeasurementError
from ..grid import SLEW_MIN
from ..runner import Runner
from ..spice.deck import num
from .bench import Bench, Wave

# (start levels, events): "C" the clock, 0 and 1 the other inputs in LEF order; an event is (pin, new level)
SEQUENCES = {
    1: [({"C": 0, 0: 0}, (("C", 1), (0, 1), ("C", 0), (0, 0), (0, 1), ("C", 1), ("C", 0), (0, 0), ("C", 1)))],
    2: [({"C": 0, 0: 0, 1: 0}, ((1, 1), ("C", 1), ("C", 0), (1, 0), ("C", 1), ("C", 0), ("C", 1), (0, 1))),
        ({"C": 1, 0: 1, 1: 0}, ((1, 1), ("C", 0), ("C", 1), (1, 0), ("C", 0), ("C", 1), (1, 1), ("C", 0))),
        # an enable keeps an unknown state while inactive: each of these captures with input 0 at one level,
        # toggles it with the state known, captures again, then moves input 1 (at most 5 changes a pin: the
        # deck's 12 PWL breakpoints)
        ({"C": 0, 0: 0, 1: 0}, (("C", 1), ("C", 0), (0, 1), ("C", 1), ("C", 0), (0, 0), (1, 1), ("C", 1), (0, 1))),
        ({"C": 1, 0: 1, 1: 0}, (("C", 0), ("C", 1), (0, 0), ("C", 0), ("C", 1), (0, 1), (1, 1), ("C", 0), (0, 0))),
        ({"C": 1, 0: 0, 1: 1}, (("C", 0), ("C", 1), (0, 1), ("C", 0), ("C", 1), (0, 0), (1, 0), ("C", 0), (0, 1)))],
}
SPACING_S = 1.0e-9        # between changes: the output settles well within it at the small load
SAMPLE_S = 0.9e-9         # when, after a change, the output is sampled
LOAD_PF = 0.005


@dataclass(frozen=True)
class State:
    kind: str                  # "ff" or "latch"
    clock: str                 # clocked_on (ff) or enable (latch), e.g. "CLK" or "!CLK"
    data: str                  # next_state (ff) or data_in (latch), e.g. "D"
    asynchronous: str = ""     # "clear" or "preset", or "" for none
    async_pin: str = ""        # e.g. "!RESET_B" (active low) or "RESET_B"
    enable: str = ""           # the loopback enable, e.g. "DE" (active high), or "" for none

    def group(self, pin_q: str = "IQ", pin_qn: str = "IQ_N") -> tuple[str, dict[str, str]]:
        """The Liberty group head and its attributes."""
        if self.kind == "ff":
            attrs = {"clocked_on": self.clock, "next_state": self.data}
            if self.enable:          # the kit's form: "(D&DE) | (IQ&!DE)"
                attrs["next_state"] = f"({self.data}&{self.enable}) | ({pin_q}&{self.negated(self.enable)})"
            if self.asynchronous:
                attrs[self.asynchronous] = self.async_pin
            return f'ff ("{pin_q}","{pin_qn}")', attrs
        return f'latch ("{pin_q}","{pin_qn}")', {"enable": self.clock, "data_in": self.data}

    @staticmethod
    def negated(expr: str) -> str:
        return expr[1:] if expr.startswith("!") else "!" + expr

    @staticmethod
    def pin(expr: str) -> tuple[str, bool]:
        """("RESET_B", False) for "!RESET_B": the pin and whether it is active (or taken) high."""
        return (expr[1:], False) if expr.startswith("!") else (expr, True)


def _predict(seq, kind: str, cpos: bool, data: int, dpos: bool, asy: int | None = None,
             atype: str = "", alevel: int = 0, enable: int | None = None, epos: bool = True) -> list:
    """Output samples a candidate gives (None: unknown, the state before anything set it)."""
    start, events = seq
    lv, q, out = dict(start), None, []

    def forced():
        nonlocal q
        if asy is not None and lv[asy] == alevel:
            q = 0 if atype == "clear" else 1
            return True
        return False
    forced()
    for pin, level in events:
        before = lv["C"]
        lv[pin] = level
        if not forced():
            active = lv["C"] if cpos else 1 - lv["C"]
            value = lv[data] if dpos else 1 - lv[data]
            held = enable is not None and lv[enable] != int(epos)       # the enable inactive: IQ again
            if kind == "ff" and pin == "C" and before != lv["C"] and active == 1 and not held:
                q = value
            elif kind == "latch" and active == 1:
                q = value
        out.append(q)
    return out


def candidates(clock: str, others: tuple[str, ...]) -> dict[State, list]:
    """Every candidate and the samples it predicts over SEQUENCES[len(others)], all sequences joined."""
    seqs = SEQUENCES[len(others)]

    def name(pin, positive):
        return pin if positive else "!" + pin
    found = {}
    if len(others) == 1:
        for kind, cpos, dpos in product(("ff", "latch"), (True, False), (True, False)):
            st = State(kind, name(clock, cpos), name(others[0], dpos))
            found[st] = sum((_predict(s, kind, cpos, 0, dpos) for s in seqs), [])
    else:
        for cpos, d, dpos, atype, alevel in product((True, False), (0, 1), (True, False), ("clear", "preset"), (0, 1)):
            a = 1 - d
            st = State("ff", name(clock, cpos), name(others[d], dpos), atype, name(others[a], alevel == 1))
            found[st] = sum((_predict(s, "ff", cpos, d, dpos, a, atype, alevel) for s in seqs), [])
        for cpos, d, dpos, epos in product((True, False), (0, 1), (True, False), (True, False)):
            e = 1 - d
            st = State("ff", name(clock, cpos), name(others[d], dpos), enable=name(others[e], epos))
            found[st] = sum((_predict(s, "ff", cpos, d, dpos, enable=e, epos=epos) for s in seqs), [])
    return found


def _others(bench: Bench) -> tuple[str, ...]:
    return tuple(p for p in bench.circ.inputs if p != bench.clock)


def _tasks(bench: Bench) -> list:
    fast = bench.ramp(SLEW_MIN, True)
    others = _others(bench)
    if len(others) not in SEQUENCES:
        raise MeasurementError(f"{bench.cell}: {len(others)} inputs besides the clock: no state experiment for that")
    pins = {"C": bench.clock, **{k: p for k, p in enumerate(others)}}
    tasks = []
    for n, (start, events) in enumerate(SEQUENCES[len(others)]):
        waves = {pins[k]: Wave(bench.vdd * v) for k, v in start.items()}
        samples = []
        for k, (pin, level) in enumerate(events):
            t = (k + 1) * SPACING_S
            waves[pins[pin]].ramp(t, fast, bench.vdd * level)
            samples.append(t + SAMPLE_S)
        tstop = samples[-1] + 0.05e-9
        lines = "\n".join(f"meas tran q{k} FIND v({bench.out}) AT={num(t)}" for k, t in enumerate(samples))
        echoes = " ".join(f"q{k}=$&q{k}" for k in range(len(samples)))
        label = (f"{bench.cell} state run {n + 1}: {', '.join(pins.values())} changed one at a time, "
                 f"{bench.out} sampled")
        tasks.append(bench.task("state.sp", "state", waves, LOAD_PF * 1e-12 / bench.cf, tstop, 2e-12, label,
                                samples=lines, echoes=echoes))
    return tasks


def find_states(runner: Runner, benches: list[Bench]) -> dict[str, State]:
    """Cell -> its state element, from one or two ngspice runs each."""
    plan = [(b, t) for b in benches for t in _tasks(b)]
    raws = runner.run([t for _, t in plan], "state element")
    levels: dict[str, list] = {}
    for (b, t), raw in zip(plan, raws):
        for k in range(len([x for x in raw if x.startswith("q")])):
            v = raw.get(f"q{k}")
            if v is None or 0.1 * b.vdd < v < 0.9 * b.vdd:
                raise MeasurementError(f"{t.label}: output at {v} V after change {k + 1} (not a logic level)")
            levels.setdefault(b.cell, []).append(int(v > 0.5 * b.vdd))
    found = {}
    for b in benches:
        got = levels[b.cell]
        match = [st for st, pred in candidates(b.clock, _others(b)).items()
                 if len(pred) == len(got) and all(p is None or p == m for p, m in zip(pred, got))]
        if len(match) != 1:
            raise MeasurementError(f"{b.cell}: output samples {got} match {len(match)} storage candidates "
                                   f"({'; '.join(str(s) for s in match) or 'none'})")
        found[b.cell] = match[0]
    return found
