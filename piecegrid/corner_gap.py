"""What separates the kit's shipped ss and ff tables from what the kit's own models make of the same netlists.

    python -m piecegrid.corner_gap -j 2 --out reports/corner-gap.md

Measured and reported, not gated. For each corner asked (default ss and ff) the corner's shipped Liberty
tables (ss: sky130_fd_sc_hd__ss_100C_1v60.lib, whose header says section ss, 1.60 V, 100 C; ff:
ff_n40C_1v95, section ff, 1.95 V, -40 C) are compared with this project's ngspice runs of the same cells at
the shipped index points, first at the header's setting, then with one factor changed at a time:

  section      every other model section asked (--sections, default tt, ss, ff, sf, fs: the five FET
               parameter files) of libs.tech/combined/sky130.lib.spice; the sections are read from the
               file, the mismatch and Monte Carlo ones are refused (see below),
  temperature  25 C and the other extreme (ss: 25, -40; ff: 25, 100),
  supply       neighbouring values (ss: 1.40, 1.80 V; ff: 1.65, 1.80 V),
  netlist      the kit's plain netlists or Magic-extracted ones (C only: `piecegrid extract --method c`),

then the factors whose best value brought the ratios closer to 1 than the header's setting did (by the
largest |ln ratio| of the four tables), combined: the best two, the best three (MAX_COMBINED settings).
Reference rows against the tt tables are run the same way: tt's own header setting (tt, 1.80 V, 25 C),
the same with extracted netlists, and with section ll (tt's FET parameters, the low resistor and
capacitor files: whether those files move these cells at all; hh, hl, lh differ from ll only there).

Per setting and table (cell_rise, cell_fall, rise_transition, fall_transition), pooled over the cells'
default arcs:
  ratio    median of shipped / ngspice over the points whose |ngspice| >= 0.01 ns (tracking.RATIO_FLOOR),
  |error|  median of |shipped - ngspice| / max(|ngspice|, 0.01 ns) (the study's error, compare.rel_error).
Per-cell ratios are listed where the cells' ratios lie on both sides of 1 for a table.

What runs per setting: the Characterizer's truth tables and max_capacitance search (it sets each point's
time step, as in every piecegrid run), then every arc (every side vector) at the shipped 7x7 index points,
every --every-th index a side (3: indices 0, 3, 6, the 3x3 that `shipped.compare(every=3)` keeps). Of
each (cell, output, pin, sense) the side vector with the largest mean delay at those points is compared
with the shipped default group (characterize.group_arcs; shipped.compare picks it on 9x9 log/log tables
instead: the same rule on a cheaper grid). Pin capacitance, power and the 9x9 tables are not run.
The section, supply and temperature go into the deck as the Characterizer writes it (`.lib <models>
<section>`, VPWR/VPB at the supply, `.temp`); the Liberty header's thresholds and units are kept.

The *_mm sections (MC_MM_SWITCH=1) and mc (MC_PR_SWITCH=1) draw device parameters at random when ngspice
reads them; the deck sets no seed, so they are refused here (a fixed seed is a rule of the project).

A run that fails (an unmeasurable point) is written into the report as that setting's error, naming cell,
arc and point; the other settings go on and the exit status is 1. Bad input is one line
`piecegrid: error: ...` and a non-zero exit, before anything runs.
"""

from __future__ import annotations

import argparse
import dataclasses
import math
import re
import signal
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import interrupt, kit
from .characterize import TABLES, ArcTables, Characterizer, group_arcs, refuse
from .compare import Block, rel_error
from .errors import PiecegridError
from .liberty.writer import write_atomic
from .header import read_header
from .measure import Measurer
from .spice import parallel
from .tracking import RATIO_FLOOR

DEFAULT_CELLS = ("nand2_1", "clkinv_8", "a21oi_1")
DEFAULT_CORNERS = ("ss", "ff")
DEFAULT_SECTIONS = ("tt", "ss", "ff", "sf", "fs")
REFERENCE_SECTIONS = ("ll",)      # tt's FET parameters with other resistor/capacitor files, against the tt tables
MAX_COMBINED = 2                  # combined settings a corner: the best two factors, the best three
KINDS = ("plain", "extracted")
TEMPERATURES = {"ss": (25.0, -40.0), "ff": (25.0, 100.0), "tt": (-40.0, 100.0)}    # besides the header's
SUPPLIES = {"ss": (1.40, 1.80), "ff": (1.65, 1.80), "tt": (1.60, 1.95)}             # besides the header's
BAND = (0.95, 1.05)
EVERY = 3
DEFAULT_OUT = Path("reports/corner-gap.md")
DEFAULT_CACHE = Path("build/corner_gap/cache/results.sqlite")
DEFAULT_EXTRACTED_DIR = Path("build/corner_gap/extracted")
FACTOR_FIELD = {"section": "section", "temperature": "temperature", "supply": "vdd", "netlist": "kind"}


