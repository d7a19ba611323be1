"""Combinational arcs: delay and transition tables, output and input-pin internal power, and
the output's max_capacitance / the inputs' max_transition, from our own one-edge benches.

Each bench starts from the DC operating point of its input vector and makes ONE ideal ramp on the related pin
at 0.1 ns (20-80 % time = the table's input_net_transition), with the output loaded by an ideal capacitor
(total_output_net_capacitance); the other inputs are held at a side vector. Nothing else happens in the bench,
so no edge carries the history of an earlier one.

Conventions (Liberty Reference Manual, timing group and "Timing Arcs"; thresholds from the kit header):
* cell_rise / cell_fall: input crossing input_threshold_pct (50 %) to output crossing output_threshold_pct
  (50 %), for the output rising / falling.
* rise_transition / fall_transition: output 20 % -> 80 % (80 % -> 20 %) time, slew_derate_from_library 1.
* `when` timing groups (manual: state-dependent timing): the arc with the side inputs in the state `when`
  names. The group without `when` is the arc a tool uses when no state is known; the manual leaves its
  content open; the kit header's default_arc_mode "worst_edges" says worst. Ours: per point, the largest
  value over the sensitising side vectors (delay and transition alike).
* Whose energy (manual, internal_power group, related_pg_pin: without it the power is the cell's primary
  power pin's): VPWR (pg_type primary_power) only. VPB (pg_type nwell, a bias pin) carries a little charge
  on every edge (nand2_1 A, B=0: -0.00051 pJ on its rise, +0.00051 pJ on its fall, given back on the next
  edge): measured in every bench, not counted.
* internal_power on an input pin (no related_pin): rise_power / fall_power are for the pin's own edge: the
  VPWR energy while the pin switches and the output does not. The manual leaves the side state open; ours:
  the mean over all side vectors that hold the output (`holding`), each from its own DC start.
* internal_power on an output, related_pin P (manual, "internal_power group"; switching_power_split_model
  "true" in the kit header): rise_power / fall_power are for the output's edge. The manual leaves open what
  is subtracted from the supply energy. (1) The load: the kit's shipped tables tend to +C V^2/2 (rise) and
  -C V^2/2 (fall) at large loads (nand2_1 A at 0.1666 pF: +0.2727, -0.2666 pJ; C V^2/2 = 0.2699 pJ), so
  C_load V^2 / 2 comes off both edges. (2) The related pin's own energy: a tool adds P's input-pin
  internal_power on every edge of P and the output's on every output edge, so the output's table must not
  hold P's share again (the same reason the flop's Q table does not hold the CLK pin's energy). Ours:
  VPWR energy over the event - C_load VDD^2 / 2 - P's own energy for that edge and slew (P's input-pin
  value above, measured at the same slew). With several sensitising side vectors and no `when`, the mean over
  them (power is an expected value, as the kit's cell_leakage_power is the mean of its states; timing takes
  the worst instead).
* rise_capacitance / fall_capacitance, capacitance: pincap.py (the equivalent capacitance a driver sees).
* Cells with two outputs (fa_1: COUT, SUM): one bench serves both (every output loaded with the point's load,
  or, at the limits, each with its own multiple of its own max_capacitance); the timing checks read each
  output's groups. Output internal_power of such a cell is NOT checked: when one input edge switches both
  outputs, how the cell's energy is split between the two outputs' tables is open (the manual is silent and
  only the sum reaches a tool), and the reference has no reading of its own for it.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from .common import Header, charge, cross, edge_bench, tran
from .logic import CellLogic
from .spice import Bench, Deck, RefError

START = 0.1      # ns: every ramp starts here, from the DC operating point


def settle(slew: float, load: float, crossings_only: bool = False) -> float:
    """ns from the ramp's start to the bench's end: the ramp, then time for the output to settle fully
    (40 ns/pF covers the weakest sample output at 8x its 20-80 % transition); a bench read for its crossings
    only (no energy) ends once the output is past 80 %: 16 ns/pF is over 3x the weakest output's 20-80 % time
    (a missed crossing fails the run, never passes)."""
    return slew / 0.6 + 1.0 + (16.0 if crossings_only else 40.0) * load


@dataclass
class Edge:
    """One bench: `pin` makes one edge with the side inputs at `side`; every output loaded (`loads`, pF)."""
    bench: Bench
    pin: str
    side: dict
    in_rising: bool
    slew: float
    loads: dict                      # output -> pF
    out_rising: dict                 # output -> True / False for the outputs that switch (absent: it holds)
    names: dict = field(default_factory=dict)

    def value(self, res: dict[str, float], key: str) -> float:
        return res[self.names[key]]

    @property
    def load(self) -> float:
        """The load when every output has the same one (the arc and pin-power benches)."""
        if len(set(self.loads.values())) != 1:
            raise RefError(f"{self.bench.what}: outputs loaded differently")
        return next(iter(self.loads.values()))


def edge(tag: str, logic: CellLogic, pin: str, side: dict, in_rising: bool, slew: float, load,
         h: Header, what: str, crossings_only: bool = False) -> Edge:
    """`load`: pF on every output, or a dict output -> pF. `crossings_only`: no energies are read (the limit
    benches), so the bench ends once the outputs are past their 80 % crossing."""
    loads = dict(load) if isinstance(load, dict) else {o: load for o in logic.outputs}
    out_rising = {}
    for o in logic.outputs:
        before = logic.value(o, {**side, pin: 0 if in_rising else 1})
        after = logic.value(o, {**side, pin: 1 if in_rising else 0})
        if before != after:
            out_rising[o] = bool(after)
    b = edge_bench(tag, logic.cell, what, pin, in_rising, slew, {**side, pin: 0}, loads, h, START)
    b.netlist = logic.netlist
    e = Edge(b, pin, side, in_rising, slew, loads, out_rising)
    end = START + settle(slew, max(loads.values()), crossings_only)
    if out_rising:
        e.names["t_in"] = cross(b, "tin", pin, h.mid_in, in_rising, h)
    for j, (o, up) in enumerate(out_rising.items()):
        e.names[f"t_out:{o}"] = cross(b, f"tout{j}", o, h.mid_out, up, h)
        e.names[f"t_lo:{o}"] = cross(b, f"tlo{j}", o, h.lo, up, h)
        e.names[f"t_hi:{o}"] = cross(b, f"thi{j}", o, h.hi, up, h)
    if not crossings_only:
        e.names["q_pwr"] = charge(b, "qpwr", "VPWR", START, end)
        e.names["q_pb"] = charge(b, "qpb", "VPB", START, end)
    e.end = end
    return e


def delay(e: Edge, res, out: str) -> float:
    return (e.value(res, f"t_out:{out}") - e.value(res, "t_in")) * 1e9


def transition(e: Edge, res, out: str) -> float:
    lo, hi = e.value(res, f"t_lo:{out}"), e.value(res, f"t_hi:{out}")
    return abs(hi - lo) * 1e9


def energy(e: Edge, res, h: Header) -> float:
    """pJ delivered by VPWR over the bench (the charge into a source's + terminal is the negative)."""
    return -e.value(res, "q_pwr") * h.vdd * 1e12


def bias_energy(e: Edge, res, h: Header) -> float:
    """pJ delivered by VPB (the nwell bias pin) over the bench: measured, not counted (see the docstring)."""
    return -e.value(res, "q_pb") * h.vdd * 1e12


def internal_energy(e: Edge, res, h: Header, pin_energy: float) -> float:
    """Output internal energy of a one-output cell, pJ: VPWR energy - C_load VDD^2 / 2 - the related pin's own
    energy for its edge (see the module's docstring)."""
    if len(e.loads) != 1:
        raise RefError(f"{e.bench.what}: output internal power of a cell with {len(e.loads)} outputs is not "
                       "the reference's (see the module docstring)")
    return energy(e, res, h) - 0.5 * e.load * h.vdd ** 2 - pin_energy


def deck_of(title: str, edges: list[Edge]) -> Deck:
    tstop = max(e.end for e in edges) + 0.05
    return Deck(title, [e.bench for e in edges], tran(tstop, TMAX))


TMAX = 0.005          # ns: largest time step (run.py: the noise this leaves)
