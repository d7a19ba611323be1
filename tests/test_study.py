"""The interpolation-loss study on the CI sample: every comparison from fresh ngspice runs."""

import csv

import numpy as np

from piecegrid.characterize import TABLES
from piecegrid.compare import (CSV_HEAD, RELEASE_TOLERANCE, rel_error, transposed, worst_bilinear)
from piecegrid.liberty.reader import read_library
from piecegrid.models.bilinear import lookup
from piecegrid.models.linear import Linear


def test_shipped_tables_within_25_percent_median(study_sample):
    sh = [b for b in study_sample["blocks"] if b.model == "shipped"]
    assert sh, "no shipped comparison ran"
    for table in TABLES:
        err = np.abs(np.concatenate([b.err for b in sh if b.table == table]))
        assert np.median(err) <= 0.25, (table, np.median(err))


def test_release_grid_within_5_percent_at_unseen_points(study_sample):
    """Read the written release Liberty back and check it against the off-grid ngspice runs."""
    release = study_sample["release"]
    lib = study_sample["out"] / "liberty" / "piecegrid_tt.lib"
    _, cells = read_library(lib)
    offgrid = [b for b in study_sample["blocks"] if b.kind == "offgrid" and b.model == "bilinear"]
    checked = 0
    for cell, r in release.items():
        if r.grid is None:
            # none passes: the report must say so and by how much
            assert "misses by" in (study_sample["out"] / "report.md").read_text()
            continue
        for b in offgrid:
            arc, table = b.arc, b.table
            if arc.cell != cell or b.grid != r.grid.name:
                continue
            groups = cells[cell].arcs(arc.out, arc.pin, arc.sense)
            t = groups[0] if len(groups) == 1 else next(g for g in groups if g.when == arc.when)
            tab = t.tables[table]
            pred = lookup(tab.index_1, tab.index_2, tab.values, b.slew, b.load)
            worst = np.abs(rel_error(pred, b.ref)).max()
            assert worst <= RELEASE_TOLERANCE, (cell, arc.name, table, worst)
            checked += 1
    assert checked > 0, "no cell of the sample has a release grid to check"


def test_a_transposed_table_is_flagged(study_sample):
    release = study_sample["release"]
    passing = [r for r in release.values() if r.grid is not None]
    assert passing
    r = passing[0]
    at = next(t for t in study_sample["tables"][r.grid] if t.arc.cell == r.cell)
    ev = next(b for b in study_sample["blocks"] if b.kind == "offgrid" and b.arc == at.arc)
    from piecegrid.compare import Evals
    evals = Evals("offgrid", ev.slew, ev.load, {t: next(
        b.ref for b in study_sample["blocks"] if b.kind == "offgrid" and b.arc == at.arc and b.table == t)
        for t in TABLES})
    good = worst_bilinear(at, evals)
    bad = worst_bilinear(transposed(at), evals)
    assert max(good.values()) <= RELEASE_TOLERANCE
    flagged = [t for t, w in bad.items() if w > RELEASE_TOLERANCE]
    assert flagged, bad


def test_errors_csv_one_row_per_value(study_sample):
    path = study_sample["out"] / "errors.csv"
    with open(path) as fh:
        rows = csv.reader(fh)
        head = next(rows)
        n = sum(1 for _ in rows)
    assert head == CSV_HEAD
    assert n == sum(len(b.ref) for b in study_sample["blocks"])
    kinds = {b.kind for b in study_sample["blocks"]}
    assert {"offgrid", "beyond", "shipped"} <= kinds
    models = {b.model for b in study_sample["blocks"]}
    assert {"linear", "piecewise", "bilinear", "spline_log", "spline_linear", "surrogate", "shipped"} <= models