# ------------------------------------------------------------------ the model file's sections

@dataclass(frozen=True)
class Section:
    """One `.lib NAME` ... `.endl` section of the kit's combined model library."""
    name: str
    params: tuple            # ((name, value text), ...) of its .param lines
    includes: tuple          # the file names it includes, as written

    def param(self, name: str) -> str | None:
        return next((v for k, v in self.params if k.lower() == name.lower()), None)

    def _family(self, prefix: str) -> str:
        for inc in self.includes:
            m = re.search(prefix + r"_(\w+)\.spice$", inc)
            if m:
                return m.group(1)
        return "-"

    @property
    def fet(self) -> str:
        """Which FET parameter file: tt, ss, ff, sf, fs (or '-' if none)."""
        return self._family("parameters_fet")

    @property
    def res(self) -> str:
        return self._family("parameters_res")

    @property
    def cap(self) -> str:
        return self._family("parameters_cap")

    @property
    def random(self) -> str:
        """Why the section draws parameters at random ('' if it does not): mismatch or process Monte Carlo."""
        why = [f"{k}={self.param(k)}" for k in ("MC_MM_SWITCH", "MC_PR_SWITCH")
               if self.param(k) is not None and _number(self.param(k)) != 0]
        return ", ".join(why)


def _number(text: str) -> float:
    try:
        return float(text.strip("{}' "))
    except ValueError:
        return math.nan          # an expression: not a plain 0, so counted as switched on


_PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", re.IGNORECASE)
_INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.IGNORECASE)


def parse_sections(text: str, source: str = "model library") -> dict:
    """{name: Section} of every `.lib NAME` ... `.endl` in a model library's text, in file order."""
    out: dict = {}
    name, params, includes, start = None, [], [], 0
    for n, line in enumerate(text.splitlines(), 1):
        w = line.split()
        if w[:1] == [".lib"] and len(w) == 2:
            if name is not None:
                raise PiecegridError(f"{source}:{n}: .lib {w[1]} inside section '{name}' (opened at line {start})")
            if w[1] in out:
                raise PiecegridError(f"{source}:{n}: section '{w[1]}' defined twice")
            name, params, includes, start = w[1], [], [], n
        elif w[:1] == [".endl"]:
            if name is None:
                raise PiecegridError(f"{source}:{n}: .endl outside any section")
            out[name] = Section(name, tuple(params), tuple(includes))
            name = None
        elif name is not None:
            if m := _PARAM.match(line):
                params.append((m.group(1), m.group(2)))
            elif m := _INCLUDE.match(line):
                includes.append(m.group(1))
    if name is not None:
        raise PiecegridError(f"{source}:{start}: section '{name}' has no .endl")
    return out


def read_sections() -> dict:
    path = kit.models_file()
    return parse_sections(path.read_text(errors="replace"), str(path))


def check_sections(asked, sections: dict) -> list:
    """The sections asked, each known to the file and deterministic; an error naming the first that is not."""
    for s in asked:
        if s not in sections:
            raise PiecegridError(f"model section '{s}' is not in {kit.models_file().name} "
                                 f"(it has: {', '.join(sections)})")
        if sections[s].random:
            raise PiecegridError(f"model section '{s}' draws parameters at random ({sections[s].random}) and the "
                                 f"deck sets no seed: not run here")
    return list(asked)


# ------------------------------------------------------------------ settings

@dataclass(frozen=True)
class Setting:
    corner: str              # whose shipped tables: tt, ss, ff
    section: str             # model section of sky130.lib.spice
    vdd: float               # V
    temperature: float       # C
    kind: str = "plain"      # plain or extracted netlists
    step: str = "header"     # header, section, temperature, supply, netlist, combined, reference

    @property
    def key(self) -> tuple:
        return (self.corner, self.section, round(self.vdd, 4), round(self.temperature, 3), self.kind)

    def describe(self) -> str:
        return f"{self.section}, {self.vdd:.2f} V, {self.temperature:g} C, {self.kind}"


def header_setting(corner: str, step: str = "header") -> Setting:
    """The setting the corner's shipped Liberty header names: its model section, nom_voltage, nom_temperature."""
    c = kit.corner(corner)
    h = read_header(kit.shipped_liberty(corner))
    return Setting(corner, c.models, h.nom_voltage, h.nom_temperature, "plain", step)


