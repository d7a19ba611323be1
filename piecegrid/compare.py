"""Model errors against direct ngspice runs: blocks of errors and their statistics.

Error is relative to the ngspice value: (model - ngspice) / max(|ngspice|, FLOOR).
FLOOR is the first index_1 value, 0.01 ns: delays near zero (fast input, light
load; they can be negative) would otherwise give unbounded relative errors, and
a 5 % error on 10 ps, half a picosecond, is finer than the table itself resolves
(its fastest input slew is 10 ps).
"""

from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import targets
from .characterize import TABLES, ArcTables
from .logic import Arc
from .models.bilinear import Bilinear
from .models.linear import Linear
from .models.piecewise import Piecewise
from .models.spline import Spline

FLOOR = 0.01                 # ns (library time units), see module doc
RELEASE_TOLERANCE = targets.limit("release_worst")     # worst bilinear error at unseen in-range points
TABLE_MODELS = ("linear", "piecewise", "bilinear", "spline_log", "spline_linear")
CSV_HEAD = ["cell", "output", "related_pin", "timing_sense", "when", "table", "model", "size", "spacing_1",
            "spacing_2", "point_kind", "slew", "load", "ngspice", "model_value", "relative_error"]


def table_model(name: str, index_1, index_2, values):
    if name == "linear":
        return Linear(index_1, index_2, values)
    if name == "piecewise":
        return Piecewise(index_1, index_2, values)
    if name == "bilinear":
        return Bilinear(index_1, index_2, values)
    if name.startswith("spline_"):
        return Spline(index_1, index_2, values, axes=name.split("_", 1)[1])
    raise KeyError(name)


def rel_error(pred, ref) -> np.ndarray:
    ref = np.asarray(ref, float)
    return (np.asarray(pred, float) - ref) / np.maximum(np.abs(ref), FLOOR)


@dataclass
class Evals:
    """ngspice values of one arc at one kind of evaluation point."""
    kind: str
    slew: np.ndarray
    load: np.ndarray
    values: dict                 # table -> array

    @classmethod
    def from_results(cls, kind: str, results) -> "Evals":
        vals = {t: [] for t in TABLES}
        for r in results:
            rise, fall = r.edge_out(True), r.edge_out(False)
            vals["cell_rise"].append(rise.delay)
            vals["cell_fall"].append(fall.delay)
            vals["rise_transition"].append(rise.transition)
            vals["fall_transition"].append(fall.transition)
        return cls(kind, np.array([r.point.slew for r in results]), np.array([r.point.load for r in results]),
                   {t: np.array(v) for t, v in vals.items()})


@dataclass
class Block:
    arc: Arc
    table: str
    model: str
    size: object                 # points a side, runs for a surrogate, 7 for shipped
    spacing_1: str
    spacing_2: str
    kind: str
    slew: np.ndarray
    load: np.ndarray
    ref: np.ndarray
    pred: np.ndarray

    @property
    def err(self) -> np.ndarray:
        return rel_error(self.pred, self.ref)

    @property
    def grid(self) -> str:
        return f"{self.size}x{self.size}_{self.spacing_1}_{self.spacing_2}" if self.spacing_1 not in (
            "sobol", "shipped") else f"{self.spacing_1}_{self.size}"


def blocks_for_table(at: ArcTables, grid, evals: list[Evals], models=TABLE_MODELS) -> list[Block]:
    out = []
    for t in TABLES:
        for m in models:
            f = table_model(m, at.index_1, at.index_2, at.values[t])
            for ev in evals:
                out.append(Block(at.arc, t, m, grid.size, grid.spacing_1, grid.spacing_2, ev.kind,
                                 ev.slew, ev.load, ev.values[t], f(ev.slew, ev.load)))
    return out


def write_csv(path: Path, blocks: list[Block]) -> Path:
    """One row per evaluated value; written to a temp name and renamed when complete."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name("." + path.name + ".tmp")
    with open(tmp, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(CSV_HEAD)
        for b in blocks:
            a = b.arc
            e = b.err
            for k in range(len(b.ref)):
                w.writerow([a.cell, a.out, a.pin, a.sense, a.when, b.table, b.model, b.size, b.spacing_1,
                            b.spacing_2, b.kind, f"{b.slew[k]:.6g}", f"{b.load[k]:.6g}", f"{b.ref[k]:.6g}",
                            f"{b.pred[k]:.6g}", f"{e[k]:.6g}"])
    tmp.replace(path)
    return path


def stats(errors: np.ndarray) -> dict:
    a = np.abs(np.asarray(errors, float))
    if a.size == 0:
        return {"n": 0, "median": math.nan, "p95": math.nan, "worst": math.nan}
    return {"n": int(a.size), "median": float(np.median(a)), "p95": float(np.percentile(a, 95)),
            "worst": float(a.max())}


def group_stats(blocks: list[Block], key) -> dict:
    groups: dict = {}
    for b in blocks:
        groups.setdefault(key(b), []).append(b.err)
    return {k: stats(np.concatenate(v)) for k, v in groups.items()}


def worst_point(blocks: list[Block]) -> tuple[Block, int]:
    best, where = None, -1
    for b in blocks:
        e = np.abs(b.err)
        if e.size and (best is None or e.max() > np.abs(best.err).max()):
            best, where = b, int(e.argmax())
    return best, where


def worst_bilinear(at: ArcTables, ev: Evals) -> dict:
    """Per table: the worst |relative error| of the table's bilinear lookup against ngspice at ev's points."""
    out = {}
    for t in TABLES:
        pred = Bilinear(at.index_1, at.index_2, at.values[t])(ev.slew, ev.load)
        out[t] = float(np.max(np.abs(rel_error(pred, ev.values[t]))))
    return out
