"""Truth tables and leakage from our own DC operating points; `function`, `timing_sense` and the sensitising
side vectors derived from them (never from the written `function`).

One deck for all combinational cells: one bench per input vector (inputs tied to 0 or VDD, output unloaded),
the operating point read from a two-point .dc of an idle source.
Tight tolerances (abstol 1e-16 A): the leakage currents are pA.

Conventions
* `function` (Liberty Reference Manual, pin group, "function attribute"): the output's Boolean value for each
  input vector. Checked: the written expression, evaluated by liberty.evaluate, equals our simulated output
  (< 10 % or > 90 % of VDD; anything between fails as an unreadable level) for every vector.
* `timing_sense` (manual, timing group, "timing_sense"): positive_unate when an output edge follows the
  related pin's edge in the same direction for every side vector that lets the pin switch the output,
  negative_unate when opposite for all. Where some side vectors switch it one way and others the other
  (fa_1 SUM on A), the manual allows non_unate; the kit writes two timing groups instead, one
  positive_unate and one negative_unate (shipped fa_1 SUM<-A), each for its own vectors: ours is the set
  of senses over the sensitising vectors, which must be the set of the written groups' senses.
* `leakage_power` with `when` (manual, "leakage_power group"): static power in the state the `when` names.
  Ours: VDD x (current delivered by VPWR + VPB) at the DC operating point, in nW (the header's
  leakage_power_unit). Inputs are ideal sources; the gate current they deliver is not counted (it is the
  driver's power). VPB (the nwell bias pin) is counted here, unlike in internal_power: its junction current
  is a steady draw on the 1.8 V rail, and the kit counts it (nand2_1 A&B: the kit ships 0.00794 nW; the
  off pfets draw only 0.000016 nW from VPWR, we measured; VPWR + VPB: 0.00545 nW). ngspice's default gmin
  (1e-12 S across every junction) would add 1.8 pA, 0.003 nW, per reverse-biased junction -- as much as the
  leakage itself (nand2_1 !A&!B: 0.00336 nW with it): not physics, so our leakage decks use gmin 1e-19 S
  (1e-17 S moves every state by <= 0.6 %, 1e-15 S by <= 6 %: converged).
* `cell_leakage_power` (manual: the leakage used when no `when` applies). The manual does not fix how it is
  derived from the states; the kit's shipped tables show it is the plain mean of the `when` values (e.g.
  nand2_1: (0.0002796 + 0.0000301 + 0.0079423 + 0.0002199) / 4 = 0.0021180, the shipped 0.0021180). Ours: the
  mean of our measured states.
"""

from __future__ import annotations

import itertools
from dataclasses import dataclass

from .common import Header
from .spice import Bench, Deck, RefError, subckt, SUPPLY_PORTS


@dataclass
class CellLogic:
    cell: str
    inputs: list[str]
    outputs: list[str]
    tables: dict[str, dict[tuple[int, ...], int]]   # output -> input vector (in `inputs` order) -> 0/1
    leakage_nw: dict[tuple[int, ...], float]        # the same vectors -> nW
    netlist: str | None = None                      # the file of the cell's subckt (None: the kit's)

    def vec(self, values: dict[str, int]) -> tuple[int, ...]:
        return tuple(values[p] for p in self.inputs)

    def value(self, out: str, values: dict[str, int]) -> int:
        return self.tables[out][self.vec(values)]

    def sides(self, pin: str) -> list[dict[str, int]]:
        others = [p for p in self.inputs if p != pin]
        return [dict(zip(others, v)) for v in itertools.product((0, 1), repeat=len(others))]

    def switches(self, pin: str, side: dict[str, int], out: str) -> bool:
        return self.value(out, {**side, pin: 0}) != self.value(out, {**side, pin: 1})

    def sensitising(self, pin: str, out: str | None = None) -> list[dict[str, int]]:
        """Side vectors (other inputs) for which toggling `pin` toggles `out` (None: any output)."""
        outs = self.outputs if out is None else [out]
        return [s for s in self.sides(pin) if any(self.switches(pin, s, o) for o in outs)]

    def holding(self, pin: str) -> list[dict[str, int]]:
        """Side vectors for which toggling `pin` leaves every output as it is."""
        return [s for s in self.sides(pin) if not any(self.switches(pin, s, o) for o in self.outputs)]

    def sense_of(self, pin: str, side: dict[str, int], out: str) -> str:
        lo, hi = self.value(out, {**side, pin: 0}), self.value(out, {**side, pin: 1})
        if lo == hi:
            raise RefError(f"{self.cell}: {pin} does not switch {out} with {side}")
        return "positive_unate" if hi > lo else "negative_unate"

    def senses(self, pin: str, out: str) -> list[str]:
        """The senses of `out` on `pin` over its sensitising side vectors (one for a unate arc, two when some
        vectors switch it one way and others the other: the kit then writes one timing group a sense)."""
        found = sorted({self.sense_of(pin, s, out) for s in self.sensitising(pin, out)})
        if not found:
            raise RefError(f"{self.cell}: pin {pin} never switches {out}")
        return found


