"""The interpolation-loss study on the CI sample: every comparison from fresh ngspice runs."""

import csv

import numpy as np
import pytest

from piecegrid import kit

from piecegrid.characterize import TABLES
from piecegrid.compare import CSV_HEAD, RELEASE_TOLERANCE, Evals, rel_error, worst_bilinear
from piecegrid.grid import round_sig
from piecegrid.liberty.reader import read_library
from piecegrid.models.bilinear import lookup
from piecegrid.models.linear import Linear


def test_shipped_tables_within_25_percent_median(study_sample):
    """The plain bound on raw shipped tables at tt, as the set's gates measured it and as recomputed here."""
    from piecegrid import targets
    sh = [b for b in study_sample["blocks"] if b.model == "shipped"]
    assert sh, "no shipped comparison ran"
    got = {v.where: v for v in study_sample["result"].verdicts if v.gate == "shipped_median"}
    for table in TABLES:
        err = np.abs(np.concatenate([b.err for b in sh if b.table == table]))
        assert got[table].measured == pytest.approx(float(np.median(err)), rel=1e-12)
        assert np.median(err) <= targets.shipped_median("plain"), (table, np.median(err))


def test_the_release_holds_what_passed_and_the_candidate_says_it_is_no_release(study_sample):
    r = study_sample["result"]
    assert r.decision.released and r.release_path is not None and not r.decision.lines()
    _, cells = read_library(r.release_path)
    assert set(cells) == set(r.decision.kept) == set(r.release)
    cand = study_sample["out"] / "liberty" / "piecegrid_tt_candidate.lib"
    assert "STUDY OUTPUT, NOT A RELEASE" in cand.read_text()[:3000]
    assert "STUDY OUTPUT, NOT A RELEASE" not in r.release_path.read_text()[:3000]
    for p in r.paths:
        if p.name != cand.name:
            assert "STUDY OUTPUT, NOT A RELEASE" in p.read_text()[:3000], p.name


@pytest.mark.parametrize("factor", [1.08, 0.92])
def test_a_planted_miss_is_left_out_and_listed_and_its_neighbours_kept(study_sample, tmp_path, factor):
    """One cell's tables scaled past the 5 % bound (up, and down) in a copy of the study's results: the cell
    is left out of the release library and listed with its measured error; the cells next to it are kept."""
    import copy
    import dataclasses
    import json
    from piecegrid import targets, unmet
    from piecegrid.gates import cell_verdicts, decide
    from piecegrid.provenance import Run
    from piecegrid.study import write_release
    r = study_sample["result"]
    release = copy.deepcopy(r.release)
    victim = kit.full_name("buf_1")
    for at in release[victim].tables:
        for t in TABLES:
            at.values[t] = at.values[t] * factor
    verdicts = cell_verdicts(release) + [v for v in r.verdicts if v.gate != "release_worst"]
    d = decide(list(release), verdicts)
    assert list(d.left_out) == [victim] and set(d.kept) == set(release) - {victim} and d.released
    lib = write_release(r.ch, release, tmp_path / "planted.lib", "planted", cells=d.kept)
    _, cells = read_library(lib)
    assert victim not in cells and set(cells) == set(d.kept)
    planted = dataclasses.replace(r, release=release, verdicts=verdicts, decision=d, release_path=lib)
    record = tmp_path / "gates-tt.json"
    record.write_text(json.dumps(planted.gates_record(Run("test", "0000000", True, "2026-12-17T00:00Z"))))
    rows = unmet.gate_rows(record, targets.read())
    mine = [x for x in rows if x.what.startswith("release_worst")]
    assert len(mine) == 1 and mine[0].where.endswith("/ buf_1") and "left out" in mine[0].reason
    worst = next(v for v in verdicts if v.cell == victim)
    assert mine[0].measured == f"{100 * worst.measured:.2f} %" and worst.measured > targets.limit("release_worst")


