"""Fill the SPICE deck templates beside this file.

cell.sp is the circuit (kit models, the cell's subckt, one PWL source per input,
one load per output) and a .control block; point_tran.sp / point_op.sp are the
bodies repeated in that block, one per point, each changing .param values with
alterparam + reset so that the models load once per process (~5 s) and a point
costs a fraction of a second.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import templates

HERE = Path(__file__).parent
DECKS = ("cell.sp", "source.sp", "load.sp", "point_op.sp", "point_tran.sp", "charge.sp")


def template(name: str) -> str:
    return templates.read(HERE / name)


def fill(name: str, **values) -> str:
    return templates.fill(HERE / name, **values)


def templates_digest_text() -> str:
    """All template texts, for cache keys: a changed deck must not reuse old results."""
    return "".join(template(n) for n in DECKS)


def num(x: float) -> str:
    return f"{x:.9g}"


@dataclass(frozen=True)
class Circuit:
    """What the deck needs of a cell at a corner."""
    cell: str                 # full subckt name
    ports: tuple[str, ...]    # subckt port order
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    netlist: Path             # file holding the subckt (only it is included)
    corner: str
    models: Path
    models_section: str
    vdd: float
    temperature: float
    reltol: float = 1e-5
    t1: float = 50e-12        # start of the first edge, s

    def deck_text(self, bodies: list[str]) -> str:
        """The whole deck: this circuit and the point bodies (a sequential cell's circuit has its own)."""
        return deck(self, bodies)


def alters(values: dict[str, float]) -> str:
    return "\n".join(f"alterparam {k}={num(v)}" for k, v in values.items())


def deck(circ: Circuit, bodies: list[str]) -> str:
    params = " ".join([f"v0_{p}=0 v1_{p}=0" for p in circ.inputs] + [f"cl_{p}=1e-15" for p in circ.outputs])
    return fill(
        "cell.sp",
        cell=circ.cell, corner=circ.corner, npoints=len(bodies),
        models=circ.models, models_section=circ.models_section, netlist=circ.netlist,
        temperature=num(circ.temperature), reltol=num(circ.reltol), vdd=num(circ.vdd), t1=num(circ.t1),
        params=".param " + params,
        sources="".join(fill("source.sp", pin=p) for p in circ.inputs).rstrip("\n"),
        loads="".join(fill("load.sp", pin=p) for p in circ.outputs).rstrip("\n"),
        ports=" ".join(circ.ports), subckt=circ.cell,
        points="\n".join(bodies),
    )
