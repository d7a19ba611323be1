"""What a setup or hold value in the library means, checked at transistor level.

For each of setup_rising and hold_rising, rise_constraint and fall_constraint, at the given
(clock slew, data slew) points: the library's value is read back from the written Liberty (OpenSTA's
bilinear lookup), D is moved at that value plus MARGIN_PS (must pass constraints.py's criterion: the
right value captured, CLK->Q within 10 % of the far-from-the-edge value) and at that value minus
MARGIN_PS (must fail it: the wrong value captured, or CLK->Q pushed out by more than 10 %).
"""

from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

from ..liberty.reader import read_library
from ..models.bilinear import lookup
from ..runner import Runner
from .constraints import CONSTRAINT_TABLES, Probe, bracket, passes, run_probes
from .liberty import timing_types

MARGIN_PS = 5.0


@dataclass
class Semantic:
    kind: str
    table: str
    clk_slew: float
    data_slew: float
    library: float               # the library's value (ns)
    reference: float             # CLK->Q with D far (ns)
    early: tuple                 # (passed, CLK->Q or None) with D moved at library + margin
    late: tuple                  # ... at library - margin

    @property
    def holds(self) -> bool:
        return self.early[0] and not self.late[0]


def check(runner: Runner, flop, liberty: Path, points: list[tuple[float, float]]) -> list[Semantic]:
    b = flop.bench
    cell = read_library(liberty)[1][flop.name]
    plan = []
    for kind, ttype in timing_types(b).items():
        tg = next(t for t in cell.timing if t.out == b.data and t.timing_type == ttype)
        for table in CONSTRAINT_TABLES:
            tab = tg.tables[table]
            for cs, ds in points:
                v = float(lookup(tab.index_1, tab.index_2, tab.values, cs, ds))
                rise = table == "rise_constraint"
                base = Probe(flop.name, kind, rise, cs, ds, 0.0, flop.constraint_load, flop.est(flop.constraint_load))
                far = bracket(b, kind, cs, ds, rise)[1]
                plan.append((kind, table, cs, ds, v, base, far))
    margin = MARGIN_PS * 1e-12 / b.ts
    probes = []
    for *_, v, base, far in plan:
        probes += [replace(base, offset=far), replace(base, offset=v + margin), replace(base, offset=v - margin)]
    caps = run_probes(runner, {flop.name: b}, probes, "constraint semantics")
    out = []
    for k, (kind, table, cs, ds, v, _, _) in enumerate(plan):
        far, early, late = caps[3 * k: 3 * k + 3]
        ref = far.delay
        out.append(Semantic(kind, table, cs, ds, v, ref, (passes(early, ref), early.delay),
                            (passes(late, ref), late.delay)))
    return out
