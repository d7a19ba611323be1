"""Reading a written Liberty for the reference: attributes, tables, our own bilinear interpolation and our own
evaluation of Liberty Boolean expressions.

Parsing uses the `liberty-parser` package (parse_liberty); everything after parsing (which group is which
entry, how a table is looked up, what a `function` means) is this file's own reading of the Liberty reference
manual (Liberty Reference Manual, "Pin group" / "timing group" / "Boolean expressions").
"""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from functools import cached_property

import numpy as np
from liberty.parser import parse_liberty

from .spice import PREFIX, RefError


def _s(value) -> str:
    return str(value).strip().strip('"')


def _f(value, where: str) -> float:
    try:
        return float(_s(value))
    except ValueError:
        raise RefError(f"{where}: '{value}' is not a number") from None


@dataclass
class Table:
    index_1: np.ndarray
    index_2: np.ndarray | None
    values: np.ndarray
    where: str

    def at(self, x: float, y: float | None = None) -> float:
        """Bilinear interpolation inside the table's index range; a point outside raises (no extrapolation)."""
        return interpolate(self, x, y)


def interpolate(t: Table, x: float, y: float | None = None) -> float:
    def bracket(axis: np.ndarray, v: float, name: str) -> tuple[int, float]:
        if not axis[0] - 1e-12 <= v <= axis[-1] + 1e-12:
            raise RefError(f"{t.where}: {name} {v:g} outside the table's index [{axis[0]:g}, {axis[-1]:g}]")
        if len(axis) == 1:
            return 0, 0.0
        i = int(np.clip(np.searchsorted(axis, v) - 1, 0, len(axis) - 2))
        return i, (v - axis[i]) / (axis[i + 1] - axis[i])

    i, u = bracket(t.index_1, x, "index_1")
    if t.index_2 is None:
        v = t.values.reshape(-1)
        return float(v[i] if len(v) == 1 else v[i] * (1 - u) + v[i + 1] * u)
    if y is None:
        raise RefError(f"{t.where}: a 2-D table needs two coordinates")
    j, w = bracket(t.index_2, y, "index_2")
    z = t.values.reshape(len(t.index_1), len(t.index_2))
    i1, j1 = min(i + 1, len(t.index_1) - 1), min(j + 1, len(t.index_2) - 1)
    return float(z[i, j] * (1 - u) * (1 - w) + z[i1, j] * u * (1 - w) + z[i, j1] * (1 - u) * w + z[i1, j1] * u * w)


class Library:
    """The written Liberty text, read for the reference."""

    def __init__(self, text: str, name: str = "library"):
        self.text = text
        self.name = name
        try:
            self.root = parse_liberty(text)
        except Exception as exc:  # noqa: BLE001 - any parse failure is a failed check, named
            raise RefError(f"{name}: liberty-parser cannot read it: {exc}") from None

    def attr(self, key: str) -> str:
        value = self.root.get(key)
        if value is None:
            raise RefError(f"{self.name}: no library attribute '{key}'")
        return _s(value)

    def cell(self, cell: str) -> "Cell":
        full = cell if cell.startswith(PREFIX) else PREFIX + cell
        for g in self.root.get_groups("cell"):
            if _s(g.args[0]) == full:
                return Cell(g, full, self.name)
        raise RefError(f"{self.name}: no cell {full}")


