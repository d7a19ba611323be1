"""Internal power: the energy drawn from VPWR per transition less what the load stores.

Arc tables come from the transient points that give the delay tables (point_tran.sp integrates
i(VPWR) over each edge's window, [t1, tend] of that edge's own transient, whose end measure.py checks
for a settled output), so they cost no ngspice run of their own. Per edge,

  rise_power / fall_power = +-1/2 C VDD^2 + (E(VPWR) - sum over rising outputs of C VDD^2 - E_pin) / n

with C the load of the output the table belongs to (+ for rise_power, - for fall_power), n how many
outputs switch on that edge (a full adder's A can switch SUM and COUT at once: the cell's own energy
is shared between the two outputs' groups, which OpenSTA adds, while each keeps its own load's part)
and E_pin the input pin's own energy at that input slew and edge (below), which OpenSTA adds on every
toggle of the pin. With one output this is E(VPWR) - 1/2 C VDD^2 - E_pin on both edges: over a rise
and a fall the +-1/2 C VDD^2 cancel, and OpenSTA reports 1/2 C VDD^2 a toggle as switching power.
E(VPWR) of a rising output is taken to a full swing (_short_swing): the settle check lets a window
end 2 % short of the rail, which at a heavy load is C VDD x 36 mV, a few % of 1/2 C VDD^2.

Input pin tables: E(VPWR) when the pin rises and falls under a side vector where no output
switches (mean over those vectors), at PIN_SLEWS; written for every pin that has such a vector. Each edge
from steady state, in its own transient (input_pin.sp), as the arc tables: until 2026-12-17 the fall ran
PIN_HOLD_NS after the rise in the same transient, and on a21oi_1's A1 and A2 (a series stack whose middle
node still drifts) that left fall_power low by up to 7.9 % (A2 at 0.01 ns; docs/sequential-and-power.md, "Power").
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cache as cachemod
from .. import templates
from ..errors import MeasurementError
from ..grid import SLEW_MIN, index
from ..logic import vectors
from ..measure import PRINTED, Measurer, PointResult, refuse_aborted
from ..models.bilinear import axis_index
from ..runner import Runner, Task
from ..spice import deck as decks

HERE = Path(__file__).parent
PIN_SLEWS = 7                 # input_transition_time points of an input pin's table, log-spaced
PIN_HOLD_NS = 2.0             # after each ramp, before the window ends
PIN_STEPS_PER_RAMP = 50
SETTLE_FRACTION = 0.02        # outputs within 2 % of their rail at each window's end


@dataclass
class PinPower:
    """An input pin's own energy: rise_power / fall_power over input_transition_time."""
    slews: np.ndarray
    rise: np.ndarray
    fall: np.ndarray
    vectors: list = field(default_factory=list)       # the side vectors (when strings) averaged
    spread: float = 0.0                               # largest |vector - mean| over slews and edges

    def at(self, slew: float, rising: bool) -> float:
        """OpenSTA's 1-D lookup: linear between indices, the edge segment extended past them."""
        y = self.rise if rising else self.fall
        if len(self.slews) == 1:
            return float(y[0])
        i = int(axis_index(self.slews, np.asarray(slew)))
        x0, x1 = self.slews[i], self.slews[i + 1]
        return float(y[i] + (y[i + 1] - y[i]) * (slew - x0) / (x1 - x0))


def mean_over(slews, cases: list, names: list) -> PinPower:
    """An input pin's table from its cases (side vectors, or a flop's stored values and clock levels), each an
    array slews x (rise, fall) of energies: the mean of them written, and the spread the largest
    |case - mean| over slews and edges (how far one case lies from what is written)."""
    arr = np.array(cases, dtype=float)          # cases x slews x (rise, fall)
    mean = arr.mean(axis=0)
    return PinPower(np.asarray(slews, float), mean[:, 0], mean[:, 1], list(names), float(np.max(np.abs(arr - mean))))


def switching(table, arc) -> list[str]:
    """Outputs that change when arc.pin toggles under arc.side (arc.out among them)."""
    lo = {**dict(arc.side), arc.pin: 0}
    hi = {**dict(arc.side), arc.pin: 1}
    return [o for o in table.outputs if table.value(o, lo) != table.value(o, hi)]


def quiet_vectors(table, pin: str) -> list[dict[str, int]]:
    """Side vectors under which a toggle of `pin` switches no output."""
    others = [p for p in table.inputs if p != pin]
    return [side for side in vectors(others)
            if not any(table.value(o, {**side, pin: 0}) != table.value(o, {**side, pin: 1}) for o in table.outputs)]


def arc_energy(cd, r: PointResult, out_rise: bool) -> float:
    """rise_power (out_rise) or fall_power of one point, in capacitive_load_unit x voltage_unit^2."""
    p, arc = r.point, r.point.arc
    vdd = cd.measurer.vdd
    edge = r.edge_out(out_rise)
    outs = switching(cd.table, arc)
    in_rise = edge is r.rise_in
    after = {**dict(arc.side), arc.pin: int(in_rise)}
    # what the supply gives the switching loads: C VDD^2 to each one that rises, nothing to one that falls
    loads = sum((p.load if o == arc.out else p.other_load) * vdd * vdd for o in outs if cd.table.value(o, after))
    pin = cd.pin_power.get(arc.pin)
    own = pin.at(p.slew, in_rise) if pin is not None else 0.0
    inside = (edge.energy + _short_swing(r, edge, vdd) - loads - own) / len(outs)   # the cell's own, shared
    return inside + (0.5 if out_rise else -0.5) * p.load * vdd * vdd