def one_factor(base: Setting, sections, temperatures, supplies, kinds) -> list:
    """base with one factor changed at a time (values equal to base's left out), in that order."""
    out = [base]
    out += [dataclasses.replace(base, section=s, step="section") for s in sections if s != base.section]
    out += [dataclasses.replace(base, temperature=float(t), step="temperature") for t in temperatures
            if not math.isclose(t, base.temperature)]
    out += [dataclasses.replace(base, vdd=float(v), step="supply") for v in supplies if not math.isclose(v, base.vdd)]
    out += [dataclasses.replace(base, kind=k, step="netlist") for k in kinds if k != base.kind]
    return out


def score(ratios: dict) -> float:
    """How far a setting's four median ratios are from 1: the largest |ln ratio| (nan if any is missing)."""
    vals = [ratios.get(t) for t in TABLES]
    if any(v is None or not v > 0 for v in vals):
        return math.nan
    return max(abs(math.log(v)) for v in vals)


def combinations(base: Setting, scored: list, limit: int = MAX_COMBINED) -> list:
    """[(one-factor setting, score)] -> settings combining the factors that beat base's score, best first:
    the best value of the best two factors, of the best three, ..., at most `limit` settings (base's own
    score among `scored`)."""
    s0 = next((sc for s, sc in scored if s.key == base.key), math.nan)
    best: dict = {}
    for s, sc in scored:
        if s.step not in FACTOR_FIELD or math.isnan(sc) or not (math.isnan(s0) or sc < s0):
            continue
        if s.step not in best or sc < best[s.step][1]:
            best[s.step] = (s, sc)
    order = sorted(best, key=lambda f: best[f][1])
    out = []
    for k in range(2, min(len(order), limit + 1) + 1):
        changes = {FACTOR_FIELD[f]: getattr(best[f][0], FACTOR_FIELD[f]) for f in order[:k]}
        out.append(dataclasses.replace(base, step="combined", **changes))
    return out


# ------------------------------------------------------------------ measuring one setting

class SettingCharacterizer(Characterizer):
    """The Characterizer with its cells' decks at another model section, supply and temperature."""

    def __init__(self, cells, setting: Setting, runner, netlist: Path | None = None):
        super().__init__(list(cells), setting.corner, runner, netlist, kind=setting.kind)
        if self.flops:
            raise PiecegridError(f"{', '.join(self.flops)}: sequential cells are not measured here")
        self.setting = setting
        self.header = dataclasses.replace(self.header, nom_voltage=float(setting.vdd),
                                          nom_temperature=float(setting.temperature))
        for cd in self.cells.values():
            sub = kit.subckt(cd.name, netlist)
            circ = dataclasses.replace(cd.circ, models=kit.models_for(setting.section, kit.devices(sub.text)),
                                       models_section=setting.section, vdd=float(setting.vdd),
                                       temperature=float(setting.temperature))
            cd.circ = circ
            cd.measurer = Measurer(circ, self.header, parallel.deck_text(sub.text))


@dataclass
class Outcome:
    setting: Setting
    blocks: list = field(default_factory=list)      # compare.Block, model 'shipped': pred = shipped, ref = ngspice
    vectors: dict = field(default_factory=dict)     # 'cell pin->out sense' -> side vector compared ('-': none)
    notes: list = field(default_factory=list)
    error: str = ""
    simulated: int = 0                              # points ngspice ran for it in this run
    used: int = 0                                   # points its numbers rest on (cached or not)
    seconds: float = 0.0                            # wall

    @property
    def ok(self) -> bool:
        return not self.error and bool(self.blocks)


def shipped_points(timing, every: int, where: str) -> tuple:
    """(slews, loads, {table: values}) of a shipped default group, every `every`-th index a side."""
    first = timing.tables["cell_rise"]
    for t in TABLES:
        st = timing.tables.get(t)
        if st is None:
            raise PiecegridError(f"{where}: shipped default group has no {t}")
        if not (np.array_equal(st.index_1, first.index_1) and np.array_equal(st.index_2, first.index_2)):
            raise PiecegridError(f"{where}: shipped {t} has other indices than cell_rise")
        if st.values.shape != (len(first.index_1), len(first.index_2)):
            raise PiecegridError(f"{where}: shipped {t} is {st.values.shape}, not its indices' shape")
    return (first.index_1[::every], first.index_2[::every],
            {t: np.asarray(timing.tables[t].values, float)[::every, ::every] for t in TABLES})


