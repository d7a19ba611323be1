"""The release rule's choice and certificate kept apart (issue 21), on made-up candidates and runs: no ngspice.

Choose on one set, certify on another: candidates are ranked on their selection runs alone, only the first is
certified, on a draw of its own; if it misses, the next one in the same ranking is certified on a new draw. The
held-out sample after the release is refused if a point of it was run before or lies within 1 % of an index.
"""

from __future__ import annotations

import itertools
from types import SimpleNamespace

import numpy as np
import pytest

from piecegrid import certify, points
from piecegrid.characterize import TABLES, ArcTables
from piecegrid.gates import cell_verdicts, decide
from piecegrid.logic import Arc
from piecegrid.points import MAX_CERTIFICATIONS, VALIDATION_SEED, check_apart, validation_seed

CELL = "sky130_fd_sc_hd__nand2_1"
ARC = Arc(CELL, "A", "Y", "negative_unate", (("B", 1),))
I1 = np.array([0.01, 0.1, 1.5])
I2 = np.array([0.0005, 0.01, 0.1])
RANGES = ((0.01, 1.5), (0.0005, 0.1))


def _cand(label, selection, size=5, mode="regular", i1=I1, i2=I2, cm=certify):
    x = cm.Candidate(CELL, size, mode, label, {ARC: {t: (i1, i2) for t in TABLES}}, selection_worst=selection)
    x.selection_points = {ARC: [(0.0316, 0.0022), (0.387, 0.0316)]}
    return x


class Rig:
    """A Certifier with its runs made up: measure() stores placeholder values and records what it was asked to
    run; _certify() gives each candidate the validation worst the test planted for it (the real scoring is
    checked in tests/test_minmax.py::check_certificate). cm: the certify module (a copy with a deliberate test bug)."""

    def __init__(self, planted: dict, cm=certify):
        c = object.__new__(cm.Certifier)
        c.store = {ARC: {}}
        c.runs, c.certifications, c.added = {}, {}, {}
        c.log = lambda *a: None
        c.ranges = lambda cell, out: RANGES
        c.batches = []
        self.c, self.planted = c, planted

        def measure(wanted, purpose, title):
            c.batches.append((purpose, [(float(s), float(ld)) for _, s, ld in wanted]))
            for arc, s, ld in wanted:
                c.store[arc].setdefault((float(s), float(ld)), np.zeros(6))

        def _certify(x, vpoints):
            w = planted[x.label]
            for arc, pts in vpoints.items():
                s = np.array([p[0] for p in pts])
                ld = np.array([p[1] for p in pts])
                x.certificates[arc] = cm.Certificate({t: w for t in TABLES}, {t: pts[0] for t in TABLES},
                                                          len(pts), s, ld, None)
        c.measure, c._certify = measure, _certify

    def run(self, cands):
        chosen: dict = {}
        self.c.certify_in_turn(cands, chosen)
        return chosen.get(CELL), self.c.certifications.get(CELL, [])


def _draw(x):
    cert = x.certificates[ARC]
    return set(zip(cert.slew.tolist(), cert.load.tolist()))


def check_choice(cm):
    """Three candidates whose selection and validation errors disagree: A looks best on selection (2.0 %) and misses
    on validation (6.2 %); C looks worst on selection (4.5 %) and is best on validation (1.0 %). A is certified
    first and misses; B, next on selection, is certified on a new draw and passes; C never gets a draw. D missed
    its selection runs and is never certified, though its validation would be the best of all."""
    a, b, c, d = (_cand(k, v, cm=cm) for k, v in (("A", 0.020), ("B", 0.030), ("C", 0.045), ("D", 0.070)))
    rig = Rig({"A": 0.062, "B": 0.041, "C": 0.010, "D": 0.001}, cm)
    chosen, made = rig.run([c, d, a, b])           # the order they are offered in does not matter
    assert chosen is b and made == [a, b]
    assert not a.certified and b.certified and not c.validated and not d.validated
    assert (a.draw, a.seed, b.draw, b.seed) == (0, VALIDATION_SEED, 1, VALIDATION_SEED + 1)
    assert c.draw is None and d.draw is None
    # the next candidate got a new draw: none of its points is one of the first draw's, nor a selection or
    # table point of either, and each is > 1 % from every index
    assert not (_draw(a) & _draw(b))
    for x in (a, b):
        table = {(float(s), float(ld)) for s in I1 for ld in I2}
        check_apart(sorted(_draw(x)), I1, I2, set(a.selection_points[ARC]) | set(b.selection_points[ARC]) | table,
                    x.label)
    assert [p for p, _ in rig.c.batches] == ["validation", "validation"]      # one draw a turn
    # the release stands on B's certificate; the cell records both certifications and their points
    r = certify.CellRelease(CELL, chosen, [], [a, b, c, d], certifications=made)
    assert r.best is b and r.certification_points == [128, 128]


