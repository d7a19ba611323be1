"""What goes into a release library (piecegrid/gates.py), on made-up tables and runs: each gate just past its
limit on each side, one item failing among several, worst values in both orders, and garbled inputs."""

from __future__ import annotations

from types import SimpleNamespace

import numpy as np
import pytest

from piecegrid import targets
from piecegrid.certify import Candidate, Certificate, CellRelease
from piecegrid.characterize import TABLES, ArcTables
from piecegrid.compare import Block
from piecegrid.gates import Verdict, cell_verdicts, decide, proof_verdicts, shipped_verdicts
from piecegrid.logic import Arc

LIM = targets.limit("release_worst")
I1 = np.array([0.01, 0.1, 1.0])
I2 = np.array([0.001, 0.01, 0.1])
# a table whose corners all differ (and no plane): bilinear is exact only at the index points
BASE = np.array([[0.020, 0.031, 0.150], [0.045, 0.058, 0.190], [0.210, 0.236, 0.420]])


def _arc(cell="sky130_fd_sc_hd__nand2_1", pin="A"):
    return Arc(cell, pin, "Y", "negative_unate", (("B", 1),))


def _release(cell, errors, pin="A"):
    """A CellRelease of one arc whose validation runs differ from the table's lookup by the given relative
    errors (one per table, at the last point): the worst must come out as the largest of them."""
    arc = _arc(cell, pin)
    values = {t: BASE * (1 + 0.1 * k) for k, t in enumerate(TABLES)}
    at = ArcTables(arc, I1, I2, values)
    slew = np.array([0.03, 0.3, 0.6])            # off the grid on both axes, the last in the last interval
    load = np.array([0.004, 0.04, 0.07])
    from piecegrid.models.bilinear import lookup
    ref = {}
    for t, e in zip(TABLES, errors):
        pred = lookup(I1, I2, values[t], slew, load)
        r = pred.copy()
        r[-1] = pred[-1] / (1 + e)               # (pred - ref) / ref = e at the last point
        ref[t] = r
    cert = Certificate({t: 0.0 for t in TABLES}, {t: (0, 0) for t in TABLES}, 3, slew, load, ref)
    cand = Candidate(cell, 3, "regular", "3x3_log_log", {arc: {t: (I1, I2) for t in TABLES}})
    cand.certificates[arc] = cert
    return CellRelease(cell, cand, [at], [cand])


@pytest.mark.parametrize("order", [(0.01, 0.02, 0.03, 0.04), (0.04, 0.03, 0.02, 0.01), (0.02, 0.04, 0.01, 0.03)])
def test_a_cell_s_worst_is_the_largest_table_error_in_any_order(order):
    v = cell_verdicts({"c": _release("c", order)})[0]
    assert v.measured == pytest.approx(0.04, rel=1e-5)
    assert TABLES[order.index(0.04)] in v.detail            # where: the table that holds it
    assert v.met


@pytest.mark.parametrize("excess, met", [(-1e-4, True), (+1e-4, False)])
def test_release_worst_just_inside_and_just_past_the_limit(excess, met):
    v = cell_verdicts({"c": _release("c", (0.0, 0.0, LIM + excess, 0.0))})[0]
    assert v.met is met and v.measured == pytest.approx(LIM + excess, rel=1e-5)


def test_negative_errors_count_by_magnitude():
    v = cell_verdicts({"c": _release("c", (0.0, -(LIM + 1e-3), 0.0, 0.0))})[0]
    assert not v.met


def test_one_cell_missing_among_several_is_left_out_and_the_others_kept():
    rel = {"a": _release("a", (0.01,) * 4), "b": _release("b", (0.01, 0.01, LIM + 0.01, 0.01)),
           "c": _release("c", (0.02,) * 4)}
    d = decide(list(rel), cell_verdicts(rel))
    assert d.kept == ["a", "c"] and list(d.left_out) == ["b"] and d.released
    assert any("left out" in line and "release_worst" in line for line in d.lines())


def test_a_cell_without_a_certified_grid_is_left_out():
    r = _release("a", (0.01,) * 4)
    r.chosen = None
    r.tried[0].selection_worst = 0.09
    r.tried[0].certificates = {}
    d = decide(["a"], cell_verdicts({"a": r}))
    assert not d.kept and not d.released


