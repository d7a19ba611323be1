"""DELIBERATE TEST FAULTS in Liberty text: each function returns a faulted copy of a library's text (or of
measured tables) for the tests to check that `piecegrid verify` (piecegrid/verify.py) catches it by value.
Nothing here is used by the product; each function plants exactly the fault its name says, and raises if the
text does not hold what it would change.

The list the tests run on every cell of the CI sample (tests/test_faults.py, FIXED_LIST) is written there once.
"""

from __future__ import annotations

import re

import numpy as np

from piecegrid.errors import PiecegridError
from piecegrid.liberty.text import find_group, group_end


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


def timing_spans(text: str, cell: str) -> list[tuple[int, int]]:
    """Every timing group of a cell (default and `when` groups alike), in file order."""
    c0, c1 = find_group(text, r'cell \("' + re.escape(cell) + r'"\)')
    out, pos = [], c0
    while (m := re.compile(r"timing \(\)").search(text, pos, c1)):
        g1 = group_end(text, text.index("{", m.start()))
        out.append((m.start(), g1))
        pos = g1
    return out


def power_spans(text: str, cell: str) -> list[tuple[int, int]]:
    """Every internal_power group of a cell's outputs (those with a related_pin), in file order."""
    c0, c1 = find_group(text, r'cell \("' + re.escape(cell) + r'"\)')
    out, pos = [], c0
    while (m := re.compile(r"internal_power \(\)").search(text, pos, c1)):
        g1 = group_end(text, text.index("{", m.start()))
        if "related_pin" in text[m.start():g1]:
            out.append((m.start(), g1))
        pos = g1
    return out


def in_spans(text: str, spans, fn) -> str:
    """fn applied to the body of each span (spans must not overlap)."""
    for a, b in sorted(spans, reverse=True):
        text = text[:a] + fn(text[a:b]) + text[b:]
    return text


def _swap(body: str, a: str, b: str) -> str:
    body2 = body.replace(f"{a} (", "@@SWAP@@").replace(f"{b} (", f"{a} (").replace("@@SWAP@@", f"{b} (")
    if body2 == body:
        raise PiecegridError(f"no {a} / {b} to swap")
    return body2


# ------------------------------------------------------------------ the faults

def swap_rise_fall(body: str) -> str:
    """cell_rise <-> cell_fall and rise_transition <-> fall_transition in one timing group's text."""
    return _swap(_swap(body, "cell_rise", "cell_fall"), "rise_transition", "fall_transition")


def transpose(body: str, table: str) -> str:
    """The values of one table transposed (index_1 and index_2 kept): a writer that swaps the axes."""
    t0, t1 = find_group(body, re.escape(table) + r" \(")
    group = body[t0:t1]
    rows = re.findall(r'"([^"]*)"', group[group.index("values"):])
    matrix = np.array([[float(x) for x in r.split(",")] for r in rows])
    if matrix.shape[0] != matrix.shape[1] or matrix.shape[0] < 2:
        raise PiecegridError(f"{table}: only a square table can be transposed in place")
    for old, new in zip(rows, (", ".join(f"{v:.6g}" for v in r) for r in matrix.T)):
        group = group.replace(f'"{old}"', f'"@@{new}"', 1)
    return body[:t0] + group.replace('"@@', '"') + body[t1:]


def wrong_sense(body: str) -> str:
    """positive_unate <-> negative_unate in one timing group's text."""
    for a, b in (("negative_unate", "positive_unate"), ("positive_unate", "negative_unate")):
        if f"timing_sense : {a};" in body:
            return body.replace(f"timing_sense : {a};", f"timing_sense : {b};")
    raise PiecegridError("no unate timing_sense to swap")


def unit_off(text: str, which: str) -> str:
    """A unit off by 1000 in the library header: the time unit read as ps, or the capacitance unit as fF,
    every number left as it was."""
    if which == "time":
        new, n = re.subn(r'time_unit : "1ns";', 'time_unit : "1ps";', text)
    elif which == "capacitance":
        new, n = re.subn(r'capacitive_load_unit \(1, "pf"\);', 'capacitive_load_unit (1, "ff");', text)
    else:
        raise PiecegridError(f"unknown unit '{which}'")
    if n != 1:
        raise PiecegridError(f"the {which} unit was not found exactly once")
    return new


def swap_power(body: str) -> str:
    """rise_power <-> fall_power in one internal_power group's text."""
    return _swap(body, "rise_power", "fall_power")


def scale_power(body: str, factor: float = 1000.0) -> str:
    """Every value of one internal_power group x factor (energies written in fJ where pJ are meant)."""
    def scale(m):
        return '"' + ", ".join(f"{float(x) * factor:.6g}" for x in m.group(1).split(",")) + '"'
    out = re.sub(r'values \((.*?)\);', lambda m: re.sub(r'"([^"]*)"', scale, m.group(0)), body, flags=re.S)
    if out == body:
        raise PiecegridError("no values to scale")
    return out


def swap_setup_hold(text: str, cell: str, edge: str = "rising") -> str:
    """The cell's setup_<edge> and hold_<edge> timing types exchanged (a latch's are falling: against its
    enable's closing edge); OpenSTA reads the result without complaint."""
    a, b = find_group(text, r'cell\s*\(\s*"' + re.escape(cell) + r'"\s*\)\s*\{')
    body = text[a:b].replace(f"timing_type : setup_{edge};", "timing_type : @HOLD@;")
    body = body.replace(f"timing_type : hold_{edge};", f"timing_type : setup_{edge};").replace("@HOLD@", f"hold_{edge}")
    if body == text[a:b]:
        raise PiecegridError(f"{cell}: no setup_{edge}/hold_{edge} to swap")
    return text[:a] + body + text[b:]


def swap_clock_edge(text: str, cell: str) -> str:
    """The cell's clock -> Q timing_type rising_edge written as falling_edge (every number as it was)."""
    a, b = find_group(text, r'cell\s*\(\s*"' + re.escape(cell) + r'"\s*\)\s*\{')
    body, n = re.subn(r"timing_type : rising_edge;", "timing_type : falling_edge;", text[a:b])
    if n != 1:
        raise PiecegridError(f"{cell}: {n} rising_edge groups, want one")
    return text[:a] + body + text[b:]


def transposed(at):
    """Measured tables (characterize.ArcTables) with every table's values transposed, indices kept."""
    from piecegrid.characterize import ArcTables
    return ArcTables(at.arc, at.index_1, at.index_2, {t: np.asarray(v).T.copy() for t, v in at.values.items()})


# ------------------------------------------------------------------ reading a group's own text

def group_label(body: str) -> str:
    """The label `piecegrid verify` gives a timing or internal_power group, from its text."""
    pin = re.search(r'related_pin : "([^"]+)";', body).group(1)
    when = re.search(r'when : "([^"]+)";', body)
    sense = re.search(r"timing_sense : (\w+);", body)
    return pin, (sense.group(1) if sense else ""), (when.group(1) if when else "")