def test_validation_never_changes_which_candidate_is_chosen_only_whether_it_is_certified():
    check_choice(certify)


@pytest.mark.parametrize("name", ["same_seed", "validation_picks"])
def test_a_planted_choice_by_validation_or_a_reused_draw_is_caught(name, tmp_path):
    """tests/certify_bugs/<name>.patch, a deliberate test bug applied to a copy of piecegrid/certify.py: every
    certification on the first seed, or every ranked candidate validated on one draw and the least validation
    worst chosen; check_choice fails on the copy."""
    from minmax_tools import HERE, mutant
    bad = mutant("piecegrid.certify", name, tmp_path, HERE / "certify_bugs")
    with pytest.raises(AssertionError):
        check_choice(bad)


def test_every_certify_bug_is_used():
    from minmax_tools import HERE
    assert {p.stem for p in (HERE / "certify_bugs").glob("*.patch")} == {"same_seed", "validation_picks"}


@pytest.mark.parametrize("validation_errors", list(itertools.permutations([0.062, 0.041, 0.010])))
def test_every_validation_outcome_follows_the_selection_ranking(validation_errors):
    """Whatever the validation errors (every permutation of three), the candidates certified are the selection
    ranking's first ones in its order, ending at the first that passes: validation only says where to stop."""
    ranking = [_cand("A", 0.020), _cand("B", 0.030), _cand("C", 0.045)]
    planted = dict(zip("ABC", validation_errors))
    chosen, made = Rig(planted).run(list(reversed(ranking)))
    first_pass = next(k for k, x in enumerate(ranking) if planted[x.label] <= certify.RELEASE_TOLERANCE)
    assert made == ranking[:first_pass + 1] and chosen is ranking[first_pass]
    assert [x.seed for x in made] == [validation_seed(k) for k in range(len(made))]


def test_the_ranking_reads_nothing_of_validation():
    """Certifier.rank: size, then coarser sharing, then the least selection worst; a certificate already attached
    (here made up, the opposite order) changes nothing; a candidate that missed its selection runs is not ranked."""
    small = _cand("5 regular", 0.049, size=5)
    opt = _cand("5 per arc", 0.010, size=5, mode="per arc")
    big = _cand("7 regular", 0.001, size=7)
    second = _cand("5 regular b", 0.030, size=5)
    missed = _cand("5 missed", 0.051, size=5)
    unrun = _cand("5 unrun", np.nan, size=5)
    want = [second, small, opt, big]
    assert certify.Certifier.rank([big, opt, small, missed, second, unrun]) == want
    for k, x in enumerate(want):
        x.certificates[ARC] = certify.Certificate({t: 0.01 * (4 - k) for t in TABLES}, {t: (0, 0) for t in TABLES}, 1)
    assert certify.Certifier.rank([unrun, second, big, missed, small, opt]) == want


def test_a_cell_stops_at_the_limit_of_certifications_and_is_left_out_and_listed():
    """Every candidate misses on validation: MAX_CERTIFICATIONS draws are made and no more; the cell is not
    certified, its last certification stands for it, and the gate leaves it out naming the limit."""
    cands = [_cand(f"c{k}", 0.001 * (k + 1)) for k in range(MAX_CERTIFICATIONS + 2)]
    rig = Rig({x.label: 0.06 + 0.001 * k for k, x in enumerate(cands)})
    chosen, made = rig.run(cands)
    assert chosen is None and made == cands[:MAX_CERTIFICATIONS]
    assert len({frozenset(_draw(x)) for x in made}) == MAX_CERTIFICATIONS          # a new draw each
    seeds = [x.seed for x in made]
    assert seeds == list(range(VALIDATION_SEED, VALIDATION_SEED + MAX_CERTIFICATIONS))
    with pytest.raises(ValueError):
        validation_seed(MAX_CERTIFICATIONS)
    # a further turn offers nothing: the cell has no draw left
    rig.c.certify_in_turn([_cand("late", 0.0001)], {})
    assert len(rig.c.certifications[CELL]) == MAX_CERTIFICATIONS
    at = ArcTables(ARC, I1, I2, {t: np.ones((3, 3)) for t in TABLES})
    r = certify.CellRelease(CELL, None, [at], cands, certifications=made)
    assert r.best is made[-1] and r.worst == pytest.approx(0.06 + 0.001 * (MAX_CERTIFICATIONS - 1))
    v = cell_verdicts({CELL: r})[0]
    assert not v.met and f"the last of {MAX_CERTIFICATIONS} certifications (the limit) missed" in v.detail
    d = decide([CELL, "other"], [v])
    assert d.kept == ["other"] and list(d.left_out) == [CELL]


