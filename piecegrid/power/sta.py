"""OpenSTA's report_power on one instance, and the same figure from the library's own tables.

OpenSTA (power/Power.cc, 2025): an output's internal power is, per internal_power group,
mean(rise_power, fall_power) at (the related pin's slew, the load) x the output's toggle density x
the group's weight (the related pin's density x its Boolean-difference duty over the sum of those of
all groups); an input pin's is mean(rise_power, fall_power) at its slew x its density; leakage is the
`when` states weighted by their probability. With every input at density d and duty 0.5, `expected`
computes that from the Liberty as read back, so a report that agrees used the project's tables.
"""

from __future__ import annotations

import re
from itertools import product
from pathlib import Path

import numpy as np

from ..errors import PiecegridError
from ..liberty.reader import read_library
from ..logic import evaluate
from ..models.bilinear import lookup, lookup_1d
from ..proofs.one_cell import run_sta

HERE = Path(__file__).parent


def report_power(liberty: Path, cell: str, inputs: list[str], outputs: list[str], slew: float, load: float,
                 density: float) -> dict[str, float]:
    """{internal, switching, leakage, total} in W for one instance u1 of `cell`."""
    text = run_sta(HERE / "report_power.tcl", liberty, cell, inputs, outputs, "report_power",
                   slew=slew, load=load, density=density)
    m = re.search(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+u1\s*$", text, re.M)
    if not m:
        raise PiecegridError(f"OpenSTA report_power on {cell}: no line for u1")
    return dict(zip(("internal", "switching", "leakage", "total"), map(float, m.groups())))


def _diff_duty(func: str, inputs: list[str], pin: str) -> float:
    """P(the output depends on pin) with the other inputs equally likely."""
    others = [p for p in inputs if p != pin]
    hits = 0
    for bits in product((0, 1), repeat=len(others)):
        v = dict(zip(others, bits))
        hits += evaluate(func, {**v, pin: 0}) != evaluate(func, {**v, pin: 1})
    return hits / 2 ** len(others)


def expected(liberty: Path, cell: str, slew: float, load: float, density: float) -> dict[str, float]:
    """internal and leakage power (W) of one instance as OpenSTA's rules give them from this Liberty."""
    lib, cells = read_library(liberty)
    c = cells[cell]
    inputs = [p for p, a in c.pins.items() if a["direction"] == "input"]
    d_s = density * 1e9                                  # toggles per s
    internal = 0.0
    for g in c.power:
        if g.related_pin:
            continue
        e = np.mean([float(lookup(t.index_1, t.index_2, t.values, slew, 0.0)) if len(t.index_2) else
                     float(lookup_1d(t.index_1, t.values, slew)) for t in g.tables.values()])
        internal += e * 1e-12 * d_s
    for out, a in c.pins.items():
        if a["direction"] != "output":
            continue
        func = a["function"]
        duty = {p: _diff_duty(func, inputs, p) for p in inputs}
        d_out = sum(duty[p] for p in inputs) * d_s
        groups = [g for g in c.power if g.pin == out and g.related_pin]
        total = sum(duty[g.related_pin] for g in groups)
        for g in groups:
            e = np.mean([float(lookup(t.index_1, t.index_2, t.values, slew, load)) for t in g.tables.values()])
            internal += duty[g.related_pin] / total * e * 1e-12 * d_out
    leakage = np.mean(list(c.leakage.values())) * 1e-9
    return {"internal": internal, "leakage": leakage}