def test_a_missing_validation_run_is_a_miss_not_a_pass():
    r = _release("a", (0.01,) * 4)
    r.chosen.certificates = {}
    v = cell_verdicts({"a": r})[0]
    assert not v.met and "no validation runs" in v.detail


def _shipped(table, errs, cell="sky130_fd_sc_hd__nand2_1"):
    ref = np.ones(len(errs))
    return Block(_arc(cell), table, "shipped", 7, "shipped", "shipped", "shipped", ref, ref, ref,
                 ref * (1 + np.asarray(errs)))


@pytest.mark.parametrize("kind", ["plain", "extracted"])
@pytest.mark.parametrize("excess, met", [(-1e-3, True), (+1e-3, False)])
def test_shipped_median_just_inside_and_past_each_bound(kind, excess, met):
    b = targets.shipped_median(kind)
    blocks = [_shipped(t, [b + excess, -(b + excess), b + excess]) for t in TABLES]
    vs = shipped_verdicts(blocks, kind)
    assert [v.met for v in vs] == [met] * 4


def test_one_table_missing_the_shipped_median_keeps_the_set_out():
    b = targets.shipped_median("plain")
    blocks = [_shipped(t, [0.01, 0.02, 0.03]) for t in TABLES]
    blocks[2] = _shipped(TABLES[2], [b + 0.1, b + 0.2, 0.0])        # median b + 0.1 on rise_transition
    vs = shipped_verdicts(blocks, "plain")
    assert [v.where for v in vs if not v.met] == [TABLES[2]]
    d = decide(["x"], vs)
    assert not d.released and [v.where for v in d.set_misses] == [TABLES[2]]


def test_the_shipped_median_is_read_raw_whatever_the_order_of_cells():
    b = targets.shipped_median("plain")
    one = [_shipped(t, [0.9 * b], "c1") for t in TABLES] + [_shipped(t, [1.2 * b, 1.3 * b], "c2") for t in TABLES]
    for blocks in (one, one[::-1]):
        assert all(v.measured == pytest.approx(1.2 * b) and not v.met for v in shipped_verdicts(blocks, "plain"))


def test_no_shipped_comparison_is_a_miss():
    vs = shipped_verdicts([], "plain")
    assert len(vs) == 4 and not any(v.met for v in vs) and all("no shipped comparison" in v.detail for v in vs)


def _path(name, edge, sta, spice, mismatch=()):
    from piecegrid.proofs.paths import PathResult
    return PathResult(name, edge, sta, spice, [("u1/Y", sta, spice, s, n) for s, n in (mismatch or [("^", "^")])])


def _agree(ok=True):
    return SimpleNamespace(agrees=ok, table="cell_rise")


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("excess, met", [(-1e-4, True), (+1e-4, False)])
def test_timed_path_just_inside_and_past_the_limit_on_both_sides(sign, excess, met):
    lim = targets.limit("timed_path")
    spice = 1.0
    proofs = SimpleNamespace(paths=[_path("p", "rise", spice * (1 + sign * (lim + excess)), spice)],
                             dcalc=[("c", "A", "Y", "neg", "", _agree())])
    v = [x for x in proof_verdicts(proofs) if x.gate == "timed_path"][0]
    assert v.met is met


def test_one_path_edge_failing_among_several_and_a_swapped_edge():
    proofs = SimpleNamespace(paths=[_path("p", "rise", 1.0, 1.0), _path("p", "fall", 1.3, 1.0),
                                    _path("q", "rise", 1.0, 1.0, [("^", "v")])],
                             dcalc=[("c", "A", "Y", "neg", "", _agree())])
    vs = [x for x in proof_verdicts(proofs) if x.gate == "timed_path"]
    assert [x.met for x in vs] == [True, False, False]
    assert "opposite edge" in vs[2].detail


def test_no_path_and_no_dcalc_are_misses():
    vs = proof_verdicts(SimpleNamespace(paths=[], dcalc=[]))
    assert {(v.gate, v.met) for v in vs} == {("timed_path", False), ("dcalc", False)}