def _release_group(cells, at):
    """The written timing group of an arc of the release: its `when` group, or the only group."""
    arc = at.arc
    groups = cells[arc.cell].arcs(arc.out, arc.pin, arc.sense)
    named = [g for g in groups if g.when == arc.when and arc.when]
    return named[0] if named else next(g for g in groups if not g.when)


def test_release_grid_within_5_percent_at_unseen_points(study_sample, figures):
    """Every cell of the sample has a certified grid; read the written release Liberty back and check
    every timing group's tables against the validation ngspice runs. No cell is skipped."""
    release = study_sample["release"]
    lib = study_sample["out"] / "liberty" / "piecegrid_tt.lib"
    _, cells = read_library(lib)
    assert set(release) == {a.cell for g in study_sample["tables"] for a in (t.arc for t in study_sample["tables"][g])}
    worst_seen = {}
    for cell, r in release.items():
        assert r.chosen is not None, f"{cell}: no certified grid ({r.best.label}, worst {100 * r.worst:.2f} %)"
        for at in r.tables:
            cert = r.chosen.certificates[at.arc]
            assert cert.n >= 64
            g = _release_group(cells, at)
            for t in TABLES:
                tab = g.tables[t]
                pred = lookup(tab.index_1, tab.index_2, tab.values, cert.slew, cert.load)
                e = np.abs(rel_error(pred, cert.ref[t])).max()
                assert e <= RELEASE_TOLERANCE, (at.arc.name, t, e)
                assert abs(e - cert.worst[t]) < 1e-4        # the certificate states what the file gives
                worst_seen[cell] = max(worst_seen.get(cell, 0), e)
    figures.append("certified release (CI sample): " + ", ".join(
        f"{kit.short_name(c)} {release[c].chosen.label} worst {100 * w:.2f} % at {release[c].validation_points} "
        f"validation points" for c, w in worst_seen.items()))


# CI's own independent sample: a seed, a count and an order of its own, not certify.held_out's (HELD_OUT_SEED,
# HELD_OUT_PER_ARC, slew drawn before load, cells first to last), whose points the study already ran
CI_SAMPLE_SEED = 20261221
CI_SAMPLE_PER_GROUP = 12


def fresh_results(runner, keys, call):
    """call()'s result, after asserting that ngspice ran every one of `keys` in this call: each a cache miss
    counted by the runner (Runner.fresh), none served from the cache or run earlier in the session."""
    before = set(runner.fresh)
    out = call()
    ran = (runner.fresh - before) & set(keys)
    assert keys and len(ran) == len(set(keys)), (f"{len(set(keys)) - len(ran)} of {len(set(keys))} points were "
                                                 f"served from the cache, not simulated in this run")
    return out, len(ran)


def ci_sample(study_sample) -> list:
    """(arc tables, points) per timing group of the release: log-uniform in its index range, load drawn before
    slew, cells and groups last to first; each point checked to be none the study ran (selection, validation,
    dense, table, held-out) and > 1 % from every index."""
    from piecegrid.certify import ran_for
    from piecegrid.points import check_apart, log_uniform_apart
    rng = np.random.default_rng(CI_SAMPLE_SEED)
    store = study_sample["certifier"].store
    plan = []
    for cell, r in reversed(list(study_sample["release"].items())):
        for at in reversed(r.tables):
            i1 = np.unique(np.concatenate([at.indices(t)[0] for t in TABLES]))
            i2 = np.unique(np.concatenate([at.indices(t)[1] for t in TABLES]))
            before = ran_for(r, at.arc) | set(store[at.arc]) | set(r.held_out_points[at.arc])
            pts = log_uniform_apart(rng, (i1[0], i1[-1]), (i2[0], i2[-1]), i1, i2, CI_SAMPLE_PER_GROUP,
                                    avoid=before, load_first=True)
            check_apart(pts, i1, i2, before, f"{at.arc.name}: CI's independent sample")
            plan.append((at, pts))
    return plan


