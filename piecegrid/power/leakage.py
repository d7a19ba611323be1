"""Leakage power per input vector: a DC run of every state, VDD x the current from VPWR and VPB.

VGND and VNB sit at 0 V and deliver no power, so VDD x (I(VPWR) + I(VPB)) is all the power a
cell draws from its supply pins in that state; VPB (the n-well) carries the PMOS drain-to-well
current. Each state becomes a `leakage_power` group with `when`; `cell_leakage_power` is their
mean (the kit's own rule: its cell_leakage_power is the mean of its states, and OpenSTA with
every input at duty 0.5 reports that mean).
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import cache as cachemod
from .. import templates
from ..errors import MeasurementError
from ..logic import vectors
from ..measure import Measurer, read_levels
from ..runner import Runner, Task
from ..spice import deck as decks

HERE = Path(__file__).parent
GMIN = 1e-18          # S; the states' leakage moves < 0.1 % between 1e-18 and 1e-20 (docs/sequential-and-power.md, "Power")


@dataclass
class Leakage:
    when: str
    value: float           # leakage_power_unit
    vpwr: float            # of which from VPWR
    vpb: float             # of which from VPB (n-well)


def when(assign: dict[str, int]) -> str:
    return "&".join(p if v else "!" + p for p, v in assign.items())


def task(m: Measurer, assign: dict[str, int], gmin: float = GMIN) -> Task:
    outs = m.circ.outputs
    fixed = dict(alters=decks.alters(m.waves(assign, None), {}), gmin=decks.num(gmin),
                 lets="\n".join(f"let o_{o} = v({o})" for o in outs),
                 echoes=" ".join(f"{o}=$&o_{o}" for o in outs))
    key = cachemod.key(m.base_key, "leakage", templates.read(HERE / "leakage.sp"), fixed)
    label = f"{m.circ.cell} leakage at " + (when(assign) or "-")
    return Task(m.circ, key, lambda i: templates.fill(HERE / "leakage.sp", id=i, **fixed), label)


def read(m: Measurer, assign: dict[str, int], raw: dict, expect: dict[str, int] | None) -> Leakage:
    """One state's leakage; its outputs must sit at the truth table's levels (else the run is wrong)."""
    label = f"{m.circ.cell} leakage at {when(assign) or '-'}"
    if raw.get("vpwr") is None or raw.get("vpb") is None:
        raise MeasurementError(f"{label}: ngspice gave no supply current")
    levels = read_levels(m, assign, raw)
    if expect is not None and levels != expect:
        raise MeasurementError(f"{label}: outputs {levels}, the truth table says {expect}")
    unit = m.h.power_w
    vpwr, vpb = raw["vpwr"] * m.vdd / unit, raw["vpb"] * m.vdd / unit
    return Leakage(when(assign), vpwr + vpb, vpwr, vpb)


def measure(runner: Runner, cells: list, gmin: float = GMIN) -> None:
    """Every state of every cell (CellData with .table), into cd.leakage: [Leakage] in vector order."""
    jobs, owners = [], []
    for cd in cells:
        for v in vectors(cd.circ.inputs):
            jobs.append(task(cd.measurer, v, gmin))
            owners.append((cd, v))
    raws = runner.run(jobs, "leakage")
    for cd in cells:
        cd.leakage = []
    for (cd, v), raw in zip(owners, raws):
        expect = {o: cd.table.value(o, v) for o in cd.circ.outputs} if cd.table else None
        cd.leakage.append(read(cd.measurer, v, raw, expect))


def cell_leakage(states: list[Leakage]) -> float:
    return sum(s.value for s in states) / len(states)