def test_one_dcalc_table_disagreeing_keeps_the_set_out():
    proofs = SimpleNamespace(paths=[_path("p", "rise", 1.0, 1.0)],
                             dcalc=[("c", "A", "Y", "neg", "", _agree()), ("c", "B", "Y", "neg", "", _agree(False))])
    d = decide(["c"], proof_verdicts(proofs))
    assert not d.released and d.set_misses[0].gate == "dcalc" and d.set_misses[0].measured == 1


def test_decide_keeps_the_set_s_order_and_releases_nothing_without_cells():
    assert not decide([], []).released
    d = decide(["b", "a"], [Verdict("release_worst", "a", 0.01, LIM, True, cell="a"),
                            Verdict("release_worst", "b", 0.01, LIM, True, cell="b")])
    assert d.kept == ["b", "a"]


# ------------------------------------------------------------------ one item failing among many (issue 22)
# Each check over several items: exactly one planted just past the limit (on each side of it, and for each term
# of the verdict), every other just inside; the verdict names that item alone.

TEN = [f"sky130_fd_sc_hd__x{k}" for k in range(10)]
TERMS = list(TABLES) + ["default group", "no certified grid", "no validation runs"]


def _with_default(cell, err):
    """A release whose `when` group is clean (1 % everywhere) and whose default group is off by err at one point."""
    r = _release(cell, (0.01,) * 4)
    at = r.tables[0]
    key = (at.arc.cell, at.arc.out, at.arc.pin, at.arc.sense)
    cert = r.chosen.certificates[at.arc]
    from piecegrid.models.bilinear import lookup
    ref = {}
    for t in TABLES:
        pred = lookup(I1, I2, at.values[t], cert.slew, cert.load)
        r_ = pred / 1.01
        if t == "cell_fall":
            r_[1] = pred[1] / (1 + err)
        ref[t] = r_
    r.defaults = {key: at}
    r.default_certs = {key: Certificate({t: 0.0 for t in TABLES}, {t: (0, 0) for t in TABLES}, 3, cert.slew,
                                        cert.load, ref)}
    return r


def _planted(cell, term, err):
    if term in TABLES:
        return _release(cell, tuple(err if t == term else 0.049 for t in TABLES))
    if term == "default group":
        return _with_default(cell, err)
    r = _release(cell, (0.01,) * 4)
    if term == "no certified grid":
        r.chosen = None
        r.tried[0].selection_worst = abs(err)
        r.tried[0].certificates = {}
    else:
        r.chosen.certificates = {}
    return r


@pytest.mark.parametrize("sign", [+1, -1], ids=["table above ngspice", "table below ngspice"])
@pytest.mark.parametrize("term", TERMS)
def test_one_cell_of_ten_at_5_05_percent_is_left_out_alone(term, sign):
    """The certificate over ten cells, one cell's validation error at 5.05 % (the table above ngspice, then below
    it), the nine others at 4.9 % (their own side): that cell alone is left out, named, with its term."""
    bad = TEN[6]
    rel = {c: (_planted(c, term, sign * 0.0505) if c == bad else _release(c, (sign * 0.049,) * 4)) for c in TEN}
    vs = cell_verdicts(rel)
    assert [v.cell for v in vs if not v.met] == [bad]
    d = decide(TEN, vs)
    assert d.kept == [c for c in TEN if c != bad] and list(d.left_out) == [bad] and d.released
    lines = d.lines()
    assert len(lines) == 1 and lines[0].startswith("left out x6: release_worst")
    v = next(v for v in vs if v.cell == bad)
    if term in TABLES:
        assert v.measured == pytest.approx(0.0505, rel=1e-4) and term in v.detail
    elif term == "default group":
        assert v.measured == pytest.approx(0.0505, rel=1e-4) and "default group" in v.detail and "cell_fall" in v.detail
    elif term == "no certified grid":
        assert "no size up to" in v.detail
    else:
        assert "no validation runs" in v.detail
    assert all(v.measured == pytest.approx(0.049, rel=1e-4) for v in vs if v.cell != bad)


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("kind", ["plain", "extracted"])
def test_one_table_just_past_the_shipped_median_among_four(kind, table, sign):
    """The shipped median per table: one table's median just past the bound (errors of one sign, then the other),
    the other three just inside; that table alone misses and keeps the set out, named."""
    b = targets.shipped_median(kind)
    blocks = [_shipped(t, [sign * (b + 1e-3 if t == table else b - 1e-3)] * 3) for t in TABLES]
    vs = shipped_verdicts(blocks, kind)
    assert [v.where for v in vs if not v.met] == [table]
    d = decide(["x"], vs)
    assert [v.where for v in d.set_misses] == [table] and len(d.lines()) == 1 and table in d.lines()[0]