def test_validation_seeds_are_their_own():
    """The certification seeds (29, 30, ...) meet neither the off-grid seed, the surrogate's, nor the held-out
    sample's."""
    from piecegrid.models import surrogate
    seeds = {validation_seed(k) for k in range(MAX_CERTIFICATIONS)}
    assert len(seeds) == MAX_CERTIFICATIONS
    assert not seeds & {points.OFFGRID_SEED, surrogate.SEED, certify.HELD_OUT_SEED}


# ------------------------------------------------------------------ held out means held out

def test_check_apart_refuses_a_point_run_before_and_a_point_within_the_index_gap():
    ok = [(0.05, 0.003), (0.5, 0.05)]
    check_apart(ok, I1, I2, set(), "sample")
    with pytest.raises(ValueError, match="was run before"):
        check_apart(ok + [(0.2, 0.02)], I1, I2, {(0.2, 0.02)}, "sample")            # planted overlap
    with pytest.raises(ValueError, match="within 1 % of an index_1"):
        check_apart(ok + [(0.1 * 1.005, 0.02)], I1, I2, set(), "sample")            # 0.5 % from index 0.1 ns
    with pytest.raises(ValueError, match="within 1 % of an index_2"):
        check_apart(ok + [(0.2, 0.01 * 0.995)], I1, I2, set(), "sample")            # 0.5 % below 0.01 pF
    check_apart(ok + [(0.1 * 1.02, 0.01 * 0.98)], I1, I2, set(), "sample")          # 2 %: apart


def _held_out_rig(monkeypatch, planted=None):
    """A released cell with one arc, its selection and validation points made up; ch's runs made up (asked for
    only after every point was checked)."""
    from piecegrid.measure import Point
    at = ArcTables(ARC, I1, I2, {t: np.ones((3, 3)) for t in TABLES})
    x = _cand("A", 0.02)
    vpts = [(0.0123, 0.00123), (0.623, 0.0623)]
    x.certificates[ARC] = certify.Certificate({t: 0.01 for t in TABLES}, {t: vpts[0] for t in TABLES}, 2,
                                              np.array([p[0] for p in vpts]), np.array([p[1] for p in vpts]), None)
    r = certify.CellRelease(CELL, x, [at], [x], certifications=[x])
    asked = []

    def measure_points(pts, title):
        asked.extend(pts)
        raise RuntimeError("made-up runs end here")
    ch = SimpleNamespace(points_at=lambda arcs, s, ld: [Point(arcs[0], float(s[0]), float(ld[0]), 0.0, 0.1)],
                         measure_points=measure_points)
    if planted is not None:
        monkeypatch.setattr(certify, "log_uniform_apart", lambda *a, **k: planted(x, vpts))
    return ch, r, asked


@pytest.mark.parametrize("what, pick", [
    ("a selection point", lambda x, v: x.selection_points[ARC][1]),
    ("a validation point", lambda x, v: v[1]),
    ("a dense run", lambda x, v: (0.7, 0.07)),
    ("a point 0.5 % from an index", lambda x, v: (0.1 * 1.005, 0.05)),
])
def test_held_out_refuses_a_planted_overlap_before_any_run(monkeypatch, what, pick):
    """certify.held_out with its draw replaced by one holding the planted point: refused, nothing run."""
    def planted(x, vpts):
        return [(0.0456, 0.0034), pick(x, vpts)]
    ch, r, asked = _held_out_rig(monkeypatch, planted)
    with pytest.raises(ValueError, match="held-out sample"):
        certify.held_out(ch, {CELL: r}, n=2, seen={ARC: {(0.7, 0.07)}})
    assert not asked, what


