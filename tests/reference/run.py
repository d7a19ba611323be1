"""Measure every reference value for the written libraries and build the checks (tests/reference/compare.py).

`measure(sources, jobs)` takes the libraries under test, each with the netlist it was characterised on
(`Source`: the CI sample's library on the kit's plain netlists; the flop's and the latch's libraries on their
Magic-extracted netlists), plans points from each written table's index, runs our own ngspice benches (the
combinational chain, the sequential chain and the pin-capacitance chain in three threads sharing `jobs`
ngspice slots) and returns a Reference: the list of Checks (each naming the library it reads), what each
entry type's tolerance is and why, and the ngspice cost.

Points: a table of 5 or more index points is checked OFF its index (half-way, in log scale, between two
index values: TABLE_POINTS), where a delay calculator's bilinear reading loses the most; a 3-point table (the
flop's and latch's 3x3 CLK->Q, GATE->Q, D->Q and Q power tables, the kit's 3-point constraint and pulse-width
index) is checked AT index points (INDEX_POINTS, CONSTRAINT_POINTS, PULSE_POINTS): half-way across a 3-point
log index the grid's own loss (the product's choice of a test grid, not a convention) would be larger than
anything a convention moves, so there the check is the value the product measured, point for point.

Tolerances (TOLERANCES, each with its reason): what separates two honest numbers here, measured, never fitted
to make the product pass:
* numerical noise: our ngspice (combinational: tmax 5 ps, reltol 1e-4; sequential: tmax 10 ps) against
  tmax 0.5 ps, reltol 1e-5 (nand2_1) and tmax 2 ps (dfxtp_1 CLK->Q): delays <= 0.1 %, transitions <= 0.4 %,
  energies <= 0.1 %;
* interpolation (5-point tables only): the written table is read bilinearly half-way (log scale) between
  index values: that loss is the product's grid, not a convention, and the timing tolerances carry the
  largest loss seen on this sample (named in each reason);
* search resolution: setup, hold and pulse width to +-0.45 ps (ours) and the product's 1 ps;
* pin capacitance: the spread of the equivalent capacitance over the drivers and input ramps (pincap.py);
* conventions (side vectors, what is subtracted) are fixed here, so no spread is allowed for them.
Where a planted error moves a value by less than the tolerance (rise and fall nearly equal), the planted
test says so with the figures.
"""

from __future__ import annotations

import itertools
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import combinational as C
from . import pincap as PC
from . import sequential as S
from .common import Header, between, header_checks, kit_header
from .compare import Check, Tolerance
from .liberty import Library, evaluate, names_in, truth_table
from .logic import CellLogic, logic_deck, read_logic
from .spice import PREFIX, Pool, RefError

COMBINATIONAL = ("nand2_1", "fa_1")     # fa_1: two outputs, `when` groups, a non-unate arc (SUM)
ENTRIES = ["function", "timing_sense", "cell_rise/cell_fall", "rise/fall_transition", "cell_rise/cell_fall (when)",
           "rise/fall_transition (when)", "internal_power output", "internal_power input", "rise/fall_capacitance",
           "capacitance", "leakage_power", "cell_leakage_power", "max_capacitance", "max_transition",
           "flop CLK->Q cell_rise/cell_fall", "flop CLK->Q rise/fall_transition", "internal_power Q<-CLK (flop)",
           "ff group", "setup_rising", "hold_rising", "min_pulse_width", "latch GATE->Q cell_rise/cell_fall",
           "latch GATE->Q rise/fall_transition", "latch D->Q cell_rise/cell_fall", "latch D->Q rise/fall_transition",
           "internal_power Q<-GATE (latch)", "internal_power Q<-D (latch)", "latch group", "setup_falling",
           "hold_falling"]
FLOP, LATCH = "dfxtp_1", "dlxtp_1"


def dff(netlist: str | None) -> S.Seq:
    return S.Seq(PREFIX + FLOP, "CLK", "D", "Q", latch=False, netlist=netlist)


def dlat(netlist: str | None) -> S.Seq:
    return S.Seq(PREFIX + LATCH, "GATE", "D", "Q", latch=True, netlist=netlist)


@dataclass(frozen=True)
class Source:
    """A written library under test and the netlist it was characterised on (None: the kit's plain one)."""
    key: str                          # names the library in checks and reports ("sample", "flop", "latch")
    library: Path
    netlist: str | None
    comb: tuple[str, ...] = ()        # combinational cells checked (short names)
    seq: tuple[S.Seq, ...] = ()       # flops and latches checked


# 5 or more index points: index intervals (k1, k2) whose log mid-points are measured (low, middle and high parts)
TABLE_POINTS = [(0, 2), (1, 1), (2, 3)]
# 3 index points: the index points measured (each row and each column once, none on the diagonal, so a
# transposed table shows)
INDEX_POINTS = [(0, 1), (1, 2), (2, 0)]
CONSTRAINT_POINTS = [(0, 1), (1, 0)]  # index points (related_pin_transition, constrained_pin_transition)
PULSE_POINTS = (0, 1)                 # index points of min_pulse_width (clock slew)


def points_2d(t) -> list[tuple[float, float]]:
    n1, n2 = len(t.index_1), len(t.index_2)
    if min(n1, n2) >= 5:
        return [(between(t.index_1, a), between(t.index_2, b)) for a, b in TABLE_POINTS]
    if n1 == n2 == 3:
        return [(float(t.index_1[a]), float(t.index_2[b])) for a, b in INDEX_POINTS]
    raise RefError(f"{t.where}: a {n1}x{n2} index; the reference plans points on 3x3 or on 5x5 and larger")


@dataclass
class Reference:
    libraries: dict[str, Path]
    checks: list[Check]
    tolerances: dict[str, Tolerance]
    notes: list[str] = field(default_factory=list)      # what was measured that is not a check (figures)
    log: list = field(default_factory=list)             # (deck, seconds) of every ngspice process
    decks: int = 0
    ngspice_seconds: float = 0.0
    wall_seconds: float = 0.0
    header: list[str] = field(default_factory=list)
    pincap: list = field(default_factory=list)          # pincap.Result of every probe and drive


def _mean(xs) -> float:
    xs = list(xs)
    if not xs:
        raise RefError("nothing to average")
    return float(np.mean(xs))


# ------------------------------------------------------------------ tolerances (see the module docstring)

TOLERANCES: dict[str, Tolerance] = {}


