"""Characterisation procedures for a set of cells at one corner, phase by phase.

Each phase runs the points of every cell together so the pool stays full:
  1. truth tables (DC runs)            -> functions, arcs, side vectors
  2. max_capacitance search            -> per output, where the transition reaches max_transition
  3. input pin capacitance             -> charge drawn by each input up to its delay threshold, each edge
                                          on its own (all side vectors, worst kept)
  4. input pin energy and leakage      -> input pins' internal_power, leakage_power per state
  5. table points of the grids asked   -> cell_rise, cell_fall, rise_transition, fall_transition,
                                          and from the same runs rise_power / fall_power
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit
from .errors import MeasurementError, PiecegridError
from .grid import Grid, round_sig, LOAD_MIN, SLEW_MIN
from .header import Header, read_header
from .logic import Arc, TruthTable, arcs as find_arcs, function
from .measure import Measurer, Point, PointResult, read_levels, run_points, truth_table_tasks
from .power import internal, leakage
from .runner import Runner
from .spice import parallel
from .spice.deck import Circuit
from .sequential.bench import FlopCircuit

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")     # internal_power, from the same points as TABLES
PIN_CAP_SLEW_NS = 0.1          # input ramp (slew thresholds) of pin capacitance runs. A pin's equivalent
                               # capacitance grows with its input slew (dfxtp_1 D rise 1.488 fF at 0.02 ns,
                               # 1.570 at 0.1 ns: the Miller charge of a slower edge); pins in a routed design
                               # see 50-273 ps (tests/cases/gcd_slice's setup path, median about 105 ps), so the
                               # value is taken at 0.1 ns. At 0.03 ns (tried 2026-12-17) that path's OpenSTA
                               # arrival went from -4.76 to -5.04 % of ngspice's
PIN_CAP_LOAD_PF = 0.005        # load on the output meanwhile (about a fanout of 2)
SEARCH_LOADS_PF = (0.05, 0.2)  # first two loads of the max_capacitance secant search
SEARCH_TOL = 0.002             # relative: stop when the transition is this close to max_transition


@dataclass
class CellData:
    name: str                              # full cell name
    circ: Circuit
    measurer: Measurer
    area: float
    table: TruthTable | None = None
    functions: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)
    max_capacitance: dict = field(default_factory=dict)       # output -> library cap units
    est: dict = field(default_factory=dict)                   # output -> (a, k, c): transition ~ max(a + k*load, c*slew)
    pin_caps: dict = field(default_factory=dict)              # input -> {capacitance, rise_, fall_}
    pin_cap_vectors: dict = field(default_factory=dict)       # input -> worst vectors (rise, fall)
    pin_power: dict = field(default_factory=dict)             # input -> internal.PinPower (pins with a quiet vector)
    leakage: list = field(default_factory=list)               # leakage.Leakage per input vector
    footprint: tuple = ()                                     # (cell_footprint, its source): kit.cell_footprint

    def arcs_of(self, out: str) -> list[Arc]:
        return [a for a in self.arcs if a.out == out]


@dataclass
class ArcTables:
    """The four tables of one arc (one side vector) on one grid."""
    arc: Arc
    index_1: np.ndarray
    index_2: np.ndarray
    values: dict                            # table name -> array (len(index_1), len(index_2))
    per_table: dict | None = None           # table name -> (index_1, index_2) where a table has its own
    note: str = ""                          # a comment written in the timing group (e.g. its certificate)

    def indices(self, table: str) -> tuple[np.ndarray, np.ndarray]:
        """The index_1/index_2 of one table (Liberty allows them per table, overriding the template)."""
        if self.per_table and table in self.per_table:
            return self.per_table[table]
        return self.index_1, self.index_2

    @property
    def mean_delay(self) -> float:
        return float(np.mean(self.values["cell_rise"]) + np.mean(self.values["cell_fall"])) / 2


@dataclass
class Study:
    """Everything measured for a corner; the runner's counters say what it cost."""
    corner: str
    header: Header
    cells: dict                              # full name -> CellData
    runner: Runner


def set_tag(corner: str, kind: str) -> str:
    """A study set's name in files: the corner, with _<kind> for a netlist kind other than plain."""
    return corner + ("" if kind == "plain" else f"_{kind}")


