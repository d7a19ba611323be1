"""The reference text's INV_X2 and its worked numbers, recomputed from its own tables.

The cell group is cut out of the text by brace matching (never retyped) and
wrapped in piecegrid's library header (reference_library.lib) so that OpenSTA
and liberty-parser read it. The worked numbers are read from the text's own
sentences by pattern, and recomputed from the extracted tables, by piecegrid's
lookup and by OpenSTA's report_dcalc, at the precision the text prints.

    python -m piecegrid.proofs.reference ../shared/reference tests/fixtures/reference_inv_x2.lib
"""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import templates
from ..errors import PiecegridError
from ..liberty.text import find_group

HERE = Path(__file__).parent
NUM = r"(-?\d+(?:\.\d+)?)"


def find_text(folder: Path) -> Path:
    """The reference document that holds the INV_X2 example."""
    folder = Path(folder)
    for p in sorted(folder.glob("*.txt")):
        if "cell (INV_X2)" in p.read_text(errors="replace"):
            return p
    raise PiecegridError(f"no reference text with cell (INV_X2) in {folder}")


def cut_group(text: str, head: str) -> str:
    if head not in text:
        raise PiecegridError(f"'{head}' not found in the reference text")
    a, b = find_group(text, re.escape(head))
    return text[a:b]


def citation(path: Path, head: str = "cell (INV_X2)") -> str:
    """The text's title and the section that holds `head`, as the folder's INDEX.md lists them: a document
    is cited by title and section, never by file name (its name may change; its title does not)."""
    path = Path(path)
    lines = path.read_text().splitlines()
    title = lines[0].strip() if lines else ""
    at = next((k + 1 for k, ln in enumerate(lines) if ln.startswith(head)), None)
    if not title or at is None:
        raise PiecegridError(f"{path}: no title line or no '{head}'")
    index = path.parent / "INDEX.md"
    if not index.is_file():
        raise PiecegridError(f"{index}: missing (the reference folder's index of titles and sections)")
    block = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", index.read_text(), re.S | re.M)
    if block is None:
        raise PiecegridError(f"{index}: no entry titled '{title}'")
    # the index lists sections, tables and worked examples by line; a section is an entry that opens no group
    sections = [(int(n), t.strip()) for n, t in re.findall(r"^\s*- (\d+):(.*)$", block.group(1), re.M)
                if "{" not in t]
    before = [t for n, t in sections if n < at]
    if not before:
        raise PiecegridError(f"{index}: no section of '{title}' before line {at} ('{head}')")
    return f'"{title}", section "{before[-1]}"'


def fixture_liberty(path: Path) -> str:
    text = Path(path).read_text()
    return templates.fill(HERE / "reference_library.lib", source=citation(path), cell=cut_group(text, "cell (INV_X2)"))


@dataclass
class Check:
    name: str
    printed: str          # as the text prints it
    value: float          # recomputed
    decimals: int         # the text's precision
    percent: bool = False

    @property
    def recomputed(self) -> str:
        return f"{self.value:.{self.decimals}f}"

    @property
    def ok(self) -> bool:
        return self.recomputed == f"{float(self.printed):.{self.decimals}f}"


def _decimals(s: str) -> int:
    return len(s.split(".")[1]) if "." in s else 0


def _one(pattern: str, text: str, what: str, flags=0) -> re.Match:
    m = re.search(pattern, text, flags)
    if not m:
        raise PiecegridError(f"reference text: cannot find {what}")
    return m


def _section(text: str, start: str, end: str) -> str:
    a = text.index(start)
    return text[a:text.index(end, a)]


def table_by_values(tables: dict, points: list[tuple[float, float, float]]) -> str:
    """The table (name) holding value v at (tin, load) for every given point: which table the text used."""
    from ..models.bilinear import lookup
    hits = [name for name, t in tables.items()
            if all(abs(float(lookup(t.index_1, t.index_2, t.values, s, ld)) - v) < 5e-7 for s, ld, v in points)]
    if len(hits) != 1:
        raise PiecegridError(f"reference text: {len(hits)} tables match the values {points}")
    return hits[0]