def _short_swing(r: PointResult, edge, vdd: float) -> float:
    """What VPWR would still give the load for a full swing: a rising output that ends its window short of
    VDD (measure.py accepts 2 %) took C VDD x that much less charge. Zero for a falling output: its load discharges to VGND."""
    if not edge.out_rise:
        return 0.0
    end = r.raw["s1" if edge is r.rise_in else "s2"]
    return r.point.load * vdd * (vdd - end)         # each edge starts from its DC operating point, on the rail


def _pin_times(m: Measurer, slew: float) -> tuple[float, float, float, float]:
    """(rise ramp, fall ramp, end of window 1, end of window 2), s: each window PIN_HOLD_NS past its ramp."""
    trr, trf = m.h.ramp_time(slew, True) * m.ts, m.h.ramp_time(slew, False) * m.ts
    hold = PIN_HOLD_NS * 1e-9
    return trr, trf, m.circ.t1 + trr + hold, m.circ.t1 + trf + hold


def _pin_task(m: Measurer, pin: str, side: dict[str, int], slew: float, other_load: float) -> Task:
    """The pin rising from the DC state with it low, then (a second transient) falling from the DC state with
    it high."""
    n = decks.num
    trr, trf, tend_1, tend_2 = _pin_times(m, slew)
    t1 = m.circ.t1
    loads = {o: other_load * m.cf for o in m.circ.outputs}
    waves = {}
    for k, rising, ramp in (("1", True, trr), ("2", False, trf)):
        w = m.waves({**side, pin: 0 if rising else 1}, None)
        start, end = (0.0, m.vdd) if rising else (m.vdd, 0.0)
        w[pin] = [(0.0, start), (t1, start), (t1 + ramp, end)]
        waves[k] = w
    vec = "&".join(p if v else "!" + p for p, v in side.items()) or "-"
    what = f"{m.circ.cell} input pin {pin} energy [{vec}] at input_transition_time={slew:g}"
    finds = {k: "\n".join(f"meas tran {o}_{k} FIND v({o}) AT={n(tend)}" for o in m.circ.outputs)
             for k, tend in (("1", tend_1), ("2", tend_2))}
    echoes = {k: " ".join(f"{o}_{k}=$&{o}_{k}" for o in m.circ.outputs) for k in ("1", "2")}
    fixed = dict(what=what, alters_1=decks.alters(waves["1"], loads), alters_2=decks.alters(waves["2"], loads),
                 t1=n(t1), tend_1=n(tend_1), tend_2=n(tend_2), tstop_1=n(tend_1 * 1.01), tstop_2=n(tend_2 * 1.01),
                 tmax=n(min(trr, trf) / PIN_STEPS_PER_RAMP), finds_1=finds["1"], finds_2=finds["2"],
                 echoes_1=echoes["1"], echoes_2=echoes["2"], **{"in": pin})
    key = cachemod.key(m.base_key, "input_pin_energy", templates.read(HERE / "input_pin.sp"), fixed)
    return Task(m.circ, key, lambda i: templates.fill(HERE / "input_pin.sp", id=i, **fixed), what)


def _read_pin(cd, pin, side, slew, raw, label) -> tuple[float, float]:
    """(rise, fall) energy of one point; a transient that ended early or was aborted, a missing value or an
    output that moved raises, naming the point."""
    m = cd.measurer
    refuse_aborted(raw, label)
    _, _, tend_1, tend_2 = _pin_times(m, slew)
    for k, stop in (("1", tend_1 * 1.01), ("2", tend_2 * 1.01)):
        tl = raw.get("tl" + k)
        if tl is None or tl < stop * (1 - PRINTED):
            raise MeasurementError(f"transient ended early: {label}: edge {k} at {tl} s of {stop:.4g} s "
                                   f"(ngspice gave up on it)")
    for k in ("e1", "e2"):
        if raw.get(k) is None:
            raise MeasurementError(f"unmeasurable point: {label}: ngspice could not measure {k}")
    for o in m.circ.outputs:
        rail = m.vdd * cd.table.value(o, {**side, pin: 0})
        for k in (1, 2):
            v = raw.get(f"{o}_{k}")
            if v is None or abs(v - rail) > SETTLE_FRACTION * m.vdd:
                raise MeasurementError(f"{label}: output {o} at {v} V, not at its level {rail:g} V, "
                                       f"at the end of window {k}")
    return -raw["e1"] * m.vdd / m.cf, -raw["e2"] * m.vdd / m.cf


def pin_slews(ch_ns, max_transition: float) -> np.ndarray:
    return index(ch_ns(SLEW_MIN), max_transition, PIN_SLEWS, "log")


def measure_pins(runner: Runner, cells: list, slews: np.ndarray, other_load: float) -> None:
    """cd.pin_power[pin] = PinPower for every input pin with a quiet side vector."""
    jobs, owners = [], []
    for cd in cells:
        cd.pin_power = {}
        for pin in cd.circ.inputs:
            for side in quiet_vectors(cd.table, pin):
                for s in slews:
                    jobs.append(_pin_task(cd.measurer, pin, side, float(s), other_load))
                    owners.append((cd, pin, side, float(s)))
    raws = runner.run(jobs, "input pin energy")
    got: dict = {}
    for (cd, pin, side, s), raw, job in zip(owners, raws, jobs):
        got.setdefault((cd.name, pin), {}).setdefault(tuple(side.items()), []).append(
            _read_pin(cd, pin, side, s, raw, job.label))
    for cd in cells:
        for pin in cd.circ.inputs:
            per = got.get((cd.name, pin))
            if not per:
                continue
            whens = ["&".join(p if v else "!" + p for p, v in side) or "-" for side in per]
            cd.pin_power[pin] = mean_over(slews, list(per.values()), whens)
