"""Fill the SPICE deck templates beside this file.

cell.sp is the circuit (kit models, the cell's subckt, one PWL source per input,
one load per output) and a .control block; point_tran.sp / point_op.sp are the
bodies repeated in that block, one per point, each setting the sources' waveforms
and the loads with `alter` (alter_source.sp, alter_load.sp), so that the models
load once per process and a point costs a fraction of a second. `alter` changes
the elements in place; `alterparam` would need a `reset`, which re-reads the whole
deck, models included (0.011 s a point on nand2_1, 0.061 s on fa_1: about a fifth
of what a point costs).
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import templates

HERE = Path(__file__).parent
DECKS = ("cell.sp", "source.sp", "load.sp", "alter_source.sp", "alter_load.sp", "point_op.sp", "point_tran.sp",
         "charge.sp", "history_edge.sp")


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


def alters(waves: dict[str, list[tuple[float, float]]], loads: dict[str, float]) -> str:
    """alter commands: each input source's PWL (time, volts) breakpoints, each output's load (farads)."""
    return "".join([fill("alter_source.sp", pin=p, pwl=" ".join(f"{num(t)} {num(v)}" for t, v in pts))
                    for p, pts in waves.items()]
                   + [fill("alter_load.sp", pin=p, farads=num(c)) for p, c in loads.items()]).rstrip("\n")


def deck(circ: Circuit, bodies: list[str]) -> str:
    return fill(
        "cell.sp",
        cell=circ.cell, corner=circ.corner, npoints=len(bodies),
        models=circ.models, models_section=circ.models_section, netlist=circ.netlist,
        temperature=num(circ.temperature), reltol=num(circ.reltol), vdd=num(circ.vdd),
        sources="".join(fill("source.sp", pin=p) for p in circ.inputs).rstrip("\n"),
        loads="".join(fill("load.sp", pin=p) for p in circ.outputs).rstrip("\n"),
        ports=" ".join(circ.ports), subckt=circ.cell,
        points="\n".join(bodies),
    )