def worked_checks(text: str, tables: dict, value) -> list[Check]:
    """The text's worked numbers, each recomputed with value(table, tin, load)."""
    out: list[Check] = []

    # 1D interpolation
    sec = _section(text, "Linear Interpolation (1D)", "Bilinear Interpolation (2D)")
    m = _one(rf"input transition = {NUM}ns \(load fixed at {NUM}pF\)", sec, "the 1D query")
    tin, load = float(m.group(1)), float(m.group(2))
    rows = [(float(a), load, float(b)) for a, b in re.findall(rf"Tin = {NUM}ns → Delay = {NUM}ns", sec)]
    t1d = table_by_values(tables, rows)
    res = re.findall(rf"= {NUM}ns", sec)[-1]
    out.append(Check(f"1D interpolation, {t1d} at ({tin} ns, {load} pF)", res, value(t1d, tin, load), _decimals(res)))

    # bilinear, with its two intermediate values
    sec = _section(text, "Bilinear Interpolation (2D)", "This is the final")
    m = _one(rf"Tin = {NUM}ns, Cload = {NUM}pF", sec, "the bilinear query")
    tin, load = float(m.group(1)), float(m.group(2))
    m = _one(rf"Cload = {NUM}pF Cload = {NUM}pF", sec, "the bilinear loads")
    l0, l1 = float(m.group(1)), float(m.group(2))
    corner = [(float(t), l, float(v)) for t, a, b in re.findall(rf"Tin = {NUM}ns: {NUM} {NUM}", sec)
              for l, v in ((l0, a), (l1, b))]
    t2d = table_by_values(tables, corner)
    for label, lx in (("D1", l0), ("D2", l1)):
        r = _one(rf"{label} = [^\n]*\n= [^\n]*= {NUM}ns", sec, label).group(1)
        out.append(Check(f"bilinear {label}, {t2d} at ({tin} ns, {lx} pF)", r, value(t2d, tin, lx), _decimals(r)))
    res = re.findall(rf"= {NUM}ns", sec)[-1]
    out.append(Check(f"bilinear result, {t2d} at ({tin} ns, {load} pF)", res, value(t2d, tin, load), _decimals(res)))

    # observation 1: asymmetry
    m = _one(rf"cell_fall vs\. cell_rise at \({NUM}ns, {NUM}pF\)", text, "observation 1")
    tin, load = float(m.group(1)), float(m.group(2))
    fall = _one(rf"Fall delay: {NUM}ns", text, "fall delay").group(1)
    rise = _one(rf"Rise delay: {NUM}ns", text, "rise delay").group(1)
    pct = _one(r"Rise is (\d+)% slower", text, "asymmetry").group(1)
    f_, r_ = value("cell_fall", tin, load), value("cell_rise", tin, load)
    out += [Check(f"observation 1: cell_fall at ({tin}, {load})", fall, f_, _decimals(fall)),
            Check(f"observation 1: cell_rise at ({tin}, {load})", rise, r_, _decimals(rise)),
            Check("observation 1: rise slower than fall, %", pct, 100 * (r_ / f_ - 1), 0, True)]

    # observation 2: load sensitivity (a row of cell_fall)
    m = _one(rf"cell_fall with Tin = {NUM}ns:\nLoad: ([^\n]+)\nDelay: ([^\n]+)", text, "observation 2")
    tin = float(m.group(1))
    for ld, d in zip(m.group(2).split(), m.group(3).split()):
        out.append(Check(f"observation 2: cell_fall at ({tin}, {ld})", d, value("cell_fall", tin, float(ld)),
                         _decimals(d)))
    for a, b, p in re.findall(rf"Doubling load from {NUM} to {NUM}: (\d+)% increase", text):
        va, vb = value("cell_fall", tin, float(a)), value("cell_fall", tin, float(b))
        out.append(Check(f"observation 2: load {a} -> {b} pF, % increase", p, 100 * (vb / va - 1), 0, True))

    # observation 3: transition sensitivity (a column of cell_fall)
    m = _one(rf"cell_fall with Cload = {NUM}pF:\nTin: ([^\n]+)\nDelay: ([^\n]+)", text, "observation 3")
    load = float(m.group(1))
    for t, d in zip(m.group(2).split(), m.group(3).split()):
        out.append(Check(f"observation 3: cell_fall at ({t}, {load})", d, value("cell_fall", float(t), load),
                         _decimals(d)))

    # observation 4: transition propagation
    m = _one(rf"Input transition: {NUM}ns, Load: {NUM}pF\nCell_fall delay: {NUM}ns\nFall_transition output: {NUM}ns",
             text, "observation 4")
    tin, load = float(m.group(1)), float(m.group(2))
    out += [Check(f"observation 4: cell_fall at ({tin}, {load})", m.group(3), value("cell_fall", tin, load),
                  _decimals(m.group(3))),
            Check(f"observation 4: fall_transition at ({tin}, {load})", m.group(4),
                  value("fall_transition", tin, load), _decimals(m.group(4)))]

    # table corners
    for t, ld, d in re.findall(rf"Input: {NUM}ns, Load: {NUM}pF\nCell_fall: {NUM}ns", text):
        out.append(Check(f"corner: cell_fall at ({t}, {ld})", d, value("cell_fall", float(t), float(ld)), _decimals(d)))

    # linear extrapolation past the last load
    sec = _section(text, "Example of Extrapolation Error", "How to Avoid Extrapolation")
    pts = [(float(a), float(b)) for a, b in re.findall(rf"Load {NUM}pF → Delay {NUM}ns", sec)]
    slope = _one(rf"Slope: {NUM}ns/pF", sec, "extrapolation slope").group(1)
    m = _one(rf"Linear extrapolation to {NUM}pF:\nDelay = [^\n]*= {NUM}ns", sec, "extrapolated delay")
    far = float(m.group(1))
    # the row the text extrapolates: the table and input transition holding its two points
    from ..models.bilinear import lookup
    row = [(name, tin) for name, t in tables.items() for tin in t.index_1
           if all(abs(float(lookup(t.index_1, t.index_2, t.values, tin, ld)) - v) < 5e-7 for ld, v in pts)]
    if len(row) != 1:
        raise PiecegridError(f"reference text: {len(row)} table rows hold the extrapolation points {pts}")
    tname, tin = row[0]
    (la, da), (lb, db) = pts
    out += [Check(f"extrapolation slope, {tname} row {tin} ns, ns/pF", slope,
                  (value(tname, tin, lb) - value(tname, tin, la)) / (lb - la), _decimals(slope)),
            Check(f"extrapolation, {tname} at ({tin} ns, {far} pF)", m.group(2), value(tname, float(tin), far),
                  _decimals(m.group(2)))]
    return out