class Cell:
    def __init__(self, group, name: str, lib: str):
        self.g = group
        self.name = name
        self.where = f"{lib}: {name}"

    def pin(self, pin: str):
        for g in self.g.get_groups("pin"):
            if _s(g.args[0]) == pin:
                return g
        raise RefError(f"{self.where}: no pin {pin}")

    def pin_attr(self, pin: str, key: str) -> str:
        v = self.pin(pin).get(key)
        if v is None:
            raise RefError(f"{self.where}: pin {pin} has no '{key}'")
        return _s(v)

    def pin_float(self, pin: str, key: str) -> float:
        return _f(self.pin_attr(pin, key), f"{self.where} pin {pin} {key}")

    def attr(self, key: str) -> str:
        v = self.g.get(key)
        if v is None:
            raise RefError(f"{self.where}: no '{key}'")
        return _s(v)

    def group(self, name: str):
        gs = self.g.get_groups(name)
        if len(gs) != 1:
            raise RefError(f"{self.where}: {len(gs)} '{name}' groups, want 1")
        return gs[0]

    def leakage(self) -> dict[str, float]:
        out = {}
        for g in self.g.get_groups("leakage_power"):
            when = _s(g.get("when")) if g.get("when") is not None else ""
            if when in out:
                raise RefError(f"{self.where}: two leakage_power groups when '{when}'")
            out[when] = _f(g.get("value"), f"{self.where} leakage_power when '{when}'")
        return out

    def timings(self, pin: str, related: str, timing_type: str | None = None, when: str | None = None,
                sense: str | None = None) -> list:
        """The timing groups on `pin` related to `related` of that type, `when` ("" = without; None: any) and
        timing_sense (None: any)."""
        found = []
        for g in self.pin(pin).get_groups("timing"):
            if _s(g.get("related_pin")) != related:
                continue
            tt = _s(g.get("timing_type")) if g.get("timing_type") is not None else "combinational"
            if timing_type is not None and tt != timing_type:
                continue
            w = _s(g.get("when")) if g.get("when") is not None else ""
            if when is not None and w != when:
                continue
            if sense is not None and (g.get("timing_sense") is None or _s(g.get("timing_sense")) != sense):
                continue
            found.append(g)
        return found

    def timing(self, pin: str, related: str, timing_type: str | None = None, when: str | None = None,
               sense: str | None = None):
        """The one timing group on `pin` related to `related` of that type, `when` ("" = the one without) and
        sense (None: any; an arc with one group a sense, as fa_1 SUM<-A, needs it)."""
        found = self.timings(pin, related, timing_type, when, sense)
        if len(found) != 1:
            raise RefError(f"{self.where}: {len(found)} timing groups on {pin} related {related} type "
                           f"{timing_type} when '{when}' sense {sense}, want 1")
        return found[0]

    def senses(self, pin: str, related: str) -> list[str]:
        """The timing_sense of every combinational timing group without `when` on `pin` related to `related`
        (sorted, each once)."""
        gs = self.timings(pin, related, "combinational", "")
        if not gs:
            raise RefError(f"{self.where}: no timing group on {pin} related {related}")
        out = set()
        for g in gs:
            if g.get("timing_sense") is None:
                raise RefError(f"{self.where}: timing {pin}<-{related} has no timing_sense")
            out.add(_s(g.get("timing_sense")))
        return sorted(out)

    def attr_of_timing(self, pin: str, related: str, key: str, timing_type: str | None = None) -> str:
        g = self.timing(pin, related, timing_type, "")
        if g.get(key) is None:
            raise RefError(f"{self.where}: timing {pin}<-{related} has no '{key}'")
        return _s(g.get(key))

    def timing_whens(self, pin: str, related: str, sense: str | None = None) -> list[str]:
        return [_s(g.get("when")) for g in self.timings(pin, related, None, None, sense) if g.get("when") is not None]

    def power(self, pin: str, related: str | None, when: str | None = "") -> object:
        """The internal_power group on `pin` (related_pin `related`, or none) with `when` ("" = without)."""
        found = []
        for g in self.pin(pin).get_groups("internal_power"):
            rel = _s(g.get("related_pin")) if g.get("related_pin") is not None else None
            if rel != related:
                continue
            w = _s(g.get("when")) if g.get("when") is not None else ""
            if when is not None and w != when:
                continue
            found.append(g)
        if len(found) != 1:
            raise RefError(f"{self.where}: {len(found)} internal_power groups on {pin} related {related} "
                           f"when '{when}', want 1")
        return found[0]

    def table(self, group, name: str, what: str) -> Table:
        gs = group.get_groups(name)
        if len(gs) != 1:
            raise RefError(f"{self.where} {what}: {len(gs)} '{name}' tables, want 1")
        t = gs[0]
        where = f"{self.where} {what} {name}"
        try:
            i1 = np.asarray(t.get_array("index_1"), float).reshape(-1)
            i2 = np.asarray(t.get_array("index_2"), float).reshape(-1) if t.get("index_2") is not None else None
            v = np.asarray(t.get_array("values"), float)
        except Exception as exc:  # noqa: BLE001
            raise RefError(f"{where}: unreadable table ({exc})") from None
        n = len(i1) * (len(i2) if i2 is not None else 1)
        if v.size != n:
            raise RefError(f"{where}: {v.size} values for a {len(i1)}x{len(i2) if i2 is not None else 1} index")
        return Table(i1, i2, v, where)


# ------------------------------------------------------------------ Boolean expressions (Liberty manual,
# "function attribute": operators ' and ! (not), ^ (xor), & * and blank (and), + | (or), parentheses, 0 1)

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*)|(?P<const>[01])|(?P<op>[!'^&*+|()]))")


def _tokens(expr: str) -> list[str]:
    out, pos, expr = [], 0, expr.strip()
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m or m.end() == pos:
            raise RefError(f"Boolean expression '{expr}': cannot read at '{expr[pos:]}'")
        out.append(m.group(m.lastgroup))
        pos = m.end()
        while pos < len(expr) and expr[pos].isspace():
            pos += 1
    return out


def evaluate(expr: str, values: dict[str, int]) -> int:
    """Value (0/1) of a Liberty Boolean expression; an unknown name raises."""
    toks = _tokens(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def primary() -> int:
        t = take() if peek() is not None else None
        if t is None:
            raise RefError(f"'{expr}': ends early")
        if t == "!":
            v = 1 - primary()
        elif t == "(":
            v = orexpr()
            if take() != ")":
                raise RefError(f"'{expr}': ')' missing")
        elif t in ("0", "1"):
            v = int(t)
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", t):
            if t not in values:
                raise RefError(f"'{expr}': unknown name {t}")
            v = int(values[t])
        else:
            raise RefError(f"'{expr}': unexpected '{t}'")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def xorexpr() -> int:
        v = primary()
        while peek() == "^":
            take()
            v ^= primary()
        return v

    def andexpr() -> int:
        v = xorexpr()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("+", "|", ")", "^", "'")):
            if peek() in ("&", "*"):
                take()
            v &= xorexpr()
        return v

    def orexpr() -> int:
        v = andexpr()
        while peek() in ("+", "|"):
            take()
            v |= andexpr()
        return v

    out = orexpr()
    if pos != len(toks):
        raise RefError(f"'{expr}': trailing '{' '.join(toks[pos:])}'")
    return out


def names_in(expr: str) -> set[str]:
    return {t for t in _tokens(expr) if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", t)}


def truth_table(expr: str, inputs: list[str]) -> dict[tuple[int, ...], int]:
    return {vec: evaluate(expr, dict(zip(inputs, vec))) for vec in itertools.product((0, 1), repeat=len(inputs))}


def when_of(vector: dict[str, int]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in vector.items())
