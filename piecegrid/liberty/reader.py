"""Read Liberty timing tables with liberty-parser: piecegrid's own files and the kit's shipped ones.

The shipped tt library is 12 MB; a cell's group is cut out of it by brace
matching and parsed behind the file's own header, which is much faster than
parsing the whole file and gives the same groups.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..errors import PiecegridError
from ..header import header_text
from .text import find_group

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
CONSTRAINTS = ("rise_constraint", "fall_constraint")      # setup, hold, pulse width (sequential cells)


@dataclass
class Table:
    """index_1 x index_2 values; an axis without an index (a scalar or a 1-D table) has an empty index."""
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray          # shape (max(1, len(index_1)), max(1, len(index_2)))
    template: str = ""          # the lu_table_template / power_lut_template it names ("scalar" for none)


@dataclass
class Timing:
    out: str
    related_pin: str
    sense: str
    when: str                      # "" for the default group
    tables: dict                   # name -> Table
    timing_type: str = ""          # combinational unless said: rising_edge, setup_rising, min_pulse_width, ...


@dataclass
class Power:
    """One internal_power group: of an output pin (related_pin set) or of an input pin (related_pin "")."""
    pin: str
    related_pin: str
    when: str
    tables: dict                   # rise_power / fall_power -> Table


@dataclass
class Cell:
    name: str
    area: float
    pins: dict = field(default_factory=dict)       # pin -> dict of attributes
    timing: list = field(default_factory=list)
    power: list = field(default_factory=list)      # internal_power groups (Power)
    leakage: dict = field(default_factory=dict)    # leakage_power `when` ("" if none) -> value
    cell_leakage: float | None = None              # cell_leakage_power

    def arcs(self, out: str, related_pin: str, sense: str | None = None) -> list[Timing]:
        return [t for t in self.timing if t.out == out and t.related_pin == related_pin
                and (sense is None or t.sense == sense)]

    def default(self, out: str, related_pin: str, sense: str) -> Timing:
        found = [t for t in self.arcs(out, related_pin, sense) if not t.when]
        if not found:
            raise PiecegridError(f"{self.name}: no default timing group {related_pin}->{out} {sense}")
        return found[0]


def _s(v) -> str:
    return str(v).strip('"') if v is not None else ""


def _axis(group, key: str, template: dict | None):
    """The table's own index, else its template's, else None (the axis is absent)."""
    if key in group:
        return np.asarray(group.get_array(key), float).ravel()
    if template and template.get(key) is not None:
        return template[key]
    return None


def _table(group, templates: dict) -> Table:
    """Any table OpenSTA reads: `scalar`, a template with or without index values, indices in the table."""
    name = _s(group.args[0]) if group.args else "scalar"
    if name != "scalar" and name not in templates:
        raise PiecegridError(f"table {group.group_name}: template '{name}' is not defined")
    tmpl = templates.get(name)
    if "values" not in group:
        raise PiecegridError(f"table {group.group_name} ('{name}'): no values")
    vals = np.asarray(group.get_array("values"), float)
    i1, i2 = _axis(group, "index_1", tmpl), _axis(group, "index_2", tmpl)
    if name == "scalar" or (i1 is None and i2 is None):
        if vals.size != 1:
            raise PiecegridError(f"table {group.group_name} ('{name}'): {vals.size} values and no index")
        return Table(np.empty(0), np.empty(0), vals.reshape(1, 1), name)
    if i2 is None:                       # one variable: values is one row
        vals = vals.reshape(-1, 1) if vals.ndim <= 1 or 1 in vals.shape else vals
        i2 = np.empty(0)
    elif i1 is None:
        vals = vals.reshape(1, -1) if vals.ndim <= 1 or 1 in vals.shape else vals
        i1 = np.empty(0)
    vals = np.atleast_2d(vals)
    want = (max(1, len(i1)), max(1, len(i2)))
    if vals.shape != want:
        raise PiecegridError(f"table {group.group_name}: values {vals.shape} do not match indices "
                             f"({len(i1)}, {len(i2)})")
    return Table(np.asarray(i1, float), np.asarray(i2, float), vals, name)


def _cells(lib, source: str) -> dict[str, Cell]:
    templates = {}
    for g in lib.get_groups("lu_table_template") + lib.get_groups("power_lut_template"):
        # index values in a template are optional: a table may carry its own
        templates[_s(g.args[0])] = {k: (np.asarray(g.get_array(k), float).ravel() if k in g else None)
                                    for k in ("index_1", "index_2")}
    out = {}
    for cg in lib.get_groups("cell"):
        name = _s(cg.args[0])
        cell = Cell(name, float(cg.get("area", 0.0)))
        for lg in cg.get_groups("leakage_power"):
            cell.leakage[_s(lg.get("when"))] = float(lg.get("value"))
        if cg.get("cell_leakage_power") is not None:
            cell.cell_leakage = float(cg.get("cell_leakage_power"))
        for pg in cg.get_groups("pin"):
            pin = _s(pg.args[0])
            attrs = {k: pg.get(k) for k in ("direction", "capacitance", "rise_capacitance", "fall_capacitance",
                                            "max_capacitance", "max_transition", "function")}
            attrs = {k: (_s(v) if k in ("direction", "function") else (float(v) if v is not None else None))
                     for k, v in attrs.items()}
            cell.pins[pin] = attrs
            for tg in pg.get_groups("timing"):
                tables = {}
                for name_ in TABLES + CONSTRAINTS:
                    groups = tg.get_groups(name_)
                    if groups:
                        try:
                            tables[name_] = _table(groups[0], templates)
                        except PiecegridError as exc:
                            raise PiecegridError(f"{source}: {name} {pin}: {exc}") from None
                cell.timing.append(Timing(pin, _s(tg.get("related_pin")), _s(tg.get("timing_sense")),
                                          _s(tg.get("when")), tables, _s(tg.get("timing_type"))))
            for ig in pg.get_groups("internal_power"):
                try:
                    tables = {n: _table(ig.get_groups(n)[0], templates) for n in POWER_TABLES if ig.get_groups(n)}
                except PiecegridError as exc:
                    raise PiecegridError(f"{source}: {name} {pin}: {exc}") from None
                cell.power.append(Power(pin, _s(ig.get("related_pin")), _s(ig.get("when")), tables))
        out[name] = cell
    return out


def _parse(text: str, source: str):
    try:
        return parse_liberty(text)
    except Exception as exc:  # lark raises several types
        first = (str(exc).strip().splitlines() or [type(exc).__name__])[0]
        raise PiecegridError(f"malformed Liberty {source}: {first}") from None


def read_library(path: Path) -> tuple[object, dict[str, Cell]]:
    """(liberty-parser Group of the library, cells by name)."""
    path = Path(path)
    if not path.is_file():
        raise PiecegridError(f"Liberty not found: {path}")
    lib = _parse(path.read_text(), str(path))
    return lib, _cells(lib, str(path))


def cut_cell(text: str, cell: str) -> str:
    try:
        a, b = find_group(text, r'\n\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{')
    except PiecegridError:
        raise PiecegridError(f"cell {cell} is not in the shipped Liberty") from None
    return text[a:b]


@lru_cache(maxsize=4)
def _shipped_text(path: Path) -> str:
    return path.read_text()


def shipped_cell(path: Path, cell: str) -> Cell:
    """One cell of the kit's Liberty: the reference to compare against, never a source of numbers."""
    path = Path(path)
    head = header_text(path).rstrip()
    assert head.endswith("}")
    text = head[:-1] + cut_cell(_shipped_text(path), cell) + "\n}\n"
    lib = _parse(text, f"{path} (cell {cell})")
    return _cells(lib, str(path))[cell]