def test_held_out_draws_apart_from_selection_validation_seen_and_indices(monkeypatch):
    ch, r, asked = _held_out_rig(monkeypatch)
    drawn: dict = {}
    seen = {ARC: {(0.7, 0.07)}}
    with pytest.raises(RuntimeError, match="made-up runs"):
        certify.held_out(ch, {CELL: r}, n=24, seen=seen, drawn=drawn)
    pts = drawn[ARC]
    assert len(pts) == 24 == len(set(pts)) == len(asked)
    before = certify.ran_for(r, ARC)
    assert set(r.chosen.selection_points[ARC]) <= before and (0.623, 0.0623) in before
    check_apart(pts, I1, I2, before | seen[ARC], "held-out")


# ------------------------------------------------------------------ reach and limits through OpenSTA

@pytest.mark.parametrize("swap", [False, True], ids=["A-first", "B-first"])
def test_opensta_flags_just_past_each_limit_on_a_cell_whose_two_arcs_reach_differently(tmp_path, swap):
    """A made-up nand2_1 release whose arc A->Y stays within the tolerance to 1.5x its last index and B->Y to 1.1x
    (tables in either order): A's max_transition 1.5 ns, B's 1.1 ns, Y's max_capacitance the least, 0.11 pF, written
    by the library writer from CellRelease.limits; OpenSTA's report_check_types flags a slew and a load just past
    each written limit (1 %) and not one just inside, and flags at B a slew that A's limit allows, and a load that
    only A's reach would allow."""
    from piecegrid import kit
    from piecegrid.characterize import group_arcs
    from piecegrid.header import read_header
    from piecegrid.liberty.reader import read_library
    from piecegrid.liberty.writer import write_library
    from piecegrid.proofs.limits import violations
    i1, i2 = np.array([0.01, 0.1, 1.0]), np.array([0.001, 0.01, 0.1])
    base = np.array([[0.020, 0.031, 0.150], [0.045, 0.058, 0.190], [0.210, 0.236, 0.420]])
    arc_a = Arc(CELL, "A", "Y", "negative_unate", (("B", 1),))
    arc_b = Arc(CELL, "B", "Y", "negative_unate", (("A", 1),))
    tabs = {a: ArcTables(a, i1, i2, {t: base * (1 + 0.1 * k) for k, t in enumerate(TABLES)}) for a in (arc_a, arc_b)}
    order = [tabs[arc_b], tabs[arc_a]] if swap else [tabs[arc_a], tabs[arc_b]]
    r = certify.CellRelease(CELL, None, order, [])
    r.reach = {arc_a: 1.5, arc_b: 1.1}
    lim = r.limits()
    assert lim == {"A": {"max_transition": 1.5}, "B": {"max_transition": 1.1}, "Y": {"max_capacitance": 0.11}}
    header = read_header(kit.shipped_liberty("tt"))
    cd = SimpleNamespace(name=CELL, area=3.75, leakage=[],
                         pin_caps={p: {"capacitance": 0.0023, "rise_capacitance": 0.0024, "fall_capacitance": 0.0022}
                                   for p in ("A", "B")},
                         circ=SimpleNamespace(inputs=["A", "B"], outputs=["Y"]), functions={"Y": "(!A) | (!B)"},
                         max_capacitance={"Y": 0.1}, measurer=SimpleNamespace(h=header),
                         footprint=kit.cell_footprint(CELL, "tt"))
    lib = write_library(tmp_path / "two_reaches.lib", "two_reaches", header, [cd], group_arcs(order),
                        "made-up tables: a test of the written limits", limits={CELL: lim})
    _, cells = read_library(lib)
    cell = cells[CELL]
    assert cell.pins["A"]["max_transition"] == pytest.approx(1.5) and cell.pins["B"]["max_transition"] == pytest.approx(1.1)
    assert cell.pins["Y"]["max_capacitance"] == pytest.approx(0.11)

    def flagged(pin, slew, load):
        v = violations(lib, cell, pin, "Y", slew, load)
        return "max_slew" in v.get(f"u1/{pin}", set()), "max_capacitance" in v.get("u1/Y", set())
    for pin, s_lim in (("A", 1.5), ("B", 1.1)):
        assert flagged(pin, 0.99 * s_lim, 0.99 * 0.11) == (False, False), pin
        assert flagged(pin, 1.01 * s_lim, 0.05) == (True, False), pin
        assert flagged(pin, 0.5, 1.01 * 0.11) == (False, True), pin
    assert flagged("B", 1.3, 0.05) == (True, False)          # within A's limit, past B's
    assert flagged("A", 0.5, 0.13) == (False, True)          # within A's reach (0.15 pF), past the least
