"""Planted faults: prove that the library checks catch a wrong library by its values.

The library check: read a Liberty back (units honoured) and compare its
default timing groups' bilinear lookups with direct ngspice runs of the
unmodified cells, arc by arc and table by table, against the release tolerance.
Each plant function returns a faulted copy of a Liberty text (or of a netlist);
the caller runs the same check on the copy and on the original: the original
must pass and the copy must fail on the arc that carries the fault.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .characterize import TABLES
from .compare import RELEASE_TOLERANCE, rel_error
from .errors import PiecegridError
from .header import _unit_scale
from .liberty.reader import read_library
from .liberty.text import find_group, group_end
from .models.bilinear import lookup


@dataclass
class Finding:
    cell: str
    arc: str              # "A->Y negative_unate"
    table: str
    worst: float          # |relative error|
    slew: float           # where (ns)
    load: float           # (pF)
    value: float          # the library's value there (ns)
    reference: float      # ngspice's (ns)
    tolerance: float
    unit: str = "ns"      # of value and reference (power/check.py: pJ)

    @property
    def failed(self) -> bool:
        return self.worst > self.tolerance

    def line(self) -> str:
        return (f"{self.cell} {self.arc} {self.table}: library {self.value:.5g} {self.unit} vs ngspice "
                f"{self.reference:.5g} {self.unit} "
                f"at ({self.slew:g} ns, {self.load:g} pF): {100 * self.worst:.1f} % "
                f"{'>' if self.failed else '<='} {100 * self.tolerance:g} %")


def _scales(lib) -> tuple[float, float]:
    """(seconds per library time unit, farads per library capacitance unit)."""
    t = _unit_scale(str(lib["time_unit"]), "s")
    cap = lib["capacitive_load_unit"]
    c = float(cap[0]) * _unit_scale("1" + str(cap[1]).strip('"'), "f")
    return t, c


def check_library(path: Path, reference: dict, tolerance: float = RELEASE_TOLERANCE) -> list[Finding]:
    """reference: (cell, out, related_pin, sense) -> Evals of direct ngspice runs (ns, pF).

    One Finding per arc and table: its worst error. A group missing from the
    library is a fault in itself and raises.
    """
    lib, cells = read_library(path)
    ts, cs = _scales(lib)
    found = []
    for (cell, out, pin, sense), ev in reference.items():
        if cell not in cells:
            raise PiecegridError(f"{path.name}: cell {cell} is missing")
        groups = [g for g in cells[cell].arcs(out, pin, sense) if not g.when]
        if not groups:
            raise PiecegridError(f"{path.name}: {cell} has no {sense} timing group {pin}->{out}")
        g = groups[0]
        s_lib = ev.slew * 1e-9 / ts
        l_lib = ev.load * 1e-12 / cs
        for t in TABLES:
            tab = g.tables[t]
            pred = lookup(tab.index_1, tab.index_2, tab.values, s_lib, l_lib).astype(float) * ts / 1e-9
            e = np.abs(rel_error(pred, ev.values[t]))
            k = int(np.argmax(e))
            found.append(Finding(cell, f"{pin}->{out} {sense}", t, float(e[k]), float(ev.slew[k]),
                                 float(ev.load[k]), float(pred[k]), float(ev.values[t][k]), tolerance))
    return found


# ------------------------------------------------------------------ finding a group in Liberty text

def group_span(text: str, cell: str, out: str, head: str, accept, what: str) -> tuple[int, int]:
    """Where the first `head` group (e.g. "timing") of output pin `out` whose body `accept`s sits."""
    c0, c1 = find_group(text, r'cell \("' + re.escape(cell) + r'"\)')
    p0, p1 = find_group(text, r'pin \("' + re.escape(out) + r'"\)', c0, c1)
    pos = p0
    while True:
        m = re.compile(re.escape(head) + r" \(\)").search(text, pos, p1)
        if not m:
            raise PiecegridError(f"{cell}: no {what}")
        g1 = group_end(text, text.index("{", m.start()))
        if accept(text[m.start():g1]):
            return m.start(), g1
        pos = g1


def timing_span(text: str, cell: str, out: str, pin: str, sense: str | None = None) -> tuple[int, int]:
    """Where the default (no `when`) timing group of pin->out sits in a Liberty text."""
    return group_span(text, cell, out, "timing",
                      lambda body: (f'related_pin : "{pin}";' in body and "when :" not in body
                                    and (sense is None or f"timing_sense : {sense};" in body)),
                      f"default timing group {pin}->{out}")


def _in_group(text: str, span, fn) -> str:
    a, b = span
    return text[:a] + fn(text[a:b]) + text[b:]


# ------------------------------------------------------------------ the faults

def swap_rise_fall(text: str, cell: str, out: str, pin: str, sense: str) -> str:
    """cell_rise <-> cell_fall and rise_transition <-> fall_transition in one timing group."""
    def swap(body):
        body = body.replace("cell_rise (", "@CF@").replace("cell_fall (", "cell_rise (").replace("@CF@", "cell_fall (")
        return (body.replace("rise_transition (", "@FT@").replace("fall_transition (", "rise_transition (")
                .replace("@FT@", "fall_transition ("))
    return _in_group(text, timing_span(text, cell, out, pin, sense), swap)


def unit_off(text: str, which: str) -> str:
    """A unit off by 1000: the time unit read as ps, or the capacitance unit as fF."""
    if which == "time":
        new, n = re.subn(r'time_unit : "1ns";', 'time_unit : "1ps";', text)
    elif which == "capacitance":
        new, n = re.subn(r'capacitive_load_unit \(1, "pf"\);', 'capacitive_load_unit (1, "ff");', text)
    else:
        raise PiecegridError(f"unknown unit '{which}'")
    if n != 1:
        raise PiecegridError(f"the {which} unit was not found exactly once")
    return new


def wrong_sense(text: str, cell: str, out: str, pin: str, sense: str) -> str:
    other = "positive_unate" if sense == "negative_unate" else "negative_unate"
    return _in_group(text, timing_span(text, cell, out, pin, sense),
                     lambda body: body.replace(f"timing_sense : {sense};", f"timing_sense : {other};"))


def transpose_table(text: str, cell: str, out: str, pin: str, sense: str, table: str) -> str:
    """The fault of a writer that swaps index_1 and index_2: the values of one table transposed."""
    def tr(body):
        t0, t1 = find_group(body, re.escape(table) + r" \(")
        group = body[t0:t1]
        rows = re.findall(r'"([^"]*)"', group[group.index("values"):])
        matrix = np.array([[float(x) for x in r.split(",")] for r in rows])
        if matrix.shape[0] != matrix.shape[1]:
            raise PiecegridError("only a square table can be transposed in place")
        for old, new in zip(rows, (", ".join(f"{v:.6g}" for v in r) for r in matrix.T)):
            group = group.replace(f'"{old}"', f'"@@{new}"', 1)
        return body[:t0] + group.replace('"@@', '"') + body[t1:]
    return _in_group(text, timing_span(text, cell, out, pin, sense), tr)


def double_length(netlist_text: str, cell: str, device: str) -> str:
    """The cell's subckt with one transistor's channel length doubled."""
    lines = netlist_text.splitlines()
    inside, hits = False, 0
    for i, ln in enumerate(lines):
        w = ln.split()
        if w[:2] == [".subckt", cell]:
            inside = True
        elif inside and w and w[0].lower() == ".ends":
            inside = False
        elif inside and w and w[0] == device:
            m = re.search(r"\bl=([0-9.e+-]+)(u?)", ln)
            if not m:
                raise PiecegridError(f"{cell} {device}: no l= on its line")
            lines[i] = ln[:m.start()] + f"l={float(m.group(1)) * 2:g}{m.group(2)}" + ln[m.end():]
            hits += 1
    if hits != 1:
        raise PiecegridError(f"{cell}: device {device} found {hits} times")
    return "\n".join(lines) + "\n"


def device(netlist_text: str, cell: str, name: str) -> tuple[str, str, str, str]:
    """(drain, gate, source, model) of one transistor of a subckt."""
    inside = False
    for ln in netlist_text.splitlines():
        w = ln.split()
        if w[:2] == [".subckt", cell]:
            inside = True
        elif inside and w and w[0] == name:
            return w[1], w[2], w[3], w[5]
    raise PiecegridError(f"{cell}: no device {name}")