def measure(setting: Setting, cells, runner, netlist: Path | None, every: int = EVERY, log=print) -> Outcome:
    """The setting's ngspice values at the shipped points of every default arc, as shipped Blocks."""
    from .liberty.reader import shipped_cell
    out = Outcome(setting)
    ch = SettingCharacterizer(cells, setting, runner, netlist)
    ch.derive_logic()
    ch.find_max_capacitance()
    shipped_path = kit.shipped_liberty(setting.corner)
    plan = []
    for cd in ch.cells.values():
        ref = shipped_cell(shipped_path, cd.name)
        for arc in cd.arcs:
            try:
                timing = ref.default(arc.out, arc.pin, arc.sense)
            except PiecegridError as exc:
                out.notes.append(f"no shipped default group for {arc.name}: {exc}")
                continue
            plan.append((arc, *shipped_points(timing, every, arc.name)))
    points = [p for arc, s, ld, _ in plan for p in ch.points_at([arc], s, ld)]
    results = iter(ch.measure_points(points, f"{setting.corner}: {setting.describe()}"))
    tables, shipped = [], {}
    for arc, s, ld, ship in plan:
        vals = {t: np.empty((len(s), len(ld))) for t in TABLES}
        for a in range(len(s)):
            for b in range(len(ld)):
                r = next(results)
                rise, fall = r.edge_out(True), r.edge_out(False)
                vals["cell_rise"][a, b], vals["cell_fall"][a, b] = rise.delay, fall.delay
                vals["rise_transition"][a, b], vals["fall_transition"][a, b] = rise.transition, fall.transition
        tables.append(ArcTables(arc, np.asarray(s), np.asarray(ld), vals))
        shipped[arc] = ship
    for (cell, o, pin, sense), members in group_arcs(tables).items():
        at = members[0]
        out.vectors[f"{kit.short_name(cell)} {pin}->{o} {sense}"] = at.arc.when or "-"
        slew, load = (x.ravel() for x in np.meshgrid(at.index_1, at.index_2, indexing="ij"))
        for t in TABLES:
            out.blocks.append(Block(at.arc, t, "shipped", len(at.index_1), "shipped", "shipped", "shipped",
                                    slew, load, at.values[t].ravel(), shipped[at.arc][t].ravel()))
    return out


# ------------------------------------------------------------------ arithmetic

def table_ratios(blocks, table: str, cell: str | None = None) -> np.ndarray:
    """shipped / ngspice (Block.pred / Block.ref) of one table (optionally one cell), |ngspice| >= RATIO_FLOOR."""
    out = []
    for b in blocks:
        if b.table != table or (cell and kit.short_name(b.arc.cell) != cell):
            continue
        ref, pred = np.asarray(b.ref, float), np.asarray(b.pred, float)
        ok = np.abs(ref) >= RATIO_FLOOR
        out.append(pred[ok] / ref[ok])
    return np.concatenate(out) if out else np.array([])


def table_errors(blocks, table: str) -> np.ndarray:
    """|shipped - ngspice| / max(|ngspice|, FLOOR) of one table (compare.rel_error), pooled."""
    e = [np.abs(rel_error(b.pred, b.ref)) for b in blocks if b.table == table]
    return np.concatenate(e) if e else np.array([])


def _median(a: np.ndarray) -> float | None:
    return float(np.median(a)) if a.size else None


def summary(blocks) -> dict:
    """{'ratio': {table: median}, 'error': {table: median |error|}, 'n': {table: points},
    'cells': {cell: {table: median ratio}}}, pooled over the blocks' cells."""
    cells = sorted({kit.short_name(b.arc.cell) for b in blocks})
    return {"ratio": {t: _median(table_ratios(blocks, t)) for t in TABLES},
            "error": {t: _median(table_errors(blocks, t)) for t in TABLES},
            "n": {t: int(table_errors(blocks, t).size) for t in TABLES},
            "cells": {c: {t: _median(table_ratios(blocks, t, c)) for t in TABLES} for c in cells}}


def differing_sign(cells: dict, table: str) -> bool:
    """Do the cells' median ratios of one table lie on both sides of 1?"""
    v = [r[table] for r in cells.values() if r.get(table) is not None]
    return any(x > 1 for x in v) and any(x < 1 for x in v)


def within(ratios: dict, band=BAND) -> bool:
    return all(ratios.get(t) is not None and band[0] <= ratios[t] <= band[1] for t in TABLES)


# ------------------------------------------------------------------ report

def _f(x, fmt="{:.3f}") -> str:
    return "-" if x is None else fmt.format(x)


def _row(n, o: Outcome, s: dict | None) -> str:
    st = o.setting
    head = f"| {n} | {st.step} | {st.section} | {st.vdd:.2f} | {st.temperature:g} | {st.kind} | "
    if s is None:
        return head + f"failed: {o.error} |" + " |" * 10
    return (head + " | ".join(_f(s["ratio"][t]) for t in TABLES) + " | "
            + " | ".join(_f(s["error"][t] and 100 * s["error"][t], "{:.1f}") for t in TABLES)
            + f" | {'yes' if within(s['ratio']) else 'no'} | {_f(score(s['ratio']))} | {o.used} |")