def test_offgrid_points_avoid_every_index_and_beyond_points_are_outside(study_sample):
    tables = study_sample["tables"]
    for b in study_sample["blocks"]:
        if b.model != "bilinear" or b.spacing_1 == "adaptive":
            continue
        idx = [t for g, ts in tables.items() for t in ts if t.arc == b.arc]
        s_idx = np.unique(np.concatenate([t.index_1 for t in idx]))
        l_idx = np.unique(np.concatenate([t.index_2 for t in idx]))
        lo_s, hi_s, lo_l, hi_l = s_idx[0], s_idx[-1], l_idx[0], l_idx[-1]
        if b.kind == "offgrid":
            assert len(b.slew) >= 50
            assert np.all(np.min(np.abs(b.slew[:, None] - s_idx[None, :]), axis=1) > 0.009 * b.slew)
            assert np.all(np.min(np.abs(b.load[:, None] - l_idx[None, :]), axis=1) > 0.009 * b.load)
            assert np.all((b.slew > lo_s) & (b.slew < hi_s) & (b.load > lo_l) & (b.load < hi_l))
        if b.kind == "beyond":
            assert np.all((b.slew < lo_s) | (b.slew > hi_s) | (b.load < lo_l) | (b.load > hi_l))


def test_surrogate_improves_with_runs(study_sample):
    med = {}
    for n in (12, 49):
        e = [b.err for b in study_sample["blocks"] if b.model == "surrogate" and b.size == n and b.kind == "offgrid"]
        med[n] = np.median(np.abs(np.concatenate(e)))
    assert med[49] < med[12], med


def test_linear_table_library_is_the_linear_model(study_sample):
    out = study_sample["out"] / "liberty"
    _, lin = read_library(out / "piecegrid_tt_linear_table.lib")
    ref = max((g for g in study_sample["tables"] if g.spacing_1 == "log" and g.spacing_2 == "log"),
              key=lambda g: g.size)
    for at in study_sample["tables"][ref]:
        cell = lin[at.arc.cell]
        groups = cell.arcs(at.arc.out, at.arc.pin, at.arc.sense)
        if not groups:
            continue
        tab = groups[0].tables["cell_rise"]
        fit = Linear(at.index_1, at.index_2, at.values["cell_rise"])
        loads = np.array([0.0002, 0.01, 0.3])
        np.testing.assert_allclose(lookup(tab.index_1, tab.index_2, tab.values, 0.2, loads),
                                   fit(0.2, loads), rtol=1e-4, atol=1e-6)


def test_adaptive_placement_is_never_worse_on_the_dense_run(study_sample):
    from piecegrid.compare import FLOOR
    from piecegrid.models.adaptive import dense_table, worst_error
    tables = study_sample["tables"]
    nines = [g for g in tables if g.size == 9 and g.spacing_1 != "adaptive"]
    adaptive = next(g for g in tables if g.spacing_1 == "adaptive")
    for at in tables[adaptive]:
        members = [t for g in nines for t in tables[g] if t.arc == at.arc]
        i1, i2, vals = dense_table(members)
        p1 = np.searchsorted(i1, at.index_1)
        p2 = np.searchsorted(i2, at.index_2)
        assert np.all(i1[p1] == at.index_1) and np.all(i2[p2] == at.index_2)
        ours = worst_error(i1, i2, vals, p1, p2, FLOOR)
        for m in members:
            theirs = worst_error(i1, i2, vals, np.searchsorted(i1, m.index_1), np.searchsorted(i2, m.index_2), FLOOR)
            assert ours <= theirs + 1e-12


def test_report_plots_and_summary(study_sample):
    out = study_sample["out"]
    report = (out / "report.md").read_text()
    for section in ("## offgrid", "## beyond", "## Release grid per cell", "## Shipped tables", "## Worst arcs"):
        assert section in report
    pngs = list((out / "plots").glob("*.png"))
    assert any(p.name.startswith("hist_bilinear_offgrid") for p in pngs)
    assert any(p.name.startswith("surface_") for p in pngs)
    for p in pngs:
        assert p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(study_sample["summary"].splitlines()) < 200