def _tol(entry: str, rel: float, floor: float, reason: str) -> None:
    TOLERANCES[entry] = Tolerance(rel, floor, reason)


_INTERP = ("the grid's own loss: bilinear interpolation of OUR OWN ngspice values at the four surrounding index "
           "points misses our own value half-way by up to {seen}, measured on the sample's 5x5 index at the "
           "checked points (every arc and side vector of nand2_1 and fa_1); ngspice noise {noise} (tmax 5 ps against "
           "0.5 ps, reltol 1e-4 against 1e-5); set at the 8.0 % a21oi_1 lost on the same index before, not moved")
for _e in ("cell_rise/cell_fall", "cell_rise/cell_fall (when)"):
    _tol(_e, 0.10, 0.005, _INTERP.format(seen="5.0 % (nand2_1 cell_fall, A rising with B = 1, at 0.0655 ns, "
                                              "0.0041 pF; fa_1: 2.4 %)", noise="<= 0.09 %"))
for _e in ("rise/fall_transition", "rise/fall_transition (when)"):
    _tol(_e, 0.10, 0.005, _INTERP.format(seen="5.8 % (nand2_1 rise_transition, A falling with B = 1, at 0.0655 ns, "
                                              "0.0041 pF; fa_1: 3.9 %)", noise="<= 0.32 %"))
for _e in ("flop CLK->Q cell_rise/cell_fall", "flop CLK->Q rise/fall_transition", "latch GATE->Q cell_rise/cell_fall",
           "latch GATE->Q rise/fall_transition", "latch D->Q cell_rise/cell_fall", "latch D->Q rise/fall_transition"):
    _tol(_e, 0.04, 0.005, "at index points of the 3x3 table: no grid loss; noise (tmax 10 ps against 2 ps) <= 0.3 %; "
                          "set, before the tables were 3x3, at the 5-point grid's own loss (<= 1.6 % delay, <= 1.0 % "
                          "transition) plus noise, and not moved")
_tol("internal_power output", 0.03, 0.005, "energy is near-linear in load, so the grid loses little (<= 0.6 % "
     "off seen); noise <= 0.05 %; floor 0.005 pJ where the table crosses zero (about 1 % of C V^2 / 2 at the "
     "largest load)")
for _e in ("internal_power Q<-CLK (flop)", "internal_power Q<-GATE (latch)", "internal_power Q<-D (latch)"):
    _tol(_e, 0.03, 0.01, "at index points of the 3x3 table: no grid loss; noise <= 0.1 %; floor 0.01 pJ, the size "
                         "of the clock (gate, D) pin's own energy that is subtracted, where the table crosses zero")
_tol("internal_power input", 0.03, 0.003, "the pin's 7-point table read at other slews: <= 1.6 % seen (a D pin's "
     "fall_power at 0.01 ns), noise <= 0.15 %; floor 0.003 pJ, the size of a pin's own energy")
_tol("rise/fall_capacitance", 0.03, 0.0005, "the equivalent capacitance (pincap.py: the delay-matching linear "
     "capacitor, the largest over side vectors) through CI's two drives, each behind a wire capacitor so the pin "
     "sees 55-125 ps, the slews of a routed net (piecegrid takes its value at a 0.1 ns ramp): the two drives' "
     "values stay within 1.9 % of their mean (seen on the bare drives, 2026-12-17); ngspice noise (tmax 4 ps "
     "against 0.5 ps) <= 0.13 %; the linear loads' curve read between 0.5 fF steps: <= 0.35 % (seen at 1 fF "
     "steps). 3 %, this entry's tolerance before, not moved. The slew matters: the bare drives (pin slews "
     "15-60 ps) gave dfxtp_1 D rise 1.49 fF where the wired ones give 1.59 fF (+6.5 %). Not in it: the "
     "transition-matching capacitor, which differs from the delay-matching one by -12.1 to +22.7 % (no single "
     "capacitor matches both; pincap.py says why the delay)")
_tol("capacitance", 0.03, 0.0005, "as rise/fall_capacitance (their mean)")
_tol("leakage_power", 0.02, 1e-5, "gmin 1e-17 S against 1e-19 S moves a state by <= 0.6 % (converged); floor 1e-5 nW")
_tol("cell_leakage_power", 0.02, 1e-5, "as leakage_power (their mean)")
_tol("max_capacitance", 0.02, 0.001, "a line through our transitions at 0.9 and 1.1 x the written value: the "
     "transition is near-linear in load there (<= 0.1 % off seen)")
_tol("max_transition", 0.04, 0.005, "the value: exact (the kit's default_max_transition); the tables at the limit "
     "(max_transition, 0.9 x max_capacitance), next to the index corner: <= 1.8 % seen")
for _e in ("setup_rising", "hold_rising", "setup_falling", "hold_falling"):
    _tol(_e, 0.12, 0.08, "at index points of the kit's 3-point constraint index (0.01, 0.5, 1.5 ns): no grid loss; "
                         "searches to +-0.45 ps (ours, 11 halvings) and 1 ps (the product's); set, before, at 7.3 ps "
                         "seen on a 5-point index with interpolation, and not moved: 12 % of max(|value|, 0.08 ns), "
                         "at least 9.6 ps")
_tol("min_pulse_width", 0.03, 0.05, "at index points (0.01 and 0.5 ns; at 0.5 ns the clock's full ramp, 0.8333 ns, "
     "is the floor both searches start from): searches +-0.45 ps (ours) and 1 ps (the product's)")


# ------------------------------------------------------------------ helpers reading the written library

def _timing_table(cell: str, pin: str, related: str, kind: str, name: str, when: str = "",
                  timing_type: str | None = None, sense: str | None = None):
    def read(lib: Library):
        c = lib.cell(cell)
        g = c.timing(pin, related, timing_type, when, sense)
        return c.table(g, name, f"{pin}<-{related} {timing_type or ''} {sense or ''} when '{when}'")
    return read


def _at(reader, x: float, y: float | None = None):
    return lambda lib: reader(lib).at(x, y)


def _power_table(cell: str, pin: str, related: str | None, name: str):
    def read(lib: Library):
        c = lib.cell(cell)
        return c.table(c.power(pin, related, ""), name, f"{pin} internal_power related {related}")
    return read


def _pin_float(cell: str, pin: str, key: str):
    return lambda lib: lib.cell(cell).pin_float(pin, key)


