"""The characteriser of flip-flops and latches: calls the measurement modules in order and keeps what
they found.

  1. state element (state.py)                  -> ff group: clocked_on, next_state
  2. Q's max_capacitance (clock_to_q.py)        -> the load axis, and Q's transition model (time steps)
  3. pin capacitance of CLK and D (pin_caps.py)
  4. CLK->Q tables on the grid (clock_to_q.py)  -> cell_rise, cell_fall, rise_transition, fall_transition
  5. setup_rising / hold_rising (constraints.py) and min_pulse_width (pulse_width.py), by bisection
  6. with a clear or preset (asynchronous.py): its arc to Q, recovery_rising, removal_rising and its
     min_pulse_width
  7. power (power.py): the clock's and D's own energy, Q's internal_power related to the clock (from the
     CLK->Q runs; a latch's also related to D), leakage_power per reachable state
A latch (dlxtp_1: `latch` group, enable GATE) goes the same way with GATE as its clock: GATE -> Q
rising_edge (4), its D -> Q while open (transparent.py), setup_falling / hold_falling against GATE's
closing edge (5) and the enable's high min_pulse_width.
With a loopback enable (edfxtp's DE), every measurement holds it active (DE=1) but its own: its pin
capacitance and its setup_rising / hold_rising (constraints.py: D != Q, both ways, the larger kept).

Each phase runs the points of every flop together, so the pool stays full.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..characterize import PIN_CAP_LOAD_PF
from ..errors import MeasurementError
from ..grid import LOAD_MIN, SLEW_MIN, Grid
from ..header import Header
from ..runner import Runner
from ..spice import parallel
from . import asynchronous, clock_to_q, constraints, pin_caps, power, pulse_width, transparent
from .bench import Bench
from .state import State, find_states


# Constraint tables default to at most 5 points a side: every point is 4 bisections of about 13 runs
# (the kit ships 3x3)
CONSTRAINT_SIZE_MAX = 5


@dataclass
class FlopData:
    name: str
    bench: Bench
    area: float
    state: State | None = None
    max_capacitance: float = 0.0
    model: clock_to_q.OutputModel | None = None
    pin_caps: dict = field(default_factory=dict)           # pin -> capacitance, rise_, fall_
    cq_index: tuple = ()                                   # (clock slews, loads)
    cq: dict = field(default_factory=dict)                 # table -> array
    constraint_index: tuple = ()                           # (clock slews, data slews)
    constraint: dict = field(default_factory=dict)         # setup|hold -> table -> array
    enable_constraint: dict = field(default_factory=dict)  # the enable's: setup|hold -> table -> array
    mpw_index: np.ndarray | None = None                    # clock slews
    mpw: dict = field(default_factory=dict)                # rise_constraint (high) | fall_constraint (low)
    async_arc: dict = field(default_factory=dict)          # clear/preset: its delay and transition tables
    transparent: dict = field(default_factory=dict)        # a latch's D -> Q while open: table -> array
    cq_energy: dict = field(default_factory=dict)          # the CLK->Q runs' E(VPWR) per edge (power.py)
    power: object = None                                   # power.FlopPower: pin and arc energies, leakage
    async_constraint: dict = field(default_factory=dict)   # recovery|removal|min_pulse_width -> table -> array
    searches: list = field(default_factory=list)           # every bisection, for the report
    note: str = ""
    footprint: tuple = ()                                  # (cell_footprint, its source): kit.cell_footprint

    @classmethod
    def of(cls, sub, lef, circ, header: Header) -> "FlopData":
        data = [p for p in lef.inputs if p not in lef.clocks]
        bench = Bench(circ, header, clock=lef.clocks[0], data=data[0], out=lef.outputs[0], netlist_text=parallel.deck_text(sub.text))
        return cls(sub.name, bench, lef.area)

    @property
    def circ(self):
        return self.bench.circ

    @property
    def constraint_load(self) -> float:
        return PIN_CAP_LOAD_PF * 1e-12 / self.bench.cf

    def est(self, load: float) -> float:
        return self.model.est(load, 0.003e-9 / self.bench.ts)


def prepare(flops: dict[str, FlopData], runner: Runner) -> None:
    """What every measurement of a flop needs first: its state element from the runs (which pin is data,
    clear, preset or enable) and Q's max_capacitance and transition model (time steps). `piecegrid verify`
    runs this and then only the tables it checks."""
    if not flops:
        return
    benches = {c: f.bench for c, f in flops.items()}
    for c, st in find_states(runner, list(benches.values())).items():
        data, data_positive = State.pin(st.data)
        if st.clock.startswith("!") or not data_positive or (st.kind == "latch" and (st.asynchronous or st.enable)):
            raise MeasurementError(f"{c}: the runs show {st}: piecegrid characterises flip-flops that capture "
                                   f"D (not !D) on the rising clock edge, and latches open while their enable "
                                   f"is high that pass D")
        b = benches[c]
        b.data = data
        b.latch = st.kind == "latch"
        if st.asynchronous:
            pin, active_high = State.pin(st.async_pin)
            if active_high:
                raise MeasurementError(f"{c}: the runs show an active-high {st.asynchronous} ({pin}): "
                                       f"piecegrid characterises active-low ones")
            b.asynchronous, b.forced = pin, 0 if st.asynchronous == "clear" else 1
            b.static = {pin: b.vdd}              # released wherever a measurement does not drive it
        if st.enable:
            pin, active_high = State.pin(st.enable)
            if not active_high:
                raise MeasurementError(f"{c}: the runs show an active-low enable ({pin}): piecegrid "
                                       f"characterises active-high ones")
            b.enable = pin
            b.static = {pin: b.vdd}              # enabled wherever a measurement does not drive it
        flops[c].state = st
    caps, models = clock_to_q.max_capacitance(runner, benches)
    for c, f in flops.items():
        f.max_capacitance, f.model = caps[c], models[c]


def characterize(flops: dict[str, FlopData], runner: Runner, grid: Grid, constraint_grid: Grid | None = None,
                 constraint_index: np.ndarray | None = None) -> None:
    """Everything about each flop, on `grid` (clock slew x load) for CLK->Q and, for the constraints and
    pulse widths, on `constraint_grid` (clock slew x data slew; default: `grid`'s size, at most
    CONSTRAINT_SIZE_MAX, and its index_1 spacing)
    or explicit index values `constraint_index` (both axes)."""
    if not flops:
        return
    prepare(flops, runner)
    benches = {c: f.bench for c, f in flops.items()}
    for c, pins in pin_caps.measure(runner, benches).items():
        flops[c].pin_caps = pins
    axes = {}
    for c, f in flops.items():
        h, ns = f.bench.header, 1e-9 / f.bench.ts
        f.cq_index = (grid.index_1(SLEW_MIN * ns, h.max_transition),
                      grid.index_2(LOAD_MIN * 1e-12 / f.bench.cf, f.max_capacitance))
        axes[c] = f.cq_index
    for c, tabs in clock_to_q.tables(runner, benches, {c: f.model for c, f in flops.items()}, axes).items():
        flops[c].cq = {t: tabs[t] for t in clock_to_q.TABLES}
        flops[c].cq_energy = {t: tabs[t] for t in clock_to_q.ENERGIES}
    latches = {c: f for c, f in flops.items() if f.bench.latch}
    dq = transparent.tables(runner, latches, {c: f.cq_index for c, f in latches.items()}) if latches else {}
    for c, tabs in dq.items():
        flops[c].transparent = {t: tabs[t] for t in clock_to_q.TABLES}
    pins, leak = power.pin_energies(runner, benches), power.leakage(runner, benches)
    for c, f in flops.items():
        b, (i1, i2) = f.bench, f.cq_index
        f.power = power.FlopPower(pins[c], leakage=leak[c])
        e = f.cq_energy
        f.power.arcs[b.clock] = power.arc_power(b, e["energy_rise"], e["energy_fall"], e["end_rise"], i1, i2,
                                                pins[c][b.clock], power.CLOCK_EDGES)
        f.power.arc_index[b.clock] = f.cq_index
        if c in dq:
            f.power.arcs[b.data] = power.arc_power(b, dq[c]["energy_rise"], dq[c]["energy_fall"], dq[c]["end_rise"],
                                                   i1, i2, pins[c][b.data], power.DATA_EDGES)
            f.power.arc_index[b.data] = f.cq_index
    for c, f in flops.items():
        if constraint_index is not None:
            idx = np.asarray(constraint_index, float)
        else:
            cg = constraint_grid or Grid(min(grid.size, CONSTRAINT_SIZE_MAX), grid.spacing_1, grid.spacing_1)
            idx = cg.index_1(SLEW_MIN * 1e-9 / f.bench.ts, f.bench.header.max_transition)
        f.constraint_index = (idx, idx)
        f.mpw_index = idx
    load = {c: f.constraint_load for c, f in flops.items()}
    est = {c: f.est(f.constraint_load) for c, f in flops.items()}
    tabs, found = constraints.tables(runner, benches, {c: f.constraint_index for c, f in flops.items()}, load, est)
    for c, t in tabs.items():
        flops[c].constraint = t[flops[c].bench.data]
        flops[c].enable_constraint = t.get(flops[c].bench.enable, {})
    mpw, found_mpw = pulse_width.tables(runner, benches, {c: f.mpw_index for c, f in flops.items()}, load, est)
    for c, t in mpw.items():
        flops[c].mpw = t
    for s in found + found_mpw:
        flops[s.probe.cell].searches.append(s)
    asyn = {c: f for c, f in flops.items() if f.bench.asynchronous}
    if asyn:
        ab = {c: f.bench for c, f in asyn.items()}
        for c, tabs in asynchronous.arc_tables(runner, ab, {c: f.est for c, f in asyn.items()},
                                               {c: f.cq_index for c, f in asyn.items()}).items():
            flops[c].async_arc = tabs
        tabs, found_async = asynchronous.constraint_tables(
            runner, ab, {c: f.constraint_index for c, f in asyn.items()}, load, est)
        for c, t in tabs.items():
            flops[c].async_constraint = t
        for s in found_async:
            flops[s.probe.cell].searches.append(s)