def test_certified_grids_hold_at_an_independent_random_sample(study_sample, figures, tmp_path):
    """Fresh ngspice runs at random points of CI's own draw, none of which the study ran: each simulated in this
    call (cache misses counted, > 0 and equal to its points; served from the cache fails), read with the written
    release Liberty; its worst over release_worst (5 %) fails CI. The sample runs on a cache of its own, empty at
    the start, so a local PIECEGRID_TEST_CACHE kept from an earlier run cannot serve it (CI's cache is empty
    anyway)."""
    from piecegrid.cache import Cache
    from piecegrid.runner import Runner
    from piecegrid import targets
    from piecegrid.certify import HELD_OUT_PER_ARC, HELD_OUT_SEED
    from piecegrid.points import MAX_CERTIFICATIONS, validation_seed
    assert CI_SAMPLE_SEED != HELD_OUT_SEED and CI_SAMPLE_PER_GROUP != HELD_OUT_PER_ARC
    assert CI_SAMPLE_SEED not in {validation_seed(k) for k in range(MAX_CERTIFICATIONS)}
    ch = study_sample["ch"]
    lib = study_sample["out"] / "liberty" / "piecegrid_tt.lib"
    _, cells = read_library(lib)
    plan = ci_sample(study_sample)
    points = [p for at, pts in plan for s, ld in pts for p in ch.points_at([at.arc], [s], [ld])]
    measurers = ch.measurers()
    keys = [measurers[p.arc.cell].tran_task(p).key for p in points]
    own = Runner(Cache(tmp_path / "ci_sample.sqlite"), jobs=ch.runner.jobs, progress=False)
    study_runner, ch.runner = ch.runner, own
    try:
        results, ran = fresh_results(own, keys, lambda: ch.measure_points(points, "CI's independent sample"))
    finally:
        ch.runner = study_runner
    assert ran == len(points) > 0
    results = iter(results)
    worst = (0.0, "")
    for at, pts in plan:
        ev = Evals.from_results("random", [next(results) for _ in pts])
        g = _release_group(cells, at)
        for t in TABLES:
            tab = g.tables[t]
            e = np.abs(rel_error(lookup(tab.index_1, tab.index_2, tab.values, ev.slew, ev.load), ev.values[t]))
            k = int(e.argmax())
            if e[k] > worst[0]:
                worst = (float(e[k]), f"{at.arc.name} {t} at ({ev.slew[k]:g} ns, {ev.load[k]:g} pF)")
    figures.append(f"CI's independent random sample ({CI_SAMPLE_PER_GROUP} per timing group, seed {CI_SAMPLE_SEED}, "
                   f"{ran} fresh ngspice points, none from the cache): worst {100 * worst[0]:.2f} % at {worst[1]}")
    assert worst[0] <= targets.limit("release_worst"), worst


def _made_up_tasks(n):
    from collections import namedtuple
    from piecegrid.runner import Task
    circ = namedtuple("Circuit", "cell")("made_up_cell")           # hashable, as the runner groups by it
    return [Task(circ, f"made-up key {k}", lambda i: "", f"made-up point {k}") for k in range(n)]


def test_the_fresh_count_fails_when_points_are_served_from_the_cache(tmp_path, monkeypatch):
    """fresh_results on a runner (no ngspice: its batches made up): points run in the call pass and are counted;
    the same points again, now in the cache, fail; so does a call where one point of several came from it."""
    from piecegrid.cache import Cache
    from piecegrid.runner import Runner
    runner = Runner(Cache(tmp_path / "c.sqlite"), jobs=1, progress=False)
    monkeypatch.setattr(runner, "_run_batch", lambda batch, left=None: {str(i): {"v": 1.0} for i in range(len(batch))})
    tasks = _made_up_tasks(3)
    keys = [t.key for t in tasks]
    _, ran = fresh_results(runner, keys, lambda: runner.run(tasks))
    assert ran == 3 and runner.simulated == 3
    with pytest.raises(AssertionError, match="3 of 3 points were served from the cache"):
        fresh_results(runner, keys, lambda: runner.run(tasks))
    other = Runner(Cache(tmp_path / "c.sqlite"), jobs=1, progress=False)     # a later session on the same cache
    monkeypatch.setattr(other, "_run_batch", lambda batch, left=None: {str(i): {"v": 2.0} for i in range(len(batch))})
    more = tasks[:1] + _made_up_tasks(5)[3:]
    with pytest.raises(AssertionError, match="1 of 3 points were served from the cache"):
        fresh_results(other, [t.key for t in more], lambda: other.run(more))
    with pytest.raises(AssertionError):
        fresh_results(other, [], lambda: None)                            # nothing run is no pass


