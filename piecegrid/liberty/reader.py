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


@dataclass
class Table:
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray


@dataclass
class Timing:
    out: str
    related_pin: str
    sense: str
    when: str                      # "" for the default group
    tables: dict                   # name -> Table


@dataclass
class Cell:
    name: str
    area: float
    pins: dict = field(default_factory=dict)       # pin -> dict of attributes
    timing: list = field(default_factory=list)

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


def _array(group, key) -> np.ndarray:
    return np.atleast_2d(group.get_array(key)).astype(float)


def _table(group, template_index: dict) -> Table:
    i1 = group.get_array("index_1").ravel() if "index_1" in group else template_index[_s(group.args[0])][0]
    i2 = group.get_array("index_2").ravel() if "index_2" in group else template_index[_s(group.args[0])][1]
    vals = _array(group, "values")
    if vals.shape != (len(i1), len(i2)):
        raise PiecegridError(f"table {group.group_name}: values {vals.shape} do not match indices "
                             f"({len(i1)}, {len(i2)})")
    return Table(np.asarray(i1, float), np.asarray(i2, float), vals)


def _cells(lib, source: str) -> dict[str, Cell]:
    templates = {}
    for g in lib.get_groups("lu_table_template"):
        if "index_1" in g and "index_2" in g:
            templates[_s(g.args[0])] = (g.get_array("index_1").ravel(), g.get_array("index_2").ravel())
    out = {}
    for cg in lib.get_groups("cell"):
        name = _s(cg.args[0])
        cell = Cell(name, float(cg.get("area", 0.0)))
        for pg in cg.get_groups("pin"):
            pin = _s(pg.args[0])
            attrs = {k: pg.get(k) for k in ("direction", "capacitance", "rise_capacitance", "fall_capacitance",
                                            "max_capacitance", "max_transition", "function")}
            attrs = {k: (_s(v) if k in ("direction", "function") else (float(v) if v is not None else None))
                     for k, v in attrs.items()}
            cell.pins[pin] = attrs
            for tg in pg.get_groups("timing"):
                tables = {}
                for name_ in TABLES:
                    groups = tg.get_groups(name_)
                    if groups:
                        try:
                            tables[name_] = _table(groups[0], templates)
                        except PiecegridError as exc:
                            raise PiecegridError(f"{source}: {name} {pin}: {exc}") from None
                cell.timing.append(Timing(pin, _s(tg.get("related_pin")), _s(tg.get("timing_sense")),
                                          _s(tg.get("when")), tables))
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
