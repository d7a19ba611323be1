"""Corner tracking: how far the kit's shipped ss and ff tables move from its tt tables, beyond what the
kit's own ss and ff models move this project's ngspice runs.

At tt the shipped tables differ from our runs by the netlist (plain netlists lack the layout's
parasitics; extraction closes most of it) and by drive (reports/extraction-tt.md). At ss and ff a second,
corner-wide difference adds to that: measured over the ten cells of the study set, the ratio
shipped / ngspice at the shipped index points moves from tt to ss by the same sign on every cell and
table (the shipped ss library is slower than the kit's ss models make the same netlists), see
reports/shipped-tracking.json. That factor is not something a netlist or a grid can change, so the
bound against the shipped tables at a corner is read after taking it out:

    k(corner, table) = median(shipped / ngspice at corner) / median(shipped / ngspice at tt)

pooled over every default arc of the cell set, per netlist kind; the error at the corner is then
(shipped / k - ngspice) / max(|ngspice|, floor). At tt k is 1 by definition. The raw error is reported
beside it. k is measured by `python -m piecegrid.extract.shipped --corners tt,ss,ff --tracking FILE`.
"""

from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from . import kit
from .characterize import TABLES
from .compare import rel_error

TRACKING_FILE = Path(__file__).resolve().parent.parent / "reports" / "shipped-tracking.json"
RATIO_FLOOR = 0.01     # ns (or ns/ns): points whose ngspice value is below it (near-zero delays) say nothing of a ratio


def ratios(blocks, table: str, cell: str | None = None) -> np.ndarray:
    """shipped / ngspice at the shipped points of one table (optionally one cell), near-zero values left out."""
    out = []
    for b in blocks:
        if b.model != "shipped" or b.table != table or (cell and kit.short_name(b.arc.cell) != cell):
            continue
        ok = np.abs(b.ref) >= RATIO_FLOOR
        out.append(np.asarray(b.pred)[ok] / np.asarray(b.ref)[ok])
    return np.concatenate(out) if out else np.array([])


def factors(by_corner: dict) -> dict:
    """{corner: blocks} (tt among them) -> {corner: {table: k, 'cells': {cell: {table: k}}}}."""
    if "tt" not in by_corner:
        raise ValueError("corner tracking needs tt among the corners")
    tt = by_corner["tt"]
    cells = sorted({kit.short_name(b.arc.cell) for b in tt if b.model == "shipped"})
    out: dict = {}
    for corner, blocks in by_corner.items():
        d: dict = {t: float(np.median(ratios(blocks, t)) / np.median(ratios(tt, t))) for t in TABLES}
        d["cells"] = {c: {t: float(np.median(ratios(blocks, t, c)) / np.median(ratios(tt, t, c))) for t in TABLES}
                      for c in cells if all(ratios(blocks, t, c).size for t in TABLES)}
        out[corner] = d
    return out


def tracked_errors(blocks, table: str, k: float) -> np.ndarray:
    """|shipped / k - ngspice| relative to ngspice (the study's error and floor), pooled over the blocks."""
    e = [rel_error(np.asarray(b.pred) / k, b.ref) for b in blocks if b.model == "shipped" and b.table == table]
    return np.abs(np.concatenate(e)) if e else np.array([])


def load(path: Path = TRACKING_FILE) -> dict:
    """{netlist kind: {corner: {table: k, ...}}} as committed."""
    return json.loads(Path(path).read_text())["factors"]


def factor(corner: str, kind: str, table: str, path: Path = TRACKING_FILE) -> float:
    """The committed k of one corner, netlist kind and table (1 at tt)."""
    if corner == "tt":
        return 1.0
    return float(load(path)[kind][corner][table])