def test_validation_is_disjoint_from_selection(study_sample):
    """The points that certify a grid are not the points that chose it, nor its table points."""
    for r in study_sample["release"].values():
        c = r.chosen
        assert c.mode != "regular" or c.selection_points, c.label
        for at in r.tables:
            cert = c.certificates[at.arc]
            val = set(zip(cert.slew.tolist(), cert.load.tolist()))
            sel = set(c.selection_points[at.arc])
            idx = [at.indices(t) for t in TABLES]
            table_pts = {(float(s), float(ld)) for i1, i2 in idx for s in i1 for ld in i2}
            assert not (val & sel) and not (val & table_pts)
            assert sel, "no selection runs"
            all_1 = np.unique(np.concatenate([i[0] for i in idx]))
            all_2 = np.unique(np.concatenate([i[1] for i in idx]))
            assert np.all(np.min(np.abs(cert.slew[:, None] - all_1[None, :]), axis=1) > 0.0099 * cert.slew)
            assert np.all(np.min(np.abs(cert.load[:, None] - all_2[None, :]), axis=1) > 0.0099 * cert.load)


def test_each_certification_has_a_draw_of_its_own_and_the_held_out_sample_is_apart(study_sample, figures):
    """Per cell: the k-th certification drew with seed 29 + k, its points none of an earlier draw's, none of the
    candidate's selection or table points, each > 1 % from its indices; the last one is the chosen candidate; the
    held-out sample none of any of those, nor within 1 % of a released index."""
    from piecegrid.certify import ran_for
    from piecegrid.points import VALIDATION_SEED, check_apart
    lines = []
    for cell, r in study_sample["release"].items():
        assert r.certifications and r.certifications[-1] is r.chosen, cell
        earlier: dict = {}
        for k, x in enumerate(r.certifications):
            assert (x.draw, x.seed) == (k, VALIDATION_SEED + k)
            for a, cert in x.certificates.items():
                per = x.indices[a]
                i1 = np.unique(np.concatenate([ij[0] for ij in per.values()]))
                i2 = np.unique(np.concatenate([ij[1] for ij in per.values()]))
                table = {(float(s), float(ld)) for s in i1 for ld in i2}
                pts = list(zip(cert.slew.tolist(), cert.load.tolist()))
                check_apart(pts, i1, i2, earlier.get(a, set()) | set(x.selection_points[a]) | table,
                            f"{cell} draw {k}")
            for a, c in x.certificates.items():
                earlier.setdefault(a, set()).update(zip(c.slew.tolist(), c.load.tolist()))
        for at in r.tables:
            i1 = np.unique(np.concatenate([at.indices(t)[0] for t in TABLES]))
            i2 = np.unique(np.concatenate([at.indices(t)[1] for t in TABLES]))
            check_apart(r.held_out_points[at.arc], i1, i2, ran_for(r, at.arc), f"{cell} held-out")
        lines.append(f"{kit.short_name(cell)} {len(r.certifications)} ({', '.join(map(str, r.certification_points))})")
    figures.append("certifications made (validation points each): " + "; ".join(lines))