def refuse(cell: str, corner: str) -> kit.LefMacro:
    """Refuse, before anything runs, a cell the Characterizer cannot time (kit.refuse_untimed, and
    the sequential cells piecegrid.sequential does not do yet); its LEF macro otherwise. A tie cell (no input) is taken: function, no arcs."""
    lef = kit.refuse_untimed(cell, corner)
    if lef.clocks:
        from .sequential import supported
        supported(kit.full_name(cell), lef, corner)      # refuses, naming the cell, the kinds not done yet
    elif state := kit.state_group(cell, corner):
        raise PiecegridError(f"{lef.name} is sequential (a {state} group in the kit's "
                             f"Liberty, no clock pin in its LEF): not supported yet")
    return lef


def is_tie(cd: "CellData") -> bool:
    """A tie cell: outputs held by the cell itself (no input), so no arc, no table, no max_capacitance."""
    return not cd.circ.inputs


class Characterizer:
    def __init__(self, cells: list[str], corner: str, runner: Runner,
                 netlist: Path | None = None, header_liberty: Path | None = None, kind: str = "plain"):
        self.corner = kit.corner(corner)
        self.kind = kind          # netlist kind: "plain" (the kit's netlists) or "extracted" (Magic)
        self.netlist = Path(netlist) if netlist is not None else None    # the subckts' file (None: the kit's)
        for c in cells:      # fill/decap/tap/diode, tri-state and sequential cells: refused before anything runs
            refuse(c, corner)
        self.header = read_header(header_liberty or kit.shipped_liberty(corner))
        if not self.header.max_transition > SLEW_MIN * 1e-9 / self.header.time_s:
            raise PiecegridError(f"Liberty header {self.header.source}: default_max_transition "
                                 f"{self.header.max_transition:g} is not above the first index_1 value "
                                 f"({SLEW_MIN:g} ns)")
        self.runner = runner
        self.ts, self.cf = self.header.time_s, self.header.cap_f
        kit.require_tool("ngspice")
        self.cells: dict[str, CellData] = {}
        self.flops: dict = {}          # sequential cells (piecegrid.sequential measures them)
        for c in cells:
            sub = kit.subckt(c, netlist)
            lef = kit.lef_macro(c)
            for p in lef.inputs + lef.outputs:
                if p not in sub.ports:
                    raise PiecegridError(f"netlist {sub.source}: {sub.name} lacks pin {p} that the LEF declares")
            extra = [p for p in sub.ports if p not in kit.POWER_PINS and p not in lef.inputs + lef.outputs]
            if extra:        # e.g. KAPWR, LOWLVPWR: a second supply the decks do not drive
                raise PiecegridError(f"{sub.name}: supply pin {', '.join(extra)} besides VPWR/VGND/VPB/VNB: "
                                     f"not supported yet")
            kind = FlopCircuit if lef.clocks else Circuit
            text = parallel.deck_text(sub.text)      # one small file per cell, not the kit's 1 MB netlist
            circ = kind(cell=sub.name, ports=sub.ports, inputs=lef.inputs, outputs=lef.outputs,
                        netlist=kit.content_file("piecegrid-netlists", sub.name, ".sp", text), corner=self.corner.name,
                        models=kit.models_for(self.corner.models, kit.devices(sub.text)),
                        models_section=self.corner.models, vdd=self.header.nom_voltage,
                        temperature=self.header.nom_temperature)
            if lef.clocks:
                from .sequential.flop import FlopData
                self.flops[sub.name] = FlopData.of(sub, lef, circ, self.header)
                self.flops[sub.name].footprint = kit.cell_footprint(sub.name, self.corner.name)
            else:
                self.cells[sub.name] = CellData(sub.name, circ, Measurer(circ, self.header, text), lef.area,
                                                footprint=kit.cell_footprint(sub.name, self.corner.name))

    @property
    def tag(self) -> str:
        """Corner and netlist kind, as in file names: tt, ss_extracted, ..."""
        return set_tag(self.corner.name, self.kind)

    # -------------------------------------------------------------- units
    def ns(self, x: float) -> float:
        return x * 1e-9 / self.ts

    def pf(self, x: float) -> float:
        return x * 1e-12 / self.cf

    def measurers(self) -> dict:
        return {name: cd.measurer for name, cd in self.cells.items()}

    # -------------------------------------------------------------- phase 1
    def derive_logic(self) -> None:
        jobs, owners = [], []
        for cd in self.cells.values():
            vecs, tasks = truth_table_tasks(cd.measurer)
            jobs += tasks
            owners += [(cd, v) for v in vecs]
        raws = self.runner.run(jobs, "truth tables")
        cols: dict[str, dict[str, list]] = {}
        for (cd, vec), raw in zip(owners, raws):
            levels = read_levels(cd.measurer, vec, raw)
            for o, lv in levels.items():
                cols.setdefault(cd.name, {}).setdefault(o, []).append(lv)
        for cd in self.cells.values():
            outs = {o: tuple(bits) for o, bits in cols[cd.name].items()}
            cd.table = TruthTable(cd.circ.inputs, outs)
            cd.measurer.table = cd.table
            cd.functions = {o: function(cd.circ.inputs, bits) for o, bits in outs.items()}
            cd.arcs = find_arcs(cd.name, cd.table)
            for o in cd.circ.outputs:
                if not cd.arcs_of(o) and not is_tie(cd):
                    raise MeasurementError(f"{cd.name}: output {o} does not depend on any input (DC runs)")

    # -------------------------------------------------------------- phase 2
    def _first_est(self, load: float) -> float:
        # a guess (5 kohm drive) that measure.py corrects per point where it was off
        return self.ns(0.01) + 5e3 * load * self.cf / self.ts

    def find_max_capacitance(self) -> None:
        """Per output: the load at which the worst output transition reaches max_transition."""
        target = self.header.max_transition
        slews = (self.ns(SLEW_MIN), target)
        state = {}   # (cell, out) -> list of (load, worst transition); a tie cell's outputs have none
        for cd in self.cells.values():
            for o in cd.circ.outputs:
                if cd.arcs_of(o):
                    state[(cd.name, o)] = []
        # probe: how much a slow input alone slows each output (sets time steps later)
        probe = [Point(a, target, self.pf(LOAD_MIN), self.pf(LOAD_MIN), self.ns(0.02))
                 for cd in self.cells.values() for a in cd.arcs]
        slow: dict[tuple, float] = {}
        for r in run_points(self.runner, self.measurers(), probe, "slow-input probe"):
            key = (r.point.arc.cell, r.point.arc.out)
            tr = min(r.rise_in.transition, r.fall_in.transition)
            slow[key] = min(slow.get(key, tr), tr)
        loads = {k: self.pf(SEARCH_LOADS_PF[0]) for k in state}
        samples: dict[tuple, list] = {k: [] for k in state}

        def guess(cname, o, load):
            # after the first load, extrapolate the fastest edge's transition from what was measured
            pts = samples[(cname, o)]
            if not pts:
                return self._first_est(load)
            l0, t0 = pts[0]
            return max(self.ns(0.003), 0.8 * t0 * load / l0)
        for rnd in range(12):
            if not loads:
                break
            points, owner = [], []
            for (cname, o), load in loads.items():
                for arc in self.cells[cname].arcs_of(o):
                    for s in slews:
                        points.append(Point(arc, s, load, self.pf(LOAD_MIN), guess(cname, o, load)))
                        owner.append((cname, o))
            names = [f"{kit.short_name(c)}.{o}" for c, o in loads]
            # a progress line, not a list: a netlist's 60 outputs would wrap every redraw
            which = ", ".join(names[:4]) + (f", ... {len(names) - 4} more" if len(names) > 4 else "")
            results = run_points(self.runner, self.measurers(), points,
                                 f"max_capacitance search, round {rnd + 1} ({len(loads)} outputs: {which})")
            worst: dict[tuple, float] = {}
            for key, r in zip(owner, results):
                tr = max(r.rise_in.transition, r.fall_in.transition)
                worst[key] = max(worst.get(key, 0.0), tr)
                if r.point.slew == slews[0]:
                    samples[key].append((r.point.load, min(r.rise_in.transition, r.fall_in.transition)))
            nxt = {}
            for key, load in loads.items():
                hist = state[key]
                hist.append((load, worst[key]))
                if abs(worst[key] - target) <= SEARCH_TOL * target:
                    self.cells[key[0]].max_capacitance[key[1]] = float(round_sig(load))
                    continue
                if len(hist) == 1:
                    nxt[key] = self.pf(SEARCH_LOADS_PF[1])
                    continue
                (l0, t0), (l1, t1) = hist[-2], hist[-1]
                slope = (t1 - t0) / (l1 - l0)
                if slope <= 0:
                    raise MeasurementError(f"{key[0]} output {key[1]}: transition does not grow with load "
                                           f"({t0:g} at {l0:g}, {t1:g} at {l1:g})")
                nxt[key] = max(self.pf(LOAD_MIN) * 2, l1 + (target - t1) / slope)
            loads = nxt
        if loads:
            raise MeasurementError(f"max_capacitance search did not converge for {sorted(loads)}")
        for (cname, o), pts in samples.items():
            x = np.array([p[0] for p in pts])
            y = np.array([p[1] for p in pts])
            k, a = np.polyfit(x, y, 1)
            self.cells[cname].est[o] = (max(float(a), self.ns(0.003)), max(float(k), 1e-9),
                                        slow[(cname, o)] / target)

    def estimate(self, cd: CellData, out: str, load: float, slew: float) -> float:
        """Expected output transition: sets the time step; a slow input slows the output too."""
        a, k, c = cd.est[out]
        return max(self.ns(0.003), 0.9 * (a + k * load), 0.9 * c * slew)

    # -------------------------------------------------------------- phase 3
    def pin_cap_points(self, arcs: list[Arc]) -> list[Point]:
        """One charge point per arc: the input source's charge over each whole edge."""
        load, slew = self.pf(PIN_CAP_LOAD_PF), self.ns(PIN_CAP_SLEW_NS)
        return [Point(arc, slew, load, self.pf(LOAD_MIN), self.estimate(self.cells[arc.cell], arc.out, load, slew),
                      charge=True) for arc in arcs]

    def measure_pin_caps(self) -> None:
        """rise_capacitance: the charge the input's source delivers while the input RISES from the start of its
        ramp to its delay threshold (the header's input_threshold_pct_rise, 50 % in the kit), over the volts it
        swings there; fall_capacitance the same on the FALLING edge; each edge in its own transient from the DC
        state (point_tran.sp), at PIN_CAP_SLEW_NS and PIN_CAP_LOAD_PF, the worst side vector kept.
        What the number is for defines it: a delay calculator (OpenSTA) loads the net's driver with the
        receivers' pin capacitance, rise_capacitance on the net's rising edge and fall_capacitance on its
        falling one (Liberty pin group; `capacitance` then moves nothing there), and times the driver to its
        delay threshold. The charge that brings the pin to that threshold, over the volts, is the linear
        capacitor that costs the driver the same delay: measured against buf_1 and buf_2 driving the real
        pins at transistor level (tests/reference/pincap.py, an independent bench), within -2.4 to +0.9 % on
        nand2_1, fa_1, dfxtp_1 and dlxtp_1 pins, both edges, four drives (docs/method.md, "What `make study` does",
        3). The other windows tried were further off: between the slew thresholds -7.6 to +13.1 %, the
        whole ramp -10.8 to +14.4 %, the whole edge (DC state to DC state, the same charge either way, so
        rise and fall were equal but for unsettled nodes) +4.4 to +37.3 %.
        capacitance: (rise + fall) / 2, what the kit writes on every one of its 1311 tt input pins that carry
        all three (within one unit of the printed sixth decimal in pF, 1307 to rounding; counted by
        tests/test_minmax.py::test_kit_capacitance_is_the_mean_of_rise_and_fall)."""
        points = self.pin_cap_points([arc for cd in self.cells.values() for arc in cd.arcs])
        results = run_points(self.runner, self.measurers(), points, "pin capacitance")
        for r in results:
            cd = self.cells[r.point.arc.cell]
            pin = r.point.arc.pin
            caps = cd.pin_caps.setdefault(pin, {"rise_capacitance": 0.0, "fall_capacitance": 0.0})
            vec = cd.pin_cap_vectors.setdefault(pin, {})
            for name, edge in (("rise_capacitance", r.rise_in), ("fall_capacitance", r.fall_in)):
                if edge.charge_cap > caps[name]:
                    caps[name] = edge.charge_cap
                    vec[name] = r.point.arc.when or "-"
        for cd in self.cells.values():
            for pin in cd.circ.inputs:
                if pin not in cd.pin_caps:
                    raise MeasurementError(f"{cd.name}: input {pin} has no arc, so no capacitance was measured")
                caps = cd.pin_caps[pin]
                caps["capacitance"] = 0.5 * (caps["rise_capacitance"] + caps["fall_capacitance"])

    def measure_power(self) -> None:
        """Input pins' own energy (where a toggle can leave every output still) and leakage per state."""
        cells = list(self.cells.values())
        internal.measure_pins(self.runner, cells, internal.pin_slews(self.ns, self.header.max_transition),
                              self.pf(LOAD_MIN))
        leakage.measure(self.runner, cells)

    def characterize(self) -> Study:
        self.derive_logic()
        self.find_max_capacitance()
        self.measure_pin_caps()
        self.measure_power()
        return Study(self.corner.name, self.header, self.cells, self.runner)

    # -------------------------------------------------------------- phase 4
    def grid_indices(self, cd: CellData, out: str, grid: Grid) -> tuple[np.ndarray, np.ndarray]:
        return (grid.index_1(self.ns(SLEW_MIN), self.header.max_transition),
                grid.index_2(self.pf(LOAD_MIN), cd.max_capacitance[out]))

    def points_at(self, arcs: list[Arc], slews, loads) -> list[Point]:
        pts = []
        for arc in arcs:
            cd = self.cells[arc.cell]
            for s in slews:
                for ld in loads:
                    pts.append(Point(arc, float(s), float(ld), self.pf(LOAD_MIN), self.estimate(cd, arc.out, float(ld), float(s))))
        return pts

    def measure_points(self, points: list[Point], title: str) -> list[PointResult]:
        return run_points(self.runner, self.measurers(), points, title)

    def tables(self, grids: list[Grid], keep=None) -> dict[Grid, list[ArcTables]]:
        """Tables of every arc (every side vector) of every cell on each grid; `keep(arc)` may narrow them."""
        plan = []
        for g in grids:
            for cd in self.cells.values():
                for arc in cd.arcs:
                    if keep is not None and not keep(arc):
                        continue
                    i1, i2 = self.grid_indices(cd, arc.out, g)
                    plan.append((g, arc, i1, i2))
        points = []
        for g, arc, i1, i2 in plan:
            points += self.points_at([arc], i1, i2)
        results = iter(self.measure_points(points, "table points"))
        out: dict[Grid, list[ArcTables]] = {g: [] for g in grids}
        for g, arc, i1, i2 in plan:
            vals = {t: np.empty((len(i1), len(i2))) for t in TABLES + POWER_TABLES}
            for a in range(len(i1)):
                for b in range(len(i2)):
                    r = next(results)
                    rise, fall = r.edge_out(True), r.edge_out(False)
                    vals["cell_rise"][a, b] = rise.delay
                    vals["cell_fall"][a, b] = fall.delay
                    vals["rise_transition"][a, b] = rise.transition
                    vals["fall_transition"][a, b] = fall.transition
                    vals["rise_power"][a, b] = internal.arc_energy(self.cells[arc.cell], r, True)
                    vals["fall_power"][a, b] = internal.arc_energy(self.cells[arc.cell], r, False)
            out[g].append(ArcTables(arc, i1, i2, vals))
        return out


def group_arcs(tables: list[ArcTables]) -> dict[tuple, list[ArcTables]]:
    """(cell, out, related_pin, sense) -> its side-vector tables, worst (largest mean delay) first."""
    groups: dict[tuple, list[ArcTables]] = {}
    for t in tables:
        groups.setdefault((t.arc.cell, t.arc.out, t.arc.pin, t.arc.sense), []).append(t)
    for k in groups:
        groups[k].sort(key=lambda t: -t.mean_delay)
    return groups