def pins_of(cell: str, netlist: str | None = None) -> tuple[list[str], list[str]]:
    """(inputs, outputs) of a subckt: the kit lists inputs first, then supplies, then outputs (and the
    extracted netlists keep the kit's port order)."""
    _, ports = subckt(cell, netlist)
    sig = [p for p in ports if p not in SUPPLY_PORTS]
    last_supply = max(i for i, p in enumerate(ports) if p in SUPPLY_PORTS)
    outs = [p for i, p in enumerate(ports) if p not in SUPPLY_PORTS and i > last_supply]
    return [p for p in sig if p not in outs], outs


def logic_deck(cells: list[str], h: Header, netlist: str | None = None) -> tuple[Deck, dict]:
    """One DC deck for the truth tables and leakage of `cells` (from `netlist`, None: the kit's); plans per cell."""
    benches, plans = [], {}
    for k, cell in enumerate(cells):
        b, plan = logic_benches(cell, h, f"l{k}", netlist)
        benches += b
        plans[cell] = plan
    deck = Deck(f"truth tables and leakage of {', '.join(c.removeprefix('sky130_fd_sc_hd__') for c in cells)}",
                benches, "Vidle idle 0 0\n.dc Vidle 0 1 1", precise=True, gmin=GMIN)
    return deck, plans


GMIN = "1e-19"      # S: ngspice's default 1e-12 S adds 1.8 pA per reverse-biased junction (see the docstring)


def logic_benches(cell: str, h: Header, tag: str, netlist: str | None = None) -> tuple[list, list]:
    inputs, outputs = pins_of(cell, netlist)
    if not outputs:
        raise RefError(f"{cell}: no output")
    benches, plan = [], []
    for k, vec in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        b = Bench(f"{tag}v{k}", cell, f"{cell} DC vector {dict(zip(inputs, vec))}",
                  {p: f"{h.vdd * v:g}" for p, v in zip(inputs, vec)}, {o: 0.0 for o in outputs}, netlist=netlist)
        for j, o in enumerate(outputs):
            b.meas("dc", "voltage", f"out{j}", node=b.node(o))
        b.meas("dc", "current", "ipwr", source=b.source("VPWR"))
        b.meas("dc", "current", "ipb", source=b.source("VPB"))
        benches.append(b)
        plan.append((vec, b))
    return benches, plan


def read_logic(cell: str, plan, res: dict[str, float], h: Header, netlist: str | None = None) -> CellLogic:
    inputs, outputs = pins_of(cell, netlist)
    tables: dict[str, dict] = {o: {} for o in outputs}
    leak = {}
    for vec, b in plan:
        for j, o in enumerate(outputs):
            v = res[f"{b.tag}_out{j}".lower()]
            if 0.1 * h.vdd < v < 0.9 * h.vdd:
                raise RefError(f"{b.what}: output {o} at {v:.3f} V, neither 0 nor 1")
            tables[o][vec] = int(v > h.vdd / 2)
        leak[vec] = -(res[f"{b.tag}_ipwr".lower()] + res[f"{b.tag}_ipb".lower()]) * h.vdd * 1e9
    return CellLogic(cell, inputs, outputs, tables, leak, netlist)