@pytest.mark.parametrize("term", ["late", "early", "opposite edge"])
def test_one_path_edge_of_six_failing_is_named_alone(term):
    """Three paths, two input edges each: one edge's OpenSTA arrival just past the limit late, then early, or timed
    on the opposite edge at one pin; the five others just inside (late and early): that edge alone misses."""
    lim = targets.limit("timed_path")
    paths = []
    for k, name in enumerate(("p", "q", "r")):
        for j, edge in enumerate(("rise", "fall")):
            inside = 1 + (lim - 1e-4) * (1 if (k + j) % 2 else -1)
            paths.append(_path(name, edge, inside, 1.0))
    bad = {"late": _path("q", "fall", 1 + lim + 1e-4, 1.0), "early": _path("q", "fall", 1 - lim - 1e-4, 1.0),
           "opposite edge": _path("q", "fall", 1.0, 1.0, [("^", "^"), ("v", "^")])}[term]
    paths[3] = bad
    vs = proof_verdicts(SimpleNamespace(paths=paths, dcalc=[("c", "A", "Y", "neg", "", _agree())]))
    assert [v.where for v in vs if not v.met] == ["q fall"]
    d = decide(["c"], vs)
    assert len(d.lines()) == 1 and "timed_path q fall" in d.lines()[0]


def test_one_dcalc_group_of_several_disagreeing_is_named():
    groups = [("sky130_fd_sc_hd__x1", "A", "Y", "neg", "", _agree()), ("sky130_fd_sc_hd__x1", "B", "Y", "neg", "B", _agree()),
              ("sky130_fd_sc_hd__x2", "A", "X", "pos", "", SimpleNamespace(agrees=False, table="fall_transition")),
              ("sky130_fd_sc_hd__x3", "A", "Y", "neg", "", _agree())]
    v = next(v for v in proof_verdicts(SimpleNamespace(paths=[_path("p", "rise", 1.0, 1.0)], dcalc=groups))
             if v.gate == "dcalc")
    assert not v.met and v.measured == 1 and "first: x2 A->X fall_transition" in v.detail


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("bad", range(3))
def test_one_arc_of_three_past_the_limit_is_named_in_its_cell_s_verdict(bad, sign):
    """One cell, three timing groups (A with B high, A with B low, B): one group's validation error at 5.05 % (each
    side), the others at 4.9 %: the cell misses, and its verdict's where names that group alone."""
    arcs = [Arc("sky130_fd_sc_hd__x0", "A", "Y", "negative_unate", (("B", 1),)),
            Arc("sky130_fd_sc_hd__x0", "A", "Y", "negative_unate", (("B", 0),)),
            Arc("sky130_fd_sc_hd__x0", "B", "Y", "negative_unate", (("A", 1),))]
    parts = [_release("sky130_fd_sc_hd__x0", (sign * (0.0505 if k == bad else 0.049),) * 4) for k in range(3)]
    cand = Candidate("sky130_fd_sc_hd__x0", 3, "regular", "3x3_log_log", {a: {t: (I1, I2) for t in TABLES} for a in arcs})
    tables = []
    for arc, r in zip(arcs, parts):
        at = r.tables[0]
        cand.certificates[arc] = r.chosen.certificates[at.arc]
        tables.append(ArcTables(arc, at.index_1, at.index_2, at.values))
    rel = CellRelease("sky130_fd_sc_hd__x0", cand, tables, [cand])
    (v,) = cell_verdicts({"sky130_fd_sc_hd__x0": rel})
    assert not v.met and v.measured == pytest.approx(0.0505, rel=1e-4)
    a = arcs[bad]
    assert f"{a.pin}->{a.out} {a.sense} [{a.when}]" in v.detail
    for k, other in enumerate(arcs):
        if k != bad:
            assert f"{other.pin}->{other.out} {other.sense} [{other.when}]" not in v.detail
