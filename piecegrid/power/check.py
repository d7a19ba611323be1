"""Evidence for the power tables: against the kit's shipped tt tables, against fresh ngspice runs.

Energy error is relative with a floor, like the delay error (compare.py):
(library - ngspice) / max(|ngspice|, FLOOR), FLOOR = 1/2 x the first index_2 value (0.0005 pF) x VDD^2,
the energy the lightest load stores: internal energies cross zero (a falling output's fall_power
is about -1/2 C VDD^2 plus the short-circuit energy), so a bare relative error is unbounded there.
Because a heavy load's +-1/2 C VDD^2 dominates both edges, the sum rise_power + fall_power (the
internal energy of a whole cycle, what OpenSTA's mean of the two multiplies) is also reported.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..errors import PiecegridError
from ..grid import LOAD_MIN
from ..liberty.reader import read_library, shipped_cell
from ..models.bilinear import lookup
from ..points import offgrid
from . import internal
from ..verify import Finding, scales

POWER = ("rise_power", "fall_power")


def floor(vdd: float, load_min: float = LOAD_MIN) -> float:
    """pJ (capacitive_load_unit x voltage_unit^2 of the kit)."""
    return 0.5 * load_min * vdd * vdd


def rel(pred, ref, fl: float) -> np.ndarray:
    ref = np.asarray(ref, float)
    return (np.asarray(pred, float) - ref) / np.maximum(np.abs(ref), fl)


def pairs(cd) -> list[tuple[str, str]]:
    """(output, related_pin) pairs of a cell, in arc order."""
    return list(dict.fromkeys((a.out, a.pin) for a in cd.arcs))


def energies(ch, wanted: list, title: str) -> list[dict]:
    """wanted: (cell name, out, pin, [(slew, load)]) -> per entry {rise_power, fall_power: array over points},
    the mean over the pair's side vectors, as the Liberty's one group per related_pin holds it."""
    points, owner = [], []
    for k, (cell, out, pin, pts) in enumerate(wanted):
        arcs = [a for a in ch.cells[cell].arcs if a.out == out and a.pin == pin]
        for a in arcs:
            for j, (s, ld) in enumerate(pts):
                points += ch.points_at([a], [s], [ld])
                owner.append((k, j, len(arcs)))
    out = [{t: np.zeros(len(w[3])) for t in POWER} for w in wanted]
    for (k, j, n), r in zip(owner, ch.measure_points(points, title)):
        cd = ch.cells[r.point.arc.cell]
        out[k]["rise_power"][j] += internal.arc_energy(cd, r, True) / n
        out[k]["fall_power"][j] += internal.arc_energy(cd, r, False) / n
    return out


# ------------------------------------------------------------------ against the kit's shipped tables

@dataclass
class ShippedRow:
    cell: str
    out: str
    pin: str
    table: str                # rise_power, fall_power or cycle (their sum)
    errors: np.ndarray        # relative, with the floor
    diff: np.ndarray          # ours - shipped, pJ


def shipped_power(ch, cells: list[str] | None = None, rows=None, cols=None) -> list[ShippedRow]:
    """Fresh runs at the shipped internal_power index points (rows/cols: a subset of their indices)."""
    fl = floor(ch.header.nom_voltage, ch.pf(LOAD_MIN))
    lib = kit.shipped_liberty(ch.corner.name)
    wanted, ship = [], []
    for name, cd in ch.cells.items():
        if cells is not None and name not in cells:
            continue
        ref = shipped_cell(lib, name)
        for out, pin in pairs(cd):
            g = [p for p in ref.power if p.pin == out and p.related_pin == pin and not p.when]
            if not g:
                raise PiecegridError(f"{name}: the shipped Liberty has no internal_power {pin}->{out}")
            tab = g[0].tables
            i1, i2 = tab["rise_power"].index_1, tab["rise_power"].index_2
            r = range(len(i1)) if rows is None else rows
            c = range(len(i2)) if cols is None else cols
            pts = [(float(i1[a]), float(i2[b])) for a in r for b in c]
            wanted.append((name, out, pin, pts))
            ship.append({t: np.array([tab[t].values[a, b] for a in r for b in c]) for t in POWER})
    got = energies(ch, wanted, "internal power at the shipped index points")
    found = []
    for (name, out, pin, _), ours, theirs in zip(wanted, got, ship):
        for t in POWER:
            found.append(ShippedRow(name, out, pin, t, rel(ours[t], theirs[t], fl), ours[t] - theirs[t]))
        cyc_o, cyc_s = ours["rise_power"] + ours["fall_power"], theirs["rise_power"] + theirs["fall_power"]
        found.append(ShippedRow(name, out, pin, "cycle", rel(cyc_o, cyc_s, fl), cyc_o - cyc_s))
    return found


def shipped_pin_power(ch) -> list[tuple]:
    """(cell, pin, table, ours, shipped) at the shipped input_transition_time points, by our table's lookup
    (input pin energy is flat in slew: the shipped index_1 is the same log axis as ours)."""
    lib = kit.shipped_liberty(ch.corner.name)
    out = []
    for name, cd in ch.cells.items():
        ref = shipped_cell(lib, name)
        for pin, pp in cd.pin_power.items():
            g = [p for p in ref.power if p.pin == pin and not p.related_pin]
            for t, rising in (("rise_power", True), ("fall_power", False)):
                theirs = g[0].tables[t] if g else None
                ours = np.array([pp.at(float(s), rising) for s in (theirs.index_1 if g else pp.slews)])
                out.append((name, pin, t, ours, theirs.values.ravel() if g else None))
    return out


def shipped_leakage(ch) -> list[tuple]:
    """(cell, when, ours, of which VPWR, of which VPB, shipped) per state, leakage_power_unit."""
    lib = kit.shipped_liberty(ch.corner.name)
    out = []
    for name, cd in ch.cells.items():
        ref = shipped_cell(lib, name)
        for st in cd.leakage:
            key = _same_when(st.when, ref.leakage)
            out.append((name, st.when, st.value, st.vpwr, st.vpb, ref.leakage.get(key)))
    return out


def _same_when(when: str, shipped: dict) -> str:
    """The shipped `when` naming the same state (the kit orders the literals its own way)."""
    mine = set(when.split("&"))
    for k in shipped:
        if set(k.replace(" ", "").split("&")) == mine:
            return k
    return when


# ------------------------------------------------------------------ a library against fresh runs

def offgrid_points(tables, n: int) -> dict:
    """(cell, out, pin) -> n off-grid (slew, load) points inside its tables' range (points.offgrid)."""
    pts_of = {}
    for t in tables:
        key = (t.arc.cell, t.arc.out, t.arc.pin)
        if key not in pts_of:
            pts_of[key] = offgrid((t.index_1[0], t.index_1[-1]), (t.index_2[0], t.index_2[-1]),
                                  t.index_1, t.index_2, n)
    return pts_of