def recompute(text_path: Path, liberty: Path) -> tuple[list[Check], list[Check]]:
    """The worked numbers recomputed by piecegrid's lookup and by OpenSTA's report_dcalc."""
    from ..liberty.reader import read_library
    from ..models.bilinear import lookup
    from .dcalc import opensta_lookups
    text = Path(text_path).read_text()
    _, cells = read_library(liberty)
    timing = cells["INV_X2"].timing[0]
    tables = timing.tables

    def ours(t, s, ld):
        tab = tables[t]
        return float(lookup(tab.index_1, tab.index_2, tab.values, s, ld))

    asked = []

    def record(t, s, ld):
        asked.append((s, ld))
        return ours(t, s, ld)

    mine = worked_checks(text, tables, record)
    queries = sorted(set(asked))
    dc = opensta_lookups(liberty, "INV_X2", ["A"], ["Y"], "A", "Y", queries)
    got = {}
    for d in dc:
        rise = d.out_edge == "^"
        got[("cell_rise" if rise else "cell_fall", d.slew, d.load)] = d.delay
        got[("rise_transition" if rise else "fall_transition", d.slew, d.load)] = d.out_slew

    def theirs(t, s, ld):
        key = (t, float(f"{s:.6g}"), float(f"{ld:.6g}"))
        if key not in got:
            raise PiecegridError(f"OpenSTA gave no {t} at ({s}, {ld})")
        return got[key]

    return mine, worked_checks(text, tables, theirs)


def main(argv=None) -> int:
    args = argv if argv is not None else sys.argv[1:]
    if len(args) != 2:
        print("usage: python -m piecegrid.proofs.reference REFERENCE_FOLDER OUT.lib", file=sys.stderr)
        return 2
    src = find_text(Path(args[0]))
    from ..liberty.writer import write_atomic
    write_atomic(Path(args[1]), fixture_liberty(src))
    print(f"wrote {args[1]} from {src}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