def max_transition_of(lib: Library, cell: str, pin: str) -> float:
    """The pin's max_transition, or the library's default_max_transition where the pin has none (Liberty
    Reference Manual, library group: default_max_transition is the value of pins without one)."""
    g = lib.cell(cell).pin(pin)
    if g.get("max_transition") is not None:
        return lib.cell(cell).pin_float(pin, "max_transition")
    return float(lib.attr("default_max_transition"))


def _when_vectors(when: str, side_names: list[str]) -> list[dict[str, int]]:
    """The side vectors (over `side_names`) a written `when` holds for."""
    unknown = names_in(when) - set(side_names)
    if unknown:
        raise RefError(f"when '{when}' names {sorted(unknown)}, not side inputs {side_names}")
    return [dict(zip(side_names, v)) for v in itertools.product((0, 1), repeat=len(side_names))
            if evaluate(when, dict(zip(side_names, v)))]


def kit_default_max_transition() -> str:
    from .common import _header_value
    from .spice import shipped_liberty
    return _header_value("\n".join(shipped_liberty().read_text().splitlines()[:200]), "default_max_transition")


# ------------------------------------------------------------------ combinational cells

COMB_PER_DECK = 45           # benches a deck (2 ngspice slots in CI)
HOLD_LOAD_INDEX = 2          # input-pin power and the pin's own benches: the load index_2[2] (a middle load)
LIMIT_LOADS = (0.9, 1.1)     # max_capacitance: transitions at these multiples of the written max_capacitance


def _arc_table(c, lg: CellLogic, pin: str):
    """The pin's first written delay table (every arc of a cell shares the cell's grid)."""
    out = next(o for o in lg.outputs if lg.sensitising(pin, o))
    senses = lg.senses(pin, out)
    return c.table(c.timing(out, pin, None, "", senses[0] if len(senses) > 1 else None), "cell_rise",
                   f"{out}<-{pin}")