def reference_runs(ch, pts_of: dict) -> dict:
    """pts_of: (cell, out, pin) -> [(slew, load)] -> (cell, out, pin) -> (slews, loads, {rise_power, fall_power})."""
    keys = list(pts_of)
    got = energies(ch, [(c, o, p, pts_of[(c, o, p)]) for c, o, p in keys], "internal power, fresh runs")
    return {k: (np.array([s for s, _ in pts_of[k]]), np.array([ld for _, ld in pts_of[k]]), g)
            for k, g in zip(keys, got)}


def check_library(path: Path, reference: dict, vdd: float, tolerance: float) -> list[Finding]:
    """The library's internal_power lookups (units honoured) against the reference runs, per group and table."""
    lib, cells = read_library(path)
    ts, cs = scales(lib)
    e_lib = cs * 1.0 / 1e-12                    # library energy unit in pJ (voltage_unit is 1V)
    fl = floor(vdd)
    found = []
    for (cell, out, pin), (slews, loads, vals) in reference.items():
        if cell not in cells:
            raise PiecegridError(f"{Path(path).name}: cell {cell} is missing")
        g = [p for p in cells[cell].power if p.pin == out and p.related_pin == pin]
        if len(g) != 1:
            raise PiecegridError(f"{Path(path).name}: {cell} has {len(g)} internal_power groups {pin}->{out}")
        s_lib, l_lib = slews * 1e-9 / ts, loads * 1e-12 / cs
        for t in POWER:
            tab = g[0].tables[t]
            pred = lookup(tab.index_1, tab.index_2, tab.values, s_lib, l_lib).astype(float) * e_lib
            e = np.abs(rel(pred, vals[t], fl))
            k = int(np.argmax(e))
            found.append(Finding(cell, f"{pin}->{out}", t, float(e[k]), float(slews[k]), float(loads[k]),
                                 float(pred[k]), float(vals[t][k]), tolerance, "pJ", "off-grid"))
    return found