TABLE_HEAD = ("| # | step | section | V | T (C) | netlist | ratio cell_rise | ratio cell_fall | ratio rise_transition "
              "| ratio fall_transition | \\|error\\| cell_rise % | \\|error\\| cell_fall % | \\|error\\| rise_transition % "
              "| \\|error\\| fall_transition % | all four ratios in 0.95-1.05 | max \\|ln ratio\\| | points |\n"
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")


def relative(ratios: dict, ref: dict) -> dict:
    """A setting's median ratios over the tt reference's (same netlist kind): the corner's own gap beyond tt's."""
    return {t: (ratios[t] / ref[t] if ratios.get(t) is not None and ref.get(t) else None) for t in TABLES}


def conclusion(corner: str, outcomes: list, band=BAND, reference: dict | None = None) -> str:
    """Plain sentences: which settings (if any) bring every table's median ratio into band, else the closest;
    which bring each table into band; and the same against the tt reference of the setting's netlist kind."""
    done = [(i + 1, o, summary(o.blocks)) for i, o in enumerate(outcomes) if o.ok]
    failed = [i + 1 for i, o in enumerate(outcomes) if not o.ok]
    lo, hi = band
    tail = f" {len(failed)} setting(s) failed: #{', #'.join(map(str, failed))}." if failed else ""
    if not done:
        return f"{corner}: no setting gave numbers.{tail}"
    four = lambda r: " / ".join(_f(r[t]) for t in TABLES)   # noqa: E731
    hits = [(n, o, s) for n, o, s in done if within(s["ratio"], band)]
    if hits:
        text = (f"{corner}: of {len(done)} settings tried, {len(hits)} bring all four median ratios within "
                f"{lo:.2f}-{hi:.2f}: " + "; ".join(f"#{n} ({o.setting.describe()}): {four(s['ratio'])}"
                                                   for n, o, s in hits) + ".")
    else:
        n, o, s = min(done, key=lambda d: score(d[2]["ratio"]))
        text = (f"{corner}: none of the {len(done)} settings tried brings all four median ratios within "
                f"{lo:.2f}-{hi:.2f}. The closest by the largest |ln ratio| is #{n} ({o.setting.describe()}): "
                f"{four(s['ratio'])}.")
    per = []
    for t in TABLES:
        ns = [f"#{n} ({_f(s['ratio'][t])})" for n, o, s in done
              if s["ratio"][t] is not None and lo <= s["ratio"][t] <= hi]
        per.append(f"{t} {', '.join(ns) if ns else 'none'}")
    text += " Within the band, table by table: " + "; ".join(per) + "."
    if reference:
        rel = [(n, o, relative(s["ratio"], reference[o.setting.kind])) for n, o, s in done
               if o.setting.kind in reference]
        if rel:
            hits = [(n, o, r) for n, o, r in rel if within(r, band)]
            if hits:
                text += (f" Over the tt reference of the same netlist kind (ratio / tt ratio), "
                         f"{len(hits)} bring all four within {lo:.2f}-{hi:.2f}: "
                         + "; ".join(f"#{n}: {four(r)}" for n, o, r in hits) + ".")
            else:
                n, o, r = min(rel, key=lambda d: score(d[2]))
                text += (f" Over the tt reference of the same netlist kind (ratio / tt ratio), none brings all four "
                         f"within {lo:.2f}-{hi:.2f}; the closest is #{n}: {four(r)}.")
    return text + tail


def _ordinal(n: int) -> str:
    return f"{n}{'th' if 10 <= n % 100 <= 20 else {1: 'st', 2: 'nd', 3: 'rd'}.get(n % 10, 'th')}"


def render(run_label: str, cells, every: int, reference: list, corners: dict, sections: dict, asked_sections,
           extracted: Path | None, notes: list, total: dict) -> str:
    L = ["# Shipped ss and ff tables against the kit's own models at other settings", "",
         f"Written by `piecegrid/corner_gap.py` ({run_label}); measured and reported, not gated. Cells: "
         f"{', '.join(cells)}. Points: the shipped index points of each default arc, every {_ordinal(every)} index "
         f"a side of the shipped 7x7 (indices {', '.join(map(str, range(0, 7, every)))}: "
         f"{len(range(0, 7, every)) ** 2} points per arc and table). ratio = median of shipped / "
         f"ngspice over points with |ngspice| >= {RATIO_FLOOR} ns; |error| = median of |shipped - ngspice| / "
         f"max(|ngspice|, 0.01 ns), in %; both pooled over the cells' default arcs. `points`: ngspice results a "
         f"setting rests on (truth tables, max_capacitance search, every side vector at the shipped points). "
         f"The side vector compared with the shipped default group is the one with the largest mean delay at "
         f"these points (shipped.compare picks it on 9x9 log/log tables).", ""]
    L += ["## Model sections in libs.tech/combined/sky130.lib.spice", "",
          "| section | FET parameters | resistor | capacitor | random draws | run here |", "|---|---|---|---|---|---|"]
    run_sections = {o.setting.section for o in reference + [o for v in corners.values() for o in v]}
    check = [o.setting.section for o in reference if o.setting.section in REFERENCE_SECTIONS]
    for s in sections.values():
        if s.name in run_sections:
            why = "yes" + (" (against the tt tables only)" if s.name in check else "")
        elif s.random:
            why = f"no: draws at random ({s.random}), the deck sets no seed"
        elif check and s.fet == sections[check[0]].fet and s.res != "nom":
            why = (f"no: same FET parameter file as {check[0]}, which is run against the tt tables to see whether "
                   f"the resistor/capacitor files move these cells")
        else:
            why = "no: not asked (--sections)"
        L.append(f"| {s.name} | {s.fet} | {s.res} | {s.cap} | {s.random or 'no'} | {why} |")
    L += ["", "## tt reference (tt tables)", "", TABLE_HEAD]
    for i, o in enumerate(reference):
        L.append(_row(f"t{i + 1}", o, summary(o.blocks) if o.ok else None))
    for corner, outcomes in corners.items():
        h = header_setting(corner)
        L += ["", f"## {corner}: shipped {kit.corner(corner).liberty} (header: {h.section}, {h.vdd:.2f} V, "
                  f"{h.temperature:g} C)", "", TABLE_HEAD]
        sums = [summary(o.blocks) if o.ok else None for o in outcomes]
        for i, (o, s) in enumerate(zip(outcomes, sums)):
            L.append(_row(i + 1, o, s))
        split = [(i + 1, t, s) for i, s in enumerate(sums) if s for t in TABLES if differing_sign(s["cells"], t)]
        if split:
            L += ["", "Per cell, where the cells' median ratios lie on both sides of 1 for a table:", "",
                  "| # | table | " + " | ".join(sorted(split[0][2]["cells"])) + " |",
                  "|---|---|" + "---|" * len(split[0][2]["cells"])]
            for n, t, s in split:
                L.append(f"| {n} | {t} | " + " | ".join(_f(s["cells"][c][t]) for c in sorted(s["cells"])) + " |")
        else:
            L += ["", "In every setting the cells' median ratios lie on the same side of 1 for each table."]
        vec = {k: v for o in outcomes if o.ok for k, v in o.vectors.items()}
        changed = sorted({k for o in outcomes if o.ok for k, v in o.vectors.items() if v != vec[k]})
        L += ["", "Side vectors compared: " + "; ".join(f"{k} [{v}]" for k, v in sorted(vec.items()))
              + (f" (it changed between settings for {', '.join(changed)})" if changed else
                 " (the same in every setting)") + "."]
        for o in outcomes:
            for note in o.notes:
                L.append(f"Note ({o.setting.describe()}): {note}")
    L += ["", "## Conclusion", ""]
    for o in reference:
        s = summary(o.blocks) if o.ok else None
        L.append(f"- tt reference ({o.setting.describe()}): " + (
            " / ".join(_f(s["ratio"][t]) for t in TABLES) + (" (all four within 0.95-1.05)" if within(s["ratio"])
                                                              else " (not all four within 0.95-1.05)")
            if s else f"failed: {o.error}"))
    base = reference[0] if reference and reference[0].ok else None
    for o in reference[1:]:
        if base is None or not o.ok or o.setting.section == base.setting.section:
            continue
        a, b = summary(base.blocks)["ratio"], summary(o.blocks)["ratio"]
        same = all(abs(a[t] - b[t]) < 5e-5 for t in TABLES)
        L.append(f"- Section {o.setting.section} against the tt tables gives "
                 + ("the same four ratios as tt to 4 decimals: its resistor/capacitor parameter files do not move "
                    "these cells' plain netlists." if same else
                    "other ratios than tt: " + " / ".join(_f(b[t]) for t in TABLES) + "."))
    refs = {o.setting.kind: summary(o.blocks)["ratio"] for o in reference
            if o.ok and o.setting.section == "tt"}
    for corner, outcomes in corners.items():
        L.append("- " + conclusion(corner, outcomes, BAND, refs))
    L += ["", "Ratios are listed cell_rise / cell_fall / rise_transition / fall_transition. These are the "
              "numbers of the settings above only; nothing between or beyond them was run.", ""]
    L += ["## What was tried and what was not", ""]
    L.append(f"- Tried, per corner: the header's setting; one factor at a time from it: model sections "
             f"{', '.join(asked_sections)} (other than the header's), temperatures and supplies as listed, the netlist "
             f"kinds listed; then the factors whose best value beat the header's largest |ln ratio| combined "
             f"(the best two, then the best three, at most {MAX_COMBINED} settings: the rows marked `combined`).")
    if extracted is not None:
        L.append(f"- Extracted netlists: {extracted} (Magic, C only, LVS-checked by `piecegrid extract`).")
    not_run = [s.name for s in sections.values() if s.name not in run_sections]
    if not_run:
        L.append(f"- Not run: sections {', '.join(not_run)} (reasons in the sections table above).")
    L.append("- Not run: R+C extraction; other cells; the full 7x7 shipped points; pin capacitance and power; "
             "combinations other than the greedy ones above; any fit of supply or temperature to the shipped "
             "tables.")
    L += [f"- {n}" for n in notes]
    L += ["", "## Cost", "",
          f"ngspice points simulated in this run: {total['simulated']} in {total['processes']} processes, "
          f"{total['jobs']} at once; {total['used']} points used (the rest from the cache "
          f"{total['cache']}); wall {total['wall']:.0f} s. The points used took {total['ngspice_seconds']:.0f} "
          f"ngspice process seconds when they were simulated (the cache keeps each point's share)."]
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------ command line

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        m = re.match(r"argument ([^:]+): (.*)", message, re.S)
        if m and m.group(2).startswith(tuple(m.group(1).split("/"))):
            message = m.group(2)         # the check's own message already names the option
        self.exit(2, f"piecegrid: error: {' '.join(str(message).split())}\n")


def _at_least_one(name):
    def check(text):
        try:
            v = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{name} wants a whole number, not '{text}'") from None
        if v < 1:
            raise argparse.ArgumentTypeError(f"{name} must be at least 1 (got {v})")
        return v
    check.__name__ = "count"
    return check


def _list(text: str) -> list:
    return [x.strip() for x in text.split(",") if x.strip()]


def parser() -> argparse.ArgumentParser:
    ap = _Parser(prog="python -m piecegrid.corner_gap", description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=_at_least_one("-j"), default=2, help="ngspice processes at once (default 2)")
    ap.add_argument("--out", type=Path, default=DEFAULT_OUT, help="markdown report (default: %(default)s)")
    ap.add_argument("--cells", default=",".join(DEFAULT_CELLS), help="default: %(default)s")
    ap.add_argument("--corners", default=",".join(DEFAULT_CORNERS), help="shipped tables to compare (default: %(default)s)")
    ap.add_argument("--sections", default=",".join(DEFAULT_SECTIONS),
                    help="model sections of the one-factor section step (default: %(default)s)")
    ap.add_argument("--kinds", default=",".join(KINDS), help="netlist kinds (default: %(default)s)")
    ap.add_argument("--extracted", type=Path, default=None,
                    help=f"extracted netlist (default: `piecegrid extract --method c` into {DEFAULT_EXTRACTED_DIR})")
    ap.add_argument("--every", type=_at_least_one("--every"), default=EVERY,
                    help="every n-th shipped index a side (default: %(default)s)")
    ap.add_argument("--cache", type=Path, default=DEFAULT_CACHE, help="result cache (default: %(default)s)")
    return ap


def validate(args) -> dict:
    """Everything checkable before a simulator or Magic starts; the checked lists."""
    cells = _list(args.cells)
    corners = _list(args.corners)
    kinds = _list(args.kinds)
    if not cells:
        raise PiecegridError("--cells: no cell given")
    if not corners:
        raise PiecegridError("--corners: no corner given")
    for c in corners:
        kit.corner(c)                                    # unknown corner: one line
    if len(set(corners)) != len(corners):
        raise PiecegridError(f"--corners: a corner is given twice ({args.corners})")
    for k in kinds:
        if k not in KINDS:
            raise PiecegridError(f"--kinds: unknown netlist kind '{k}' (known: {', '.join(KINDS)})")
    if "plain" not in kinds:
        raise PiecegridError("--kinds: plain is needed (the header's setting is on plain netlists)")
    sections = read_sections()
    asked = check_sections(_list(args.sections), sections)
    check_sections([kit.corner(c).models for c in ["tt"] + corners] + list(REFERENCE_SECTIONS), sections)
    for c in cells:
        kit.subckt(c)
        for corner in {"tt", *corners}:
            refuse(c, corner)
    if args.extracted is not None and not args.extracted.is_file():
        raise PiecegridError(f"--extracted {args.extracted}: no such file")
    if args.out.is_dir():
        raise PiecegridError(f"--out {args.out}: is a folder")
    if args.cache.is_dir():
        raise PiecegridError(f"--cache {args.cache}: is a folder")
    kit.require_tool("ngspice")
    return {"cells": cells, "corners": corners, "kinds": kinds, "sections": sections, "asked": asked}


def run(args, command: str, log=print) -> int:
    from .cache import Cache
    from .provenance import this_run, with_header
    from .runner import Runner
    t0 = time.monotonic()
    v = validate(args)
    cells, kinds = v["cells"], v["kinds"]
    notes = []
    netlists = {"plain": None}
    if "extracted" in kinds:
        if args.extracted is not None:
            netlists["extracted"] = args.extracted
        else:
            from .extract import extract_library
            netlists["extracted"] = extract_library(cells, "c", DEFAULT_EXTRACTED_DIR, log=log)
    runner = Runner(Cache(args.cache), jobs=args.jobs, progress=False)
    failed = 0

    def go(setting: Setting, tag: str) -> Outcome:
        nonlocal failed
        sim0, used0, w0 = runner.simulated, len(runner.used), time.monotonic()
        log(f"[{tag}] {setting.corner} tables, {setting.step}: {setting.describe()} ...", flush=True)
        try:
            o = measure(setting, cells, runner, netlists[setting.kind], args.every, log)
        except PiecegridError as exc:
            o = Outcome(setting, error=" ".join(str(exc).split()))
            failed += 1
        o.simulated, o.used, o.seconds = runner.simulated - sim0, len(runner.used) - used0, time.monotonic() - w0
        if o.ok:
            s = summary(o.blocks)
            log(f"[{tag}]   ratios " + " / ".join(f"{t} {_f(s['ratio'][t])}" for t in TABLES)
                + f"; {o.simulated} points simulated, {o.used} used, {o.seconds:.0f} s", flush=True)
        else:
            log(f"[{tag}]   failed: {o.error}", flush=True)
        return o

    ref_settings = [header_setting("tt", "reference")]
    if "extracted" in kinds:
        ref_settings.append(dataclasses.replace(ref_settings[0], kind="extracted"))
    ref_settings += [dataclasses.replace(ref_settings[0], section=s) for s in REFERENCE_SECTIONS]
    reference = [go(s, f"tt {i + 1}/{len(ref_settings)}") for i, s in enumerate(ref_settings)]
    results: dict = {}
    for corner in v["corners"]:
        base = header_setting(corner)
        plan = one_factor(base, v["asked"], TEMPERATURES.get(corner, ()), SUPPLIES.get(corner, ()),
                          [k for k in kinds if k != "plain"])
        outcomes = []
        for i, s in enumerate(plan):
            outcomes.append(go(s, f"{corner} {i + 1}/{len(plan)}+"))
        scored = [(o.setting, score(summary(o.blocks)["ratio"]) if o.ok else math.nan) for o in outcomes]
        seen = {s.key for s, _ in scored}
        extra = [s for s in combinations(base, scored) if s.key not in seen]
        for i, s in enumerate(extra):
            outcomes.append(go(s, f"{corner} combined {i + 1}/{len(extra)}"))
        if not extra:
            notes.append(f"{corner}: fewer than two factors beat the header's setting, so no combination was run.")
        results[corner] = outcomes
    total = {"simulated": runner.simulated, "processes": runner.processes, "jobs": args.jobs,
             "used": len(runner.used), "cache": args.cache, "wall": time.monotonic() - t0,
             "ngspice_seconds": sum(runner.cost.get(k, 0.0) for k in runner.used)}
    run_ = this_run(command)
    text = render(run_.label(), cells, args.every, reference, results, v["sections"], v["asked"],
                  netlists.get("extracted"), notes, total)
    write_atomic(args.out, with_header(text, run_))
    log(f"wrote {args.out} ({total['simulated']} points simulated, {total['wall']:.0f} s)")
    return 1 if failed else 0


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        args = parser().parse_args(argv)
    except SystemExit as exc:          # argparse's own errors and --help
        return exc.code if isinstance(exc.code, int) else 2
    command = " ".join(["python -m piecegrid.corner_gap", *argv])
    try:
        with interrupt.handling():
            return run(args, command)
    except PiecegridError as exc:
        print(f"piecegrid: error: {' '.join(str(exc).split())}", file=sys.stderr)
        return 1
    except (KeyboardInterrupt, interrupt.Interrupted) as exc:
        name = "SIGTERM" if getattr(exc, "signum", None) == signal.SIGTERM else "SIGINT"
        print(f"piecegrid: interrupted ({name}); finished batches are cached, rerun to resume", file=sys.stderr)
        return 128 + (signal.SIGTERM if name == "SIGTERM" else signal.SIGINT)


if __name__ == "__main__":
    raise SystemExit(main())