def test_optimised_indices_beat_the_log_grid_on_the_dense_run(study_sample):
    """Placement by optimisation is never worse on the dense ngspice run than the log grid it starts from."""
    from piecegrid.compare import FLOOR
    from piecegrid.grid import index
    from piecegrid.models.placement import Placer, place
    cert = study_sample["certifier"]
    arc = next(a for a in cert.arcs if a.cell.endswith("clkinv_8"))
    r1, r2 = cert.ranges(arc.cell, arc.out)
    dense = [cert.dense(arc)]
    for n in (5, 7):
        p = place(dense, r1, r2, n, FLOOR)
        log = Placer(dense, r1, r2, FLOOR).error(index(*r1, n, "log"), index(*r2, n, "log"))[0]
        assert p.worst < log, (n, p.worst, log)
        assert p.index_1[0] == r1[0] and p.index_1[-1] == r1[1] and np.all(np.diff(p.index_1) > 0)


def test_a_transposed_table_is_flagged(study_sample):
    from tests.faults.data import transposed       # a deliberate test fault (tests/faults/data.py)
    r = next(iter(study_sample["release"].values()))
    at = r.tables[0]
    cert = r.chosen.certificates[at.arc]
    from piecegrid.compare import Evals
    evals = Evals("validation", cert.slew, cert.load, cert.ref)
    good = worst_bilinear(at, evals)
    bad = worst_bilinear(transposed(at), evals)
    assert max(good.values()) <= RELEASE_TOLERANCE
    flagged = [t for t, w in bad.items() if w > RELEASE_TOLERANCE]
    assert flagged, bad


def test_opensta_flags_loads_and_slews_past_the_certified_reach(study_sample):
    """max_capacitance / max_transition of the release library stop at the reach: a load or input slew
    just past it is flagged by report_check_types, one just inside is not."""
    from piecegrid.proofs.limits import violations
    lib = study_sample["out"] / "liberty" / "piecegrid_tt.lib"
    _, cells = read_library(lib)
    for cell, r in study_sample["release"].items():
        lim = r.limits()
        at = r.tables[0]
        pin, out = at.arc.pin, at.arc.out
        cap, slew = lim[out]["max_capacitance"], lim[pin]["max_transition"]
        assert cells[cell].pins[out]["max_capacitance"] == pytest.approx(cap)
        assert cells[cell].pins[pin]["max_transition"] == pytest.approx(slew)
        inst_in, inst_out = f"u1/{pin}", f"u1/{out}"
        inside = violations(lib, cells[cell], pin, out, slew * 0.99, cap * 0.99)
        past_load = violations(lib, cells[cell], pin, out, slew * 0.5, cap * 1.01)
        past_slew = violations(lib, cells[cell], pin, out, slew * 1.01, cap * 0.5)
        # (the output's own max_slew may fire: its max_transition is the header's, not a table limit)
        assert "max_slew" not in inside.get(inst_in, set()), (cell, inside)
        assert "max_capacitance" not in inside.get(inst_out, set()), (cell, inside)
        assert "max_capacitance" in past_load.get(inst_out, set()), (cell, past_load)
        assert "max_slew" not in past_load.get(inst_in, set()), (cell, past_load)
        assert "max_slew" in past_slew.get(inst_in, set()), (cell, past_slew)
        assert "max_capacitance" not in past_slew.get(inst_out, set()), (cell, past_slew)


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
        if b.model != "bilinear" or b.spacing_1 == "certified":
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


def test_report_plots_and_summary(study_sample):
    out = study_sample["out"]
    report = (out / "report.md").read_text()
    for section in ("## offgrid", "## beyond", "## Certified release grid per cell", "## Shipped tables",
                    "## Worst arcs"):
        assert section in report
    pngs = list((out / "plots").glob("*.png"))
    assert any(p.name.startswith("hist_bilinear_offgrid") for p in pngs)
    assert any(p.name.startswith("surface_") for p in pngs)
    assert {p.name for p in pngs} >= {f"errormap_{kit.short_name(c)}.png" for c in study_sample["release"]}
    for p in pngs:
        assert p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(study_sample["summary"].splitlines()) < 200
