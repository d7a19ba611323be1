"""The test bench of a sequential cell: its deck (cell.sp), input waveforms, tasks for the runner.

Every measurement module (state, clock_to_q, constraints, pulse_width, pin_caps) builds waveforms
with `Wave` (an input held at a level, then ramps at given times), fills its own point body
template (the .sp beside it) and hands the runner a Task. Times here are seconds and volts;
what a module returns is in the header's (library) units.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import cache as cachemod
from .. import templates
from ..errors import MeasurementError
from ..header import Header
from ..runner import Runner, Task
from ..spice.deck import Circuit, alters, num

HERE = Path(__file__).parent
TEMPLATES = ("cell.sp", "source.sp", "load.sp", "state.sp", "clock_to_q.sp", "constraints.sp", "pin_caps.sp",
             "asynchronous.sp", "pin_power.sp", "leakage_cell.sp", "leakage_source.sp")
STEPS_PER_TRANSITION = 50       # max step = output transition estimate / 50 (as the combinational runs)
MAX_TRIES = 4


def fill(name: str, **values) -> str:
    return templates.fill(HERE / name, **values)


def templates_digest_text() -> str:
    from ..spice.deck import template        # the alter commands every point body starts with
    return "".join(templates.read(HERE / n) for n in TEMPLATES) + template("alter_source.sp") + template("alter_load.sp")


@dataclass(frozen=True)
class FlopCircuit(Circuit):
    """A sequential cell's circuit: every input a PWL source whose breakpoints are parameters."""

    def deck_text(self, bodies: list[str]) -> str:
        return fill("cell.sp", cell=self.cell, corner=self.corner, npoints=len(bodies),
                    models=self.models, models_section=self.models_section, netlist=self.netlist,
                    temperature=num(self.temperature), reltol=num(self.reltol), vdd=num(self.vdd),
                    sources="".join(fill("source.sp", pin=p) for p in self.inputs).rstrip("\n"),
                    loads="".join(fill("load.sp", pin=p) for p in self.outputs).rstrip("\n"),
                    ports=" ".join(self.ports), subckt=self.cell, points="\n".join(bodies))


class Wave:
    """One input: a level at t = 0, then linear ramps (seconds, volts). Breakpoints must increase."""

    def __init__(self, level: float):
        self.points = [(0.0, level)]

    @property
    def level(self) -> float:
        return self.points[-1][1]

    @property
    def end(self) -> float:
        return self.points[-1][0]

    def ramp(self, start: float, duration: float, level: float) -> "Wave":
        if start <= self.end or duration <= 0:
            raise ValueError(f"ramp at {start:g} s (length {duration:g} s) does not follow {self.end:g} s")
        self.points += [(start, self.level), (start + duration, level)]
        return self

    def pwl(self) -> list[tuple[float, float]]:
        """The breakpoints, for the source's alter (a level alone is held from t = 0 to 1 ns, then on)."""
        return list(self.points) if len(self.points) > 1 else self.points + [(1e-9, self.level)]


@dataclass
class Bench:
    """What a measurement needs of one sequential cell at one corner."""
    circ: FlopCircuit
    header: Header
    clock: str
    data: str
    out: str
    netlist_text: str
    static: dict = field(default_factory=dict)     # input -> level (V) held where a measurement does not drive it
    asynchronous: str = ""                         # the clear or preset pin, active low (state.py finds it)
    forced: int = 0                                # the value it forces: 0 (clear) or 1 (preset)
    enable: str = ""                               # a loopback enable (edfxtp's DE), held active elsewhere
    latch: bool = False                            # a latch: `clock` is its enable (GATE), open while high

    def __post_init__(self):
        self.vdd = self.circ.vdd
        self.ts, self.cf = self.header.time_s, self.header.cap_f
        self.base_key = cachemod.key("seq-v1", self.netlist_text, templates_digest_text(), self.circ.cell,
                                     self.circ.corner, self.circ.models.read_text(), self.circ.models_section,
                                     self.circ.vdd, self.circ.temperature, self.circ.reltol, self.header.as_dict())

    @property
    def cell(self) -> str:
        return self.circ.cell

    # ------------------------------------------------------------ units and thresholds
    def seconds(self, x: float) -> float:
        return x * self.ts

    def lib_time(self, s: float) -> float:
        return s / self.ts

    def ramp(self, slew: float, rising: bool) -> float:
        """Full 0-100 % ramp (s) of an input whose threshold-to-threshold time is `slew` (library units)."""
        return self.header.ramp_time(slew, rising) * self.ts

    def in_pct(self, rising: bool) -> float:
        h = self.header
        return (h.input_threshold_pct_rise if rising else h.input_threshold_pct_fall) / 100.0

    def in_mid(self, rising: bool) -> float:
        return self.vdd * self.in_pct(rising)

    def out_levels(self, rising: bool) -> tuple[float, float, float]:
        """(delay threshold, lower and upper slew thresholds) of the output, volts."""
        return self.header.output_levels(rising, self.vdd)

    def edge(self, wave: Wave, cross: float, slew: float, rising: bool) -> float:
        """A ramp of `wave` with input slew `slew` crossing the input threshold at `cross`; returns its start."""
        r = self.ramp(slew, rising)
        start = cross - r * self.in_pct(rising)
        wave.ramp(start, r, self.vdd if rising else 0.0)
        return start

    # ------------------------------------------------------------ tasks
    def task(self, template: str, kind: str, waves: dict[str, Wave], load: float, tstop: float, tmax: float,
             label: str, **fixed) -> Task:
        """A point: `template` (a body beside this file) run with these waveforms and `load` (library units)."""
        pwl = {pin: (waves[pin] if pin in waves else Wave(self.static[pin])).pwl() for pin in self.circ.inputs}
        fixed = dict(fixed, alters=alters(pwl, {o: load * self.cf for o in self.circ.outputs}), tstop=num(tstop),
                     tmax=num(tmax), what=label)
        key = cachemod.key(self.base_key, kind, fixed)
        return Task(self.circ, key, lambda i: fill(template, id=i, **fixed), label)


def run_checked(runner: Runner, items: list, task_of: Callable, read_of: Callable, title: str) -> list:
    """Run items (points of any sequential cells); read_of(item, raw) returns a result, or a corrected
    item to rerun (a finer step or a longer hold), or raises. Order kept."""
    pending = list(enumerate(items))
    done: dict[int, object] = {}
    for attempt in range(MAX_TRIES):
        if not pending:
            break
        raws = runner.run([task_of(p) for _, p in pending], title if attempt == 0 else f"{title} (rerun {attempt})")
        again = []
        for (i, p), raw in zip(pending, raws):
            got = read_of(p, raw)
            if isinstance(got, type(p)):
                again.append((i, got))
            else:
                done[i] = got
        pending = again
    if pending:
        raise MeasurementError(f"no converged measurement after {MAX_TRIES} step/hold corrections: "
                               f"{pending[0][1].label}")
    return [done[i] for i in range(len(items))]