def comb_chain(lib: Library, logics: dict[str, CellLogic], h: Header, pool: Pool) -> list[Check]:
    decks, plan = [], []
    for ci, (cell, lg) in enumerate(logics.items()):
        c = lib.cell(cell)
        edges: list[tuple[str, tuple, C.Edge]] = []
        k = 0

        def add(kind: str, key: tuple, pin, side, rising, slew, load, what):
            nonlocal k
            k += 1
            edges.append((kind, key, C.edge(f"c{ci}e{k}", lg, pin, side, rising, slew, load, h, f"{cell} {what}",
                                            crossings_only=kind == "limit")))
        for pin in lg.inputs:
            tab = _arc_table(c, lg, pin)
            pts = points_2d(tab)
            max_tr = max_transition_of(lib, cell, pin)
            max_caps = {o: c.pin_float(o, "max_capacitance") for o in lg.outputs}
            for side in lg.sensitising(pin):
                st = tuple(side.items())
                for rising in (True, False):
                    edge = "rise" if rising else "fall"
                    for s, l in pts:
                        add("arc", (pin, st, rising, s, l), pin, side, rising, s, l,
                            f"{pin} {edge} side {side} slew {s:.4g} load {l:.4g}")
                    if len(lg.outputs) > 1:
                        continue          # max_capacitance of a two-output cell: not run (time; see _limit_checks)
                    for m in LIMIT_LOADS:
                        add("limit", (pin, st, rising, m), pin, side, rising, max_tr,
                            {o: m * v for o, v in max_caps.items()},
                            f"{pin} {edge} at the limits: slew {max_tr:g}, load {m:g} x max_capacitance")
            hold_load = float(tab.index_2[min(HOLD_LOAD_INDEX, len(tab.index_2) - 1)])
            for side in lg.holding(pin):
                for rising in (True, False):
                    for s in sorted({p[0] for p in pts}):
                        add("hold", (pin, tuple(side.items()), rising, s), pin, side, rising, s, hold_load,
                            f"{pin} own edge, outputs held, side {side} {'rise' if rising else 'fall'} slew {s:.4g}")
        benches = sorted((e for _, _, e in edges), key=lambda e: e.end)    # short benches together: a deck
        parts = S.chunks(benches, max(1, -(-len(benches) // COMB_PER_DECK)))   # runs as long as its longest
        decks += [C.deck_of(f"{cell} arcs, pin power, limits ({i + 1} of {len(parts)})", part)
                  for i, part in enumerate(parts)]
        plan.append((cell, lg, edges))
    res = pool(decks)
    checks: list[Check] = []
    for cell, lg, edges in plan:
        checks += _comb_checks(lib, cell, lg, edges, res, h)
    return checks


def _comb_checks(lib: Library, cell: str, lg: CellLogic, edges, res, h: Header) -> list[Check]:
    c, checks = lib.cell(cell), []
    order = lg.inputs
    # function: the written expression over every vector against our DC truth table, per output
    for out in lg.outputs:
        measured_tt = "".join(str(lg.tables[out][v]) for v in sorted(lg.tables[out]))

        def written_tt(lib_: Library, out=out) -> str:
            tt = truth_table(lib_.cell(cell).pin_attr(out, "function"), order)
            return "".join(str(tt[v]) for v in sorted(tt))
        checks.append(Check("function", cell, f"{out} over {''.join(order)} = 00..0 to 11..1", measured_tt,
                            written_tt, exact=True))
    # timing_sense: the set of senses over the sensitising vectors against the set of the written groups'
    for out in lg.outputs:
        for pin in lg.inputs:
            if lg.sensitising(pin, out):
                checks.append(Check("timing_sense", cell, f"{out}<-{pin}", "+".join(lg.senses(pin, out)),
                                    lambda lib_, out=out, pin=pin: "+".join(lib_.cell(cell).senses(out, pin)),
                                    exact=True))
    arcs = [(key, e) for kind, key, e in edges if kind == "arc"]
    for pin in lg.inputs:
        others = [p for p in lg.inputs if p != pin]
        pts = sorted({(key[3], key[4]) for key, e in arcs if key[0] == pin})
        holds = [(key, e) for kind, key, e in edges if kind == "hold" and key[0] == pin]
        pin_energy = {(r, s): _mean(C.energy(e, res, h) for key, e in holds if key[2] == r and key[3] == s)
                      for r in (True, False) for s in {key[3] for key, _ in holds}}
        pin_bias = {(r, s): _mean(C.bias_energy(e, res, h) for key, e in holds if key[2] == r and key[3] == s)
                    for r in (True, False) for s in {key[3] for key, _ in holds}}
        # timing tables: per output, per sense (one timing group a sense), per `when`
        for out in lg.outputs:
            sens_out = lg.sensitising(pin, out)
            if not sens_out:
                continue
            senses = lg.senses(pin, out)
            for sense in senses:
                group_sense = sense if len(senses) > 1 else None
                vecs_sense = [v for v in sens_out if lg.sense_of(pin, v, out) == sense]
                whens = [""] + c.timing_whens(out, pin, group_sense)
                for out_rising in (True, False):
                    edge = "rise" if out_rising else "fall"
                    for s, l in pts:
                        per_side = {key[1]: e for key, e in arcs if key[0] == pin and key[3] == s and key[4] == l
                                    and e.out_rising.get(out) == out_rising}
                        for when in whens:
                            vecs = (vecs_sense if not when else
                                    [v for v in _when_vectors(when, others) if v in vecs_sense])
                            if not vecs:
                                raise RefError(f"{cell} {out}<-{pin} ({sense}) when '{when}': no sensitising side "
                                               f"vector of that sense satisfies it")
                            missing = [v for v in vecs if tuple(v.items()) not in per_side]
                            if missing:
                                raise RefError(f"{cell} {out}<-{pin}: no bench for side vectors {missing}")
                            chosen = [per_side[tuple(v.items())] for v in vecs]
                            label = (f"{out}<-{pin}{f' ({sense})' if group_sense else ''}"
                                     f"{' when ' + when if when else ''} at ({s:.4g} ns, {l:.4g} pF)")
                            suffix = " (when)" if when else ""
                            for entry, kind, fn in (("cell_rise/cell_fall", f"cell_{edge}", C.delay),
                                                    ("rise/fall_transition", f"{edge}_transition", C.transition)):
                                checks.append(Check(entry + suffix, cell, f"{kind} {label}",
                                                    max(fn(e, res, out) for e in chosen),
                                                    _at(_timing_table(cell, out, pin, "", kind, when, None,
                                                                      group_sense), s, l), unit=" ns"))
        # output internal power (one-output cells; combinational.py says why not for two): mean over the
        # sensitising vectors, no `when` groups written
        if len(lg.outputs) == 1:
            out = lg.outputs[0]
            for out_rising in (True, False):
                edge = "rise" if out_rising else "fall"
                for s, l in pts:
                    per_side = [e for key, e in arcs if key[0] == pin and key[3] == s and key[4] == l
                                and e.out_rising.get(out) == out_rising]
                    in_rising = per_side[0].in_rising
                    own = pin_energy.get((in_rising, s), 0.0)
                    why = (f"{pin}'s own energy {own:.6g} pJ subtracted" if (in_rising, s) in pin_energy else
                           f"{pin} has no holding side vector, so no pin table: nothing subtracted")
                    checks.append(Check("internal_power output", cell,
                                        f"{out} {edge}_power related {pin} at ({s:.4g} ns, {l:.4g} pF)",
                                        _mean(C.internal_energy(e, res, h, own) for e in per_side),
                                        _at(_power_table(cell, out, pin, f"{edge}_power"), s, l), unit=" pJ",
                                        note=why))
        # input pin power: mean over the holding vectors, at the arcs' slews (off the power index too)
        for rising in (True, False):
            for s in sorted({key[3] for key, _ in holds}):
                edge = "rise" if rising else "fall"
                checks.append(Check("internal_power input", cell, f"{pin} {edge}_power at {s:.4g} ns",
                                    pin_energy[(rising, s)],
                                    _at(_power_table(cell, pin, None, f"{edge}_power"), s), unit=" pJ",
                                    note=f"VPB (not counted) {pin_bias[(rising, s)]:+.6f} pJ"))
    # leakage
    for when in lib.cell(cell).leakage():
        if not when:
            continue
        vecs = _when_vectors(when, lg.inputs)
        if len(vecs) != 1:
            raise RefError(f"{cell} leakage when '{when}': {len(vecs)} input vectors, want 1")
        checks.append(Check("leakage_power", cell, f"when {when}", lg.leakage_nw[lg.vec(vecs[0])],
                            lambda lib_, w=when: lib_.cell(cell).leakage()[w], unit=" nW"))
    checks.append(Check("cell_leakage_power", cell, "mean of the states", _mean(lg.leakage_nw.values()),
                        lambda lib_: float(lib_.cell(cell).attr("cell_leakage_power")), unit=" nW"))
    checks += _limit_checks(lib, cell, lg, edges, res, h)
    return checks


def _limit_checks(lib: Library, cell: str, lg: CellLogic, edges, res, h: Header) -> list[Check]:
    """max_capacitance, per output: the load at which its slowest transition, at the input's max_transition,
    reaches the kit's default_max_transition (1.5 ns) -- a line through our transitions at 0.9 and 1.1 x the
    written value. max_transition: the kit's default_max_transition, and the written tables must agree with us
    there."""
    checks = []
    limit = float(kit_default_max_transition())
    # a two-output cell (fa_1): its outputs' max_capacitance is NOT checked -- the slowest of its 48 arcs at
    # the limit would cost more ngspice time than the CI budget has; max_capacitance is checked on nand2_1,
    # dfxtp_1 and dlxtp_1
    for out in (lg.outputs if len(lg.outputs) == 1 else []):
        crossings = []
        for pin in lg.inputs:
            for side in lg.sensitising(pin, out):
                for rising in (True, False):
                    pts = sorted((e.loads[out], C.transition(e, res, out)) for kind, key, e in edges
                                 if kind == "limit" and key[0] == pin and key[1] == tuple(side.items())
                                 and key[2] == rising)
                    (c1, t1), (c2, t2) = pts
                    crossings.append((c1 + (limit - t1) * (c2 - c1) / (t2 - t1), f"{out}<-{pin} side {side}"
                                      f" {'input rise' if rising else 'input fall'}"))
        cmax, where = min(crossings)
        checks.append(Check("max_capacitance", cell, f"{out}: slowest transition reaches {limit:g} ns ({where})", cmax,
                            _pin_float(cell, out, "max_capacitance"), unit=" pF"))
    for pin in lg.inputs:
        def written(lib_, pin=pin):
            v = max_transition_of(lib_, cell, pin)
            top = _arc_table(lib_.cell(cell), lg, pin).index_1[-1]
            return v if v <= top * (1 + 1e-9) else float("inf")        # a claim beyond the tables is no claim
        checks.append(Check("max_transition", cell, f"{pin} (kit default_max_transition; tables must reach it)",
                            limit, written, unit=" ns"))
        # the claim at the limit: our delay and transition at (max_transition, 0.9 x max_capacitance), where the
        # default group is one side vector's (with several, it is their worst: checked by cell_* above)
        for out in lg.outputs:
            if len(lg.sensitising(pin, out)) != 1:
                continue
            for kind, key, e in edges:
                if kind != "limit" or key[0] != pin or key[3] != LIMIT_LOADS[0] or out not in e.out_rising:
                    continue
                edge = "rise" if e.out_rising[out] else "fall"
                for name, fn in ((f"cell_{edge}", C.delay), (f"{edge}_transition", C.transition)):
                    checks.append(Check("max_transition", cell, f"{out}<-{pin} {name} at the limit ({e.slew:g} ns, "
                                        f"{e.loads[out]:.4g} pF)", fn(e, res, out),
                                        _at(_timing_table(cell, out, pin, "", name), e.slew, e.loads[out]), unit=" ns"))
    return checks


# ------------------------------------------------------------------ flip-flop and latch

def _seq_index(c, s: S.Seq, related: str, tt: str):
    return c.table(c.timing(s.out, related, tt, ""), "cell_rise", f"{s.out}<-{related}")


def seq_chain(cells: list[tuple[S.Seq, Library]], h: Header, pool: Pool) -> list[Check]:
    """Shots (plain benches) and searches of the flop and the latch, in parallel threads sharing `pool`."""
    checks: list[Check] = []
    errors: list[BaseException] = []
    searches: dict[str, tuple[S.Seq, list[S.Search]]] = {}

    def searching(key: str, s: S.Seq, part: list[S.Search]):
        try:
            S.run_search_deck(s, part, h, f"{s.cell} searches {key}", pool.timed(f"{s.cell} searches {key}"))
        except BaseException as exc:  # noqa: BLE001 - re-raised below, in the caller's thread
            errors.append(exc)

    plan = {}
    for s, lib in cells:
        c = lib.cell(s.cell)
        srs = []
        for tt, fn in ((("setup_falling" if s.latch else "setup_rising"), S.setup_search),
                       (("hold_falling" if s.latch else "hold_rising"), S.hold_search)):
            t = c.table(c.timing(s.data, s.clock, tt, ""), "rise_constraint", tt)
            for a, b in CONSTRAINT_POINTS:
                sc, sd = float(t.index_1[a]), float(t.index_2[b])
                for v in (0, 1):       # setup: v = captured value; hold: v = kept value
                    srs.append((tt, sc, sd, v, fn(s, v, sc, sd)))
        mpw = c.table(c.timing(s.clock, s.clock, "min_pulse_width", ""), "rise_constraint", "min_pulse_width")
        for sc in [float(mpw.index_1[k]) for k in PULSE_POINTS]:
            for high in ((True,) if s.latch else (True, False)):
                for d in (0, 1):
                    srs.append(("min_pulse_width", sc, high, d, S.pulse_search(s, high, d, sc)))
        plan[s.cell] = srs
        half = len(srs) // 2
        searches[s.cell + " a"] = (s, [x[4] for x in srs[:half]])
        searches[s.cell + " b"] = (s, [x[4] for x in srs[half:]])
    threads = [threading.Thread(target=searching, args=(k, s, v)) for k, (s, v) in searches.items()]
    for t in threads:
        t.start()
    try:
        shot_checks = _seq_shots(cells, h, pool)
    finally:
        for t in threads:
            t.join()
    if errors:
        raise errors[0]
    checks += shot_checks
    for s, _ in cells:
        checks += _search_checks(s, plan[s.cell])
    return checks


SEQ_DECKS = 4


def _seq_shots(cells: list[tuple[S.Seq, Library]], h: Header, pool: Pool) -> list[Check]:
    checks: list[Check] = []
    made = {}
    for s, lib in cells:
        short = "l" if s.latch else "f"
        c = lib.cell(s.cell)
        shots: dict[tuple, S.Shot] = {}
        k = 0

        def tag():
            nonlocal k
            k += 1
            return f"{short}{k}"
        clock_tab = _seq_index(c, s, s.clock, "rising_edge")
        pts = points_2d(clock_tab)
        slews = sorted({p[0] for p in pts})
        max_cap = c.pin_float(s.out, "max_capacitance")
        top_slew = max_transition_of(lib, s.cell, s.clock)
        for d in (0, 1):
            for sl, ld in pts:
                shots[("cq", d, sl, ld)] = S.clock_to_q(tag(), s, d, sl, ld, h)
            for m in LIMIT_LOADS:
                shots[("cqlim", d, m)] = S.clock_to_q(tag(), s, d, top_slew, m * max_cap, h, crossings_only=True)
            shots[("closed", d)] = S.closed_edge(tag(), s, d, h)
        for q in (0, 1):
            for rising in (True, False):
                for sl in slews:
                    shots[("ck", q, rising, sl)] = S.clock_edge_quiet(tag(), s, q, rising, sl, h)
        if s.latch:
            dpts = points_2d(_seq_index(c, s, s.data, "combinational"))
            dslews = sorted({p[0] for p in dpts})
            for d in (0, 1):
                for sl, ld in dpts:
                    shots[("dq", d, sl, ld)] = S.data_to_q(tag(), s, d, sl, ld, h)
            for q in (0, 1):
                for rising in (True, False):
                    for sl in dslews:
                        shots[("dk", 0, q, rising, sl)] = S.data_edge_quiet(tag(), s, False, q, rising, sl, h)
        else:
            dslews = [slews[0], slews[-1]]
            for ch in (0, 1):
                for q in (0, 1):
                    for rising in (True, False):
                        for sl in dslews:
                            shots[("dk", ch, q, rising, sl)] = S.data_edge_quiet(tag(), s, bool(ch), q, rising, sl, h)
        for ck, d, q in itertools.product((0, 1), repeat=3):
            if not (s.latch and ck and d != q):
                shots[("state", ck, d, q)] = S.state_shot(tag(), s, ck, d, q, h)
        made[s.cell] = (s, lib, shots, pts, slews, dslews)
    # every cell's shots by length, in SEQ_DECKS decks: a deck runs as long as its longest bench
    items = sorted((x for m in made.values() for x in m[2].values()), key=lambda x: x.end)
    parts = S.chunks(items, SEQ_DECKS)
    names = ", ".join(c.removeprefix(PREFIX) for c in made)
    decks = [S.shots_deck(f"{names} arcs, pin energies, function, states ({i + 1} of {len(parts)})", part)
             for i, part in enumerate(parts)]
    res = pool(decks)
    # leakage: DC operating points steered to the states the transients set
    states, levels = [], []
    for cell, (s, _lib, shots, *_rest) in made.items():
        for key, x in shots.items():
            if key[0] == "state":
                if S.level(x, res, "q_end", h) != key[3]:
                    raise RefError(f"{x.bench.what}: Q ends at {res[x.names['q_end']]:.3f} V")
                states.append((s, *key[1:]))
                levels.append({k[2:]: res[v] for k, v in x.names.items() if k.startswith("n:")})
    deck, plan = S.leakage_deck(states, levels, h)
    lres = pool([deck])
    leak: dict[str, dict] = {}
    for (s, ck, d, q), b, names in plan:
        if abs(lres[names["q"]] - q * h.vdd) > 0.1 * h.vdd:
            raise RefError(f"{b.what}: the operating point has Q at {lres[names['q']]:.3f} V, not the state")
        leak.setdefault(s.cell, {})[(ck, d, q)] = -(lres[names["i_pwr"]] + lres[names["i_pb"]]) * h.vdd * 1e9
    for cell, (s, lib, shots, pts, slews, dslews) in made.items():
        checks += _seq_shot_checks(lib, s, shots, leak[cell], pts, slews, dslews, res, h)
    return checks


def _seq_shot_checks(lib: Library, s: S.Seq, shots, leak, pts, slews, dslews, res, h: Header) -> list[Check]:
    cell, checks = s.cell, []
    kind = "latch" if s.latch else "flop"
    for key, x in shots.items():
        want = None
        if key[0] in ("cq", "cqlim", "dq"):
            want = key[1]
        elif key[0] == "closed":
            want = 1 - key[1]
        elif key[0] == "ck":
            want = key[1]
        elif key[0] == "dk":
            want = key[2]
        elif key[0] == "state":
            want = key[3]
        if want is not None and S.level(x, res, "q_end", h) != want:
            raise RefError(f"{x.bench.what}: Q ends at {res[x.names['q_end']]:.3f} V, want {want}")
    arc = f"{s.clock}->{s.out}"
    # delay and transition tables, timing_sense
    for d in (0, 1):
        edge = "rise" if d else "fall"
        for sl, ld in pts:
            x = shots[("cq", d, sl, ld)]
            at = f"{arc} at ({sl:.4g} ns, {ld:.4g} pF)"
            for entry, name, fn in ((f"{kind} {arc} cell_rise/cell_fall", f"cell_{edge}", S.delay_of),
                                    (f"{kind} {arc} rise/fall_transition", f"{edge}_transition", S.transition_of)):
                checks.append(Check(entry, cell, f"{name} {at}", fn(x, res),
                                    _at(_timing_table(cell, s.out, s.clock, "", name, "", "rising_edge"), sl, ld),
                                    unit=" ns"))
        if s.latch:
            for sl, ld in sorted({k[2:] for k in shots if k[0] == "dq"}):
                x = shots[("dq", d, sl, ld)]
                at = f"{s.data}->{s.out} at ({sl:.4g} ns, {ld:.4g} pF)"
                for entry, name, fn in ((f"latch {s.data}->{s.out} cell_rise/cell_fall", f"cell_{edge}", S.delay_of),
                                        (f"latch {s.data}->{s.out} rise/fall_transition", f"{edge}_transition",
                                         S.transition_of)):
                    checks.append(Check(entry, cell, f"{name} {at}", fn(x, res),
                                        _at(_timing_table(cell, s.out, s.data, "", name, "", "combinational"), sl, ld),
                                        unit=" ns"))
    checks.append(Check("timing_sense", cell, f"{s.out}<-{s.clock} (rising_edge)",
                        "non_unate",      # Q rose (D = 1) and fell (D = 0) on the same clock edge: both seen above
                        lambda lib_: lib_.cell(cell).attr_of_timing(s.out, s.clock, "timing_sense", "rising_edge"),
                        exact=True))
    if s.latch:
        checks.append(Check("timing_sense", cell, f"{s.out}<-{s.data} (combinational)", "positive_unate",
                            lambda lib_: lib_.cell(cell).attr_of_timing(s.out, s.data, "timing_sense"),
                            exact=True, note="Q rose with D rising and fell with D falling, GATE open"))
    # ff / latch group: what the clock edge and the closed state did, as truth tables of the written expressions
    def expr_tt(group: str, key: str, var: str):
        def read(lib_: Library) -> str:
            g = lib_.cell(cell).group(group)
            if g.get(key) is None:
                raise RefError(f"{cell}: {group} group has no {key}")
            tt = truth_table(str(g.get(key)).strip('"'), [var])
            return f"{tt[(0,)]}{tt[(1,)]}"
        return read
    group = "latch" if s.latch else "ff"
    active = ("enable" if s.latch else "clocked_on")
    data = ("data_in" if s.latch else "next_state")
    checks.append(Check(f"{group} group", cell, f"{active}: loads while/when {s.clock} goes 1, holds at 0 "
                        f"(value at {s.clock}=0,1)", "01", expr_tt(group, active, s.clock), exact=True))
    checks.append(Check(f"{group} group", cell, f"{data}: Q takes {s.data} (value at {s.data}=0,1)", "01",
                        expr_tt(group, data, s.data), exact=True))
    # pin energies (mean over the holding states); the pins' capacitance: pincap.py
    e = lambda key: S.energy_of(shots[key], res, h)
    clock_e = {(r, sl): _mean(e(("ck", q, r, sl)) for q in (0, 1)) for r in (True, False) for sl in slews}
    states = [(0, q) for q in (0, 1)] if s.latch else [(ch, q) for ch in (0, 1) for q in (0, 1)]
    data_e = {(r, sl): _mean(e(("dk", ch, q, r, sl)) for ch, q in states) for r in (True, False) for sl in dslews}
    for pin, table_e, sls in ((s.clock, clock_e, slews), (s.data, data_e, dslews)):
        for (r, sl), v in sorted(table_e.items()):
            edge = "rise" if r else "fall"
            checks.append(Check("internal_power input", cell, f"{pin} {edge}_power at {sl:.4g} ns", v,
                                _at(_power_table(cell, pin, None, f"{edge}_power"), sl), unit=" pJ"))
    # Q's internal power: energy - C V^2 / 2 - the related pin's own energy for that edge and slew
    for d in (0, 1):
        edge = "rise" if d else "fall"
        for sl, ld in pts:
            own = clock_e[(True, sl)]
            checks.append(Check(f"internal_power {s.out}<-{s.clock} ({kind})", cell,
                                f"{s.out} {edge}_power at ({sl:.4g} ns, {ld:.4g} pF)",
                                e(("cq", d, sl, ld)) - 0.5 * ld * h.vdd ** 2 - own,
                                _at(_power_table(cell, s.out, s.clock, f"{edge}_power"), sl, ld), unit=" pJ",
                                note=f"{s.clock} rise energy {own:.6g} pJ subtracted (its fall energy: "
                                     f"{clock_e[(False, sl)]:.6g} pJ)"))
        if s.latch:
            for sl, ld in sorted({k[2:] for k in shots if k[0] == "dq"}):
                own = data_e[(bool(d), sl)]
                checks.append(Check(f"internal_power {s.out}<-{s.data} (latch)", cell,
                                    f"{s.out} {edge}_power at ({sl:.4g} ns, {ld:.4g} pF)",
                                    e(("dq", d, sl, ld)) - 0.5 * ld * h.vdd ** 2 - own,
                                    _at(_power_table(cell, s.out, s.data, f"{edge}_power"), sl, ld), unit=" pJ",
                                    note=f"{s.data} {edge} energy {own:.6g} pJ subtracted"))
    # leakage per state, cell_leakage_power
    names = [s.clock, s.data, s.out]
    measured = leak
    for when in lib.cell(cell).leakage():
        if not when:
            continue
        vecs = _when_vectors(when, names)
        if len(vecs) != 1:
            raise RefError(f"{cell} leakage when '{when}': {len(vecs)} states, want 1")
        v = vecs[0]
        key = (v[s.clock], v[s.data], v[s.out])
        if key not in measured:
            raise RefError(f"{cell} leakage when '{when}': not a state the cell can hold")
        checks.append(Check("leakage_power", cell, f"when {when}", measured[key],
                            lambda lib_, w=when: lib_.cell(cell).leakage()[w], unit=" nW"))
    checks.append(Check("cell_leakage_power", cell, "mean of the states", _mean(measured.values()),
                        lambda lib_: float(lib_.cell(cell).attr("cell_leakage_power")), unit=" nW"))
    # max_capacitance: the slowest Q transition at the clock's max_transition reaches the kit's limit
    limit = float(kit_default_max_transition())
    cross = []
    for d in (0, 1):
        (c1, t1), (c2, t2) = sorted((shots[("cqlim", d, m)].bench.loads[s.out], S.transition_of(shots[("cqlim", d, m)], res))
                                    for m in LIMIT_LOADS)
        cross.append(c1 + (limit - t1) * (c2 - c1) / (t2 - t1))
    checks.append(Check("max_capacitance", cell, f"{s.out}: slowest {arc} transition reaches {limit:g} ns", min(cross),
                        _pin_float(cell, s.out, "max_capacitance"), unit=" pF"))
    return checks


def _search_checks(s: S.Seq, plan) -> list[Check]:
    cell, checks = s.cell, []
    for tt in (("setup_falling", "hold_falling") if s.latch else ("setup_rising", "hold_rising")):
        for (kind, sc, sd, v, sr) in [p for p in plan if p[0] == tt]:
            # setup: v is the captured value, D rises for v = 1; hold: v is the kept value, D rises for v = 0
            rising = bool(v) if tt.startswith("setup") else not v
            name = "rise_constraint" if rising else "fall_constraint"
            checks.append(Check(tt, cell, f"{name} at ({s.clock} {sc:.4g} ns, D {sd:.4g} ns)", sr.result,
                                _at(_timing_table(cell, s.data, s.clock, "", name, "", tt), sc, sd), unit=" ns",
                                note=f"nominal delay {sr.nominal:.4g} ns, +-{sr.resolution * 1e3:.2f} ps"))
    for high in ((True,) if s.latch else (True, False)):
        name = "rise_constraint" if high else "fall_constraint"
        for sc in sorted({p[1] for p in plan if p[0] == "min_pulse_width" and p[2] == high}):
            by_d = {p[3]: p[4] for p in plan if p[0] == "min_pulse_width" and p[1] == sc and p[2] == high}
            worst = max(by_d.values(), key=lambda sr: sr.result)
            checks.append(Check("min_pulse_width", cell, f"{'high' if high else 'low'} pulse ({name}) at {sc:.4g} ns",
                                worst.result,
                                _at(_timing_table(cell, s.clock, s.clock, "", name, "", "min_pulse_width"), sc),
                                unit=" ns", note=", ".join(f"D={d}: {sr.result:.4f} ns" for d, sr in sorted(by_d.items()))))
    return checks


# ------------------------------------------------------------------ pin capacitance (pincap.py)

def pincap_probes(sources: list[Source], libs: dict[str, Library], logics: dict[str, CellLogic],
                  h: Header, seq_q: tuple = PC.SEQ_Q) -> list[tuple[str, PC.Probe]]:
    """(library key, probe) for every input pin of every checked cell: combinational pins with the outputs
    loaded at the middle load of the pin's table (index_2[mid]), flop / latch pins as pincap.seq_probes."""
    out = []
    for src in sources:
        for cell in (PREFIX + c for c in src.comb):
            lg = logics[cell]
            for pin in lg.inputs:
                tab = _arc_table(libs[src.key].cell(cell), lg, pin)
                load = float(tab.index_2[len(tab.index_2) // 2])
                out += [(src.key, p) for p in PC.comb_probes(lg, [pin], load, h)]
        for s in src.seq:
            out += [(src.key, p) for p in PC.seq_probes(s, h, qs=seq_q)]
    return out


def equivalent(results: list, cell: str, pin: str, rising: bool) -> tuple[float, dict]:
    """The reference's equivalent capacitance of one pin and edge (pF): per side vector, the mean over the drives
    of the delay- and the transition-matching capacitor (EQUIVALENT says which enter), then the largest over the
    side vectors (the worst load the pin puts on its driver, the convention piecegrid writes: its docstrings say
    so, characterize.measure_pin_caps and sequential/pin_caps.py); and its figures (for notes and tolerances)."""
    rs = [r for r in results if r.probe.cell == cell and r.probe.pin == pin and r.probe.rising == rising]
    if not rs:
        raise RefError(f"{cell} {pin}: no pin-capacitance bench ran")
    sides = sorted({r.probe.side for r in rs})
    per_side = {sd: _mean(_pick(r) for r in rs if r.probe.side == sd) for sd in sides}
    value = max(per_side.values())
    drives = sorted({(r.driver, r.slew) for r in rs})                # one wire per driver in DRIVES
    per_drive = {d: _mean(_pick(r) for r in rs if (r.driver, r.slew) == d) for d in drives}
    return value, {"per_side": per_side, "per_drive": per_drive,
                   "by_delay": _mean(r.by_delay for r in rs), "by_transition": _mean(r.by_transition for r in rs),
                   "slews": sorted(r.transition * 1e9 for r in rs)}


EQUIVALENT = "delay"       # which matching capacitor is the value (pincap.py says why: "delay")


def _pick(r) -> float:
    if EQUIVALENT == "delay":
        return r.by_delay
    if EQUIVALENT == "transition":
        return r.by_transition
    return (r.by_delay + r.by_transition) / 2


def pincap_chain(probes: list[tuple[str, PC.Probe]], h: Header, pool: Pool, out_results: list,
                 notes: list[str]) -> list[Check]:
    results = PC.measure([p for _, p in probes], pool, h)
    out_results += results
    checks: list[Check] = []
    done = set()
    for key, p in probes:
        if (key, p.cell, p.pin) in done:
            continue
        done.add((key, p.cell, p.pin))
        rc, rfig = equivalent(results, p.cell, p.pin, True)
        fc, ffig = equivalent(results, p.cell, p.pin, False)
        for edge, v, fig in (("rise", rc, rfig), ("fall", fc, ffig)):
            drives = ", ".join(f"{d.removeprefix(PREFIX)} at {sl:g} ns {c * 1e3:.4f}" for (d, sl), c in
                               fig["per_drive"].items())
            sides = ", ".join(f"{sd} {c * 1e3:.4f}" for sd, c in fig["per_side"].items())
            notes.append(f"{p.cell.removeprefix(PREFIX)} {p.pin} {edge}: equivalent (delay-matching, worst side) "
                         f"{v * 1e3:.4f} fF; per drive {drives}; per side vector / state {sides}; the "
                         f"transition-matching capacitor {fig['by_transition'] * 1e3:.4f} fF "
                         f"({100 * (fig['by_transition'] - fig['by_delay']) / fig['by_delay']:+.1f} %); pin slews "
                         f"{fig['slews'][0] * 1e3:.0f}-{fig['slews'][-1] * 1e3:.0f} ps")
        for name, v, fig, other in (("rise_capacitance", rc, rfig, fc), ("fall_capacitance", fc, ffig, rc)):
            checks.append(Check("rise/fall_capacitance", p.cell, f"{p.pin} {name}", v,
                                _pin_float(p.cell, p.pin, name), unit=" pF", lib=key,
                                note=f"{'fall' if name.startswith('rise') else 'rise'} {other:.6g} pF; delay-matching "
                                     f"{fig['by_delay']:.6g}, transition-matching {fig['by_transition']:.6g} pF"))
        checks.append(Check("capacitance", p.cell, p.pin, (rc + fc) / 2, _pin_float(p.cell, p.pin, "capacitance"),
                            unit=" pF", lib=key))
    return checks


# ------------------------------------------------------------------ everything

def measure(sources: list[Source], jobs: int = 1, keep: Path | None = None) -> Reference:
    """All reference checks for the written libraries of `sources` (our ngspice runs, `jobs` processes at once)."""
    import time
    t0 = time.perf_counter()
    h = kit_header()
    pool = Pool(h.vdd, h.temp, jobs, keep)
    texts = {src.key: Path(src.library).read_text() for src in sources}
    libs = {src.key: Library(texts[src.key], str(src.library)) for src in sources}
    # truth tables and leakage of the combinational cells first: every chain needs their side vectors
    logics: dict[str, dict[str, CellLogic]] = {}
    for src in sources:
        if src.comb:
            full = [PREFIX + c for c in src.comb]
            deck, plans = logic_deck(full, h, src.netlist)
            res = pool([deck])
            logics[src.key] = {c: read_logic(c, plans[c], res, h, src.netlist) for c in full}
    all_logics = {c: lg for d in logics.values() for c, lg in d.items()}
    out: dict[str, list[Check]] = {}
    errors: list[BaseException] = []
    pincaps: list = []

    def chain(name, fn, *args):
        try:
            out[name] = fn(*args)
        except BaseException as exc:  # noqa: BLE001 - re-raised below
            errors.append(exc)

    def keyed(key, fn, *args):
        checks = fn(*args)
        for c in checks:
            c.lib = key
        return checks
    threads = [threading.Thread(target=chain, args=(f"comb {k}", keyed, k, comb_chain, libs[k], lg, h, pool))
               for k, lg in logics.items()]
    seqs = [(s, libs[src.key]) for src in sources for s in src.seq]
    if seqs:
        def seq_all():
            checks = seq_chain(seqs, h, pool)
            where = {s.cell: src.key for src in sources for s in src.seq}
            for c in checks:
                c.lib = where[c.cell]
            return checks
        threads.append(threading.Thread(target=chain, args=("seq", seq_all)))
    probes = pincap_probes(sources, libs, all_logics, h)
    notes: list[str] = []
    threads.append(threading.Thread(target=chain, args=("pincap", pincap_chain, probes, h, pool, pincaps, notes)))
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    if errors:
        raise errors[0]
    checks = [c for name in sorted(out) for c in out[name]]
    header = [f"{k}: {x}" for k, t in texts.items() for x in header_checks(t)]
    return Reference({src.key: Path(src.library) for src in sources}, checks, TOLERANCES, decks=pool.decks,
                     ngspice_seconds=pool.seconds, wall_seconds=time.perf_counter() - t0, log=list(pool.log),
                     header=header, pincap=pincaps, notes=notes)
