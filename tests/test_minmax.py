"""Every worst, least or greatest value piecegrid judges, reports or writes into Liberty, on two made-up inputs
that differ, in both orders (A above B, then B above A): each check fails when min and max change places, and
where a value picks a worst, the check also asks that its "where" follows it.

Each check takes the module it exercises, so that test_a_swapped_min_max_is_caught can run it on a copy of that
module with a deliberate test bug applied (tests/minmax/<name>.patch, tests/minmax_tools.py) and show that it
fails there, in both orders. Nothing here runs ngspice: where the value is chosen inside a function that runs
it, the function is called with the runner's reply made up (monkeypatched), or the choice is a small function of
the product that these tests call.
"""

from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import piecegrid.certify
import piecegrid.characterize
import piecegrid.compare
import piecegrid.design.compare
import piecegrid.design.referee
import piecegrid.gates
import piecegrid.liberty.writer
import piecegrid.power.internal
import piecegrid.power.report
import piecegrid.proofs.dcalc
import piecegrid.report
import piecegrid.sequential.clock_to_q
import piecegrid.sequential.constraints
import piecegrid.sequential.pin_caps
import piecegrid.sequential.pulse_width
import piecegrid.study
import piecegrid.unmet
from piecegrid.characterize import TABLES, ArcTables
from piecegrid.logic import Arc

from minmax_tools import PATCHES, mutant

ORDERS = [False, True]               # swap: A above B, then B above A
I1 = np.array([0.01, 0.1, 1.0])
I2 = np.array([0.001, 0.01, 0.1])
# corners all differ, not a plane
BASE = np.array([[0.020, 0.031, 0.150], [0.045, 0.058, 0.190], [0.210, 0.236, 0.420]])
CELL = "sky130_fd_sc_hd__nand2_1"


def _arc(pin="A", side=(("B", 1),), cell=CELL, out="Y"):
    return Arc(cell, pin, out, "negative_unate", side)


def _tables(arc, scale=1.0, i1=I1, i2=I2):
    return ArcTables(arc, i1, i2, {t: BASE * scale * (1 + 0.1 * k) for k, t in enumerate(TABLES)})


def _pair(swap, a, b):
    return [b, a] if swap else [a, b]


# ------------------------------------------------------------------ the default timing group

def check_envelope(writer, swap):
    """liberty/writer.envelope: per table and point the largest of the side vectors, whichever comes first."""
    big, small = _tables(_arc(side=(("B", 1),)), 1.3), _tables(_arc(side=(("B", 0),)), 1.0)
    env = writer.envelope(_pair(swap, big, small))
    for t in TABLES:
        np.testing.assert_array_equal(env.values[t], big.values[t])


def check_largest(certify, swap):
    """certify.largest: the release's default group (values at the worst vector's indices, and the reference
    runs it is certified against) per table and point the largest of the vectors."""
    a = {t: BASE * 1.2 for t in TABLES}
    b = {t: BASE for t in TABLES}
    got = certify.largest(_pair(swap, a, b))
    for t in TABLES:
        np.testing.assert_array_equal(got[t], a[t])


def check_group_order(characterize, swap):
    """characterize.group_arcs: the worst vector (largest mean delay) first: its indices carry the release's
    default group and its name leads the note."""
    slow, fast = _tables(_arc(side=(("B", 1),)), 1.25), _tables(_arc(side=(("B", 0),)), 1.0)
    groups = characterize.group_arcs(_pair(swap, slow, fast))
    (members,) = groups.values()
    assert members[0] is slow and members[1] is fast


def check_shipped_reference(study, swap):
    """study.shipped_blocks: the kit's default group is compared with the largest of the side vectors' runs."""
    pts = (np.array([0.05, 0.5]), np.array([0.005, 0.05]))
    shipped = {t: SimpleNamespace(index_1=I1, index_2=I2, values=BASE) for t in TABLES}

    def ae(side, scale):
        vals = {t: np.array([0.1, 0.2]) * scale for t in TABLES}
        return SimpleNamespace(arc=_arc(side=side), shipped=shipped,
                               evals={"shipped": SimpleNamespace(slew=pts[0], load=pts[1], values=vals)})
    slow, fast = ae((("B", 1),), 1.4), ae((("B", 0),), 1.0)
    plan = {x.arc: x for x in _pair(swap, slow, fast)}
    blocks = study.shipped_blocks(plan, {})
    assert len(blocks) == 4
    for b in blocks:
        np.testing.assert_allclose(b.ref, [0.14, 0.28])


# ------------------------------------------------------------------ max_capacitance and the output's max_transition

TARGET = 1.5          # the header's max_transition (ns): written as the output's max_transition


def _fake_characterizer(characterize, arcs):
    ch = object.__new__(characterize.Characterizer)
    ch.header = SimpleNamespace(max_transition=TARGET)
    ch.ts, ch.cf = 1e-9, 1e-12
    ch.runner = None
    cd = characterize.CellData(CELL, SimpleNamespace(outputs=["Y"], inputs=["A", "B"]), SimpleNamespace(), 1.0)
    cd.arcs = list(arcs)
    ch.cells = {CELL: cd}
    return ch, cd


def _edge(rising, transition, cap=None):
    from piecegrid.measure import Edge
    return Edge(rising, 0.1, transition, cap)


def check_max_capacitance(characterize, swap, monkeypatch):
    """characterize.find_max_capacitance: the load where the largest output transition over both edges, both
    input slews and every arc of the output reaches max_transition. Made up: transitions linear in load; arc
    A's falling output is the slowest (a + 10 x load, 0.2 ns more at the slow input); every other edge and arc
    is faster. max_capacitance is then (1.5 - 0.3) / 10 = 0.12 pF (0.1 pF at the fast input slew, which the
    slow one outruns); with the fastest edge instead it would be far larger."""
    slow_arc, fast_arc = _arc("A", (("B", 1),)), _arc("B", (("A", 1),))
    ch, cd = _fake_characterizer(characterize, _pair(swap, slow_arc, fast_arc))
    from piecegrid.measure import PointResult

    def run_points(runner, measurers, points, title=""):
        out = []
        for p in points:
            extra = 0.2 * (p.slew > 0.5)
            if p.arc == slow_arc:
                r, f = 0.05 + 4 * p.load + extra, 0.1 + 10 * p.load + extra      # output falls the slowest
            else:
                r, f = 0.05 + 3 * p.load + extra, 0.05 + 2 * p.load + extra
            rise, fall = (_edge(False, f), _edge(True, r))                       # negative unate: input rise -> out fall
            if swap:        # the other order of edges too: the slowest output edge is the rising one
                rise, fall = _edge(False, r), _edge(True, f)
            out.append(PointResult(p, rise, fall))
        return out
    monkeypatch.setattr(characterize, "run_points", run_points)
    ch.find_max_capacitance()
    got = cd.max_capacitance["Y"]
    assert got == pytest.approx(0.12, rel=1e-3)
    # the output's max_transition (the header's, characterize.py writes it on every output) is what the slowest
    # edge reaches there; the faster ones stay below it
    assert 0.1 + 10 * got + 0.2 == pytest.approx(TARGET, rel=3e-3)


def check_flop_max_capacitance(clock_to_q, swap, monkeypatch):
    """sequential/clock_to_q.max_capacitance, two flops: per flop the Q load where the larger of Q's rise and
    fall transitions, over both clock slews, reaches max_transition (one flop's rise the slower, the other's
    fall)."""
    header = SimpleNamespace(max_transition=TARGET)
    benches = {c: SimpleNamespace(header=header, cf=1e-12, ts=1e-9) for c in ("f1", "f2")}
    slopes = {"f1": (10.0, 4.0), "f2": (3.0, 6.0)}           # (slower edge, faster edge) per flop
    if swap:
        slopes = {c: (b, a) for c, (a, b) in slopes.items()}

    def run(runner, bs, points, title):
        out = []
        for p in points:
            extra = 0.2 * (p.slew > 0.5)
            k_r, k_f = slopes[p.cell]
            out.append(SimpleNamespace(point=p, values={"rise_transition": 0.1 + k_r * p.load + extra,
                                                        "fall_transition": 0.1 + k_f * p.load + extra}))
        return out
    monkeypatch.setattr(clock_to_q, "run", run)
    found, _ = clock_to_q.max_capacitance(None, benches)
    for c, (k_r, k_f) in slopes.items():
        assert found[c] == pytest.approx((TARGET - 0.3) / max(k_r, k_f), rel=1e-3), c


# ------------------------------------------------------------------ pin capacitance

def check_pin_caps(characterize, swap, monkeypatch):
    """characterize.measure_pin_caps: rise_capacitance and fall_capacitance each the largest over the pin's side
    vectors (one vector has the larger rise, the other the larger fall), the vector that gave each recorded;
    capacitance their mean (the kit's practice on every one of its tt input pins that carries all three,
    test_kit_capacitance_is_the_mean_of_rise_and_fall)."""
    v1, v2 = _arc("A", (("B", 1),)), _arc("A", (("B", 0),))
    ch, cd = _fake_characterizer(characterize, _pair(swap, v1, v2))
    cd.circ.inputs = ["A"]
    cd.est = {"Y": (0.01, 1.0, 0.5)}
    caps = {v1: (0.0025, 0.0019), v2: (0.0021, 0.0023)}     # (rise, fall) charge capacitance
    from piecegrid.measure import PointResult

    def run_points(runner, measurers, points, title=""):
        return [PointResult(p, _edge(False, 0.1, caps[p.arc][0]), _edge(True, 0.1, caps[p.arc][1])) for p in points]
    monkeypatch.setattr(characterize, "run_points", run_points)
    ch.measure_pin_caps()
    got = cd.pin_caps["A"]
    assert got["rise_capacitance"] == 0.0025 and got["fall_capacitance"] == 0.0023
    assert cd.pin_cap_vectors["A"] == {"rise_capacitance": "B", "fall_capacitance": "!B"}
    assert got["capacitance"] == pytest.approx((0.0025 + 0.0023) / 2)


def check_flop_pin_caps(pin_caps, swap, monkeypatch):
    """sequential/pin_caps.measure: each edge's capacitance the largest over the other pin's two levels; one
    level gives the larger rise, the other the larger fall; capacitance their mean."""
    header = SimpleNamespace(delay_window=lambda rising: (0.0, 0.5, 0.5))
    b = SimpleNamespace(clock="CLK", data="D", asynchronous=None, enable=None, header=header, vdd=1.8, cf=1e-12)
    monkeypatch.setattr(pin_caps, "_task", lambda bench, pin, level, data_level=None: (pin, level))
    # charge (C) drawn on the rising (q1) and falling (q2) edge: 0.9 V swung, so 2.7e-15 C is 3 fF
    q = {0: (2.7e-15, 1.8e-15), 1: (2.25e-15, 2.16e-15)}
    if swap:
        q = {0: q[1], 1: q[0]}
    runner = SimpleNamespace(run=lambda tasks, title: [{"q1": q[lv][0], "q2": -q[lv][1]} for _, lv in tasks])
    got = pin_caps.measure(runner, {"f": b})["f"]
    for pin in ("CLK", "D"):
        assert got[pin]["rise_capacitance"] == pytest.approx(3e-3)
        assert got[pin]["fall_capacitance"] == pytest.approx(2.4e-3)
        assert got[pin]["capacitance"] == pytest.approx(2.7e-3)


# ------------------------------------------------------------------ the release: reach, certificates, best

def check_limits(certify, swap):
    """CellRelease.limits: max_transition (input) and max_capacitance (output) stop at the least reach over the
    pin's arcs: arc A reaches 1.5 x its last index, arc B 1.1 x."""
    far, near = _arc("A", ()), _arc("A", (("B", 0),))
    tf, tn = _tables(far), _tables(near)
    r = certify.CellRelease(CELL, None, _pair(swap, tf, tn), [])
    r.reach = {far: 1.5, near: 1.1}
    lim = r.limits()
    assert lim["A"]["max_transition"] == pytest.approx(1.1)
    assert lim["Y"]["max_capacitance"] == pytest.approx(0.11)


def _fake_certifier(certify, store):
    c = object.__new__(certify.Certifier)
    c.store = store
    c.runs = {}
    return c


def _store_for(arc, i1, i2, table_value, points, ref_value):
    """arc -> {(slew, load): the six values a run stores}: the table points from table_value(s, ld), the
    validation points from ref_value(s, ld)."""
    st = {}
    for s in i1:
        for ld in i2:
            st[(float(s), float(ld))] = np.array([table_value(t, s, ld) for t in range(4)] + [0.0, 0.0])
    for s, ld in points:
        st[(float(s), float(ld))] = np.array([ref_value(t, s, ld) for t in range(4)] + [0.0, 0.0])
    return {arc: st}


def check_certificate(certify, swap):
    """Certifier._certify: per table the worst |error| over the validation points, and where it lies; two
    points, one 3 % off (cell_fall at the first), the other 4.5 % (cell_fall at the second), in both orders;
    Certificate.overall the largest table; CellRelease.worst and .where follow the worst arc and table."""
    arc = _arc()
    from piecegrid.models.bilinear import lookup
    pts = _pair(swap, (0.05, 0.005), (0.5, 0.05))
    err = {(0.05, 0.005): 0.03, (0.5, 0.05): 0.045}

    def table_value(t, s, ld):
        return float(BASE[list(I1).index(s), list(I2).index(ld)]) * (1 + 0.1 * t)

    def ref_value(t, s, ld):
        pred = float(lookup(I1, I2, BASE * (1 + 0.1 * t), s, ld))
        e = err[(s, ld)] if t == 1 else 0.01 * (t + 1) * (err[(s, ld)] / 0.045)   # cell_fall the worst table
        return pred / (1 + e)
    c = _fake_certifier(certify, _store_for(arc, I1, I2, table_value, pts, ref_value))
    cand = certify.Candidate(CELL, 3, "regular", "3x3_log_log", {arc: {t: (I1, I2) for t in TABLES}})
    c._certify(cand, {arc: pts})
    cert = cand.certificates[arc]
    assert cert.worst["cell_fall"] == pytest.approx(0.045, rel=1e-4)
    assert cert.where["cell_fall"] == (0.5, 0.05)
    assert cert.where["cell_rise"] == (0.5, 0.05)          # every table's where follows its own worst
    assert cert.overall == pytest.approx(0.045, rel=1e-4)
    r = certify.CellRelease(CELL, cand, [], [cand])
    assert r.worst == pytest.approx(0.045, rel=1e-4)
    assert "cell_fall at (0.5 ns, 0.05 pF)" in r.where


def check_release_where(certify, swap):
    """CellRelease.where and .worst over two arcs: the arc whose certificate is worse, its worst table."""
    a, b = _arc("A", ()), _arc("B", ())

    def cert(worsts):
        return certify.Certificate(dict(zip(TABLES, worsts)), {t: (0.1 * (k + 1), 0.01) for k, t in enumerate(TABLES)}, 8)
    cand = certify.Candidate(CELL, 3, "regular", "3x3_log_log", {})
    for arc, c in _pair(swap, (a, cert([0.01, 0.02, 0.041, 0.03])), (b, cert([0.02, 0.033, 0.01, 0.01]))):
        cand.certificates[arc] = c
    r = certify.CellRelease(CELL, cand, [], [cand])
    assert r.worst == pytest.approx(0.041)
    assert r.where.startswith("A->Y") and "rise_transition at (0.3 ns" in r.where


def check_selection_worst(certify, swap):
    """Certifier._score_selection: the worst |error| over the selection points of every arc and table, and where
    (it stands for a cell that no candidate certified: CellRelease.best and .where); two arcs, one 3 % at its
    worst point, the other 7 % at its second point (fall_transition)."""
    from piecegrid.models.bilinear import lookup
    a, b = _arc("A", ()), _arc("B", ())
    pts = [(0.05, 0.005), (0.5, 0.05)]
    err = {a: {(0.05, 0.005): 0.03, (0.5, 0.05): 0.01}, b: {(0.05, 0.005): 0.02, (0.5, 0.05): 0.07}}
    store = {}
    for arc in (a, b):
        def table_value(t, s, ld):
            return float(BASE[list(I1).index(s), list(I2).index(ld)]) * (1 + 0.1 * t)

        def ref_value(t, s, ld, arc=arc):
            e = err[arc][(s, ld)] * (1.0 if t == 3 else 0.5)
            return float(lookup(I1, I2, BASE * (1 + 0.1 * t), s, ld)) / (1 + e)
        store.update(_store_for(arc, I1, I2, table_value, pts, ref_value))
    c = _fake_certifier(certify, store)
    cand = certify.Candidate(CELL, 3, "regular", "3x3", {x: {t: (I1, I2) for t in TABLES} for x in _pair(swap, a, b)})
    cand.selection_points = {a: pts, b: pts}
    c._score_selection(cand)
    assert cand.selection_worst == pytest.approx(0.07, rel=1e-4)
    assert cand.selection_where.startswith("B->Y") and "fall_transition at (0.5 ns, 0.05 pF)" in cand.selection_where


def check_reach(certify, swap):
    """Certifier._reach: per arc the largest factor past the last index up to which every reach point of every
    table stays within the tolerance; here 1.1x and 1.25x hold (4 %), and at 1.5x one point of one table is 5.5 %
    off (rise_transition at the corner of both axes), the others 1 %: the reach is 1.25 and its where names that
    point. Two arcs: the other one holds every factor (reach 2.0)."""
    from piecegrid.models.bilinear import lookup
    short, far = _arc("A", ()), _arc("B", ())
    ts, tf = _tables(short), _tables(far)
    store = {}
    for arc, at in ((short, ts), (far, tf)):
        st = {}
        for f, ps in certify.Certifier._reach_points(at).items():
            for k, (s, ld) in enumerate(ps):
                vals = []
                for t in range(4):
                    pred = float(lookup(I1, I2, BASE * (1 + 0.1 * t), s, ld))
                    e = 0.04 if f < 1.5 else 0.01
                    if arc == short and f == 1.5 and t == 2 and k == len(ps) - 1:
                        e = 0.055
                    vals.append(pred / (1 + e))
                st[(float(s), float(ld))] = np.array(vals + [0.0, 0.0])
        store[arc] = st
    c = _fake_certifier(certify, store)
    r = certify.CellRelease(CELL, None, _pair(swap, ts, tf), [])
    c._reach({CELL: r})
    assert r.reach[short] == 1.25 and r.reach[far] == 2.0
    assert r.reach_where[short].startswith("5.5 % at 1.5x (1.5 ns, 0.15 pF)")


def check_worth_running(certify, swap):
    """Certifier._worth_running: of a cell's optimised candidates none predicted within PROMISE x the tolerance,
    the one predicted best (least) gets the runs (at the last size even past the tolerance)."""
    tol = certify.RELEASE_TOLERANCE
    def cand(mode, predicted):
        return certify.Candidate(CELL, 9, mode, f"9x9 optimised {mode}", {}, predicted=predicted)
    better, worse = cand("per arc", 0.97 * tol), cand("per output", 0.99 * tol)
    picked = certify.Certifier._worth_running(_pair(swap, better, worse), last=False)
    assert picked == [better]
    far_better, far_worse = cand("per arc", 1.3 * tol), cand("per table", 1.6 * tol)
    assert certify.Certifier._worth_running(_pair(swap, far_better, far_worse), last=True) == [far_better]


def check_best(certify, swap):
    """CellRelease.best when no candidate certified. None validated: the least selection worst of those run. Some
    certified and missed: the last certification made stands (whatever its worst: choosing the luckiest of several
    draws would let validation pick), never an unvalidated one."""
    def cand(label, validation, selection):
        x = certify.Candidate(CELL, 5, "regular", label, {}, selection_worst=selection)
        if validation is not None:
            x.certificates[_arc()] = certify.Certificate({t: validation for t in TABLES}, {t: (0, 0) for t in TABLES}, 1)
        return x
    low, high = cand("low", None, 0.02), cand("high", None, 0.08)
    assert certify.CellRelease(CELL, None, [], _pair(swap, low, high)).best is low
    first, last = _pair(swap, cand("good", 0.06, 0.03), cand("bad", 0.09, 0.02))
    unvalidated = cand("unvalidated", None, 0.01)
    r = certify.CellRelease(CELL, None, [], [first, last, unvalidated], certifications=[first, last])
    assert r.best is last
    assert r.worst == pytest.approx(last.validation_worst)


def check_held_out(certify, swap):
    """certify.held_out: per cell the worst |error| over its arcs, tables and random runs, and where; two arcs,
    one 2 % off at its worst point, the other 4 %; the runs made up (ch.measure_points)."""
    from piecegrid.measure import PointResult
    a, b = _arc("A", ()), _arc("B", ())
    ta, tb = _tables(a), _tables(b)
    off = {a: 0.02, b: 0.04}
    from piecegrid.models.bilinear import lookup

    def measure_points(points, title):
        out = []
        for k, p in enumerate(points):
            e = off[p.arc] if k % 24 == 5 else 0.001          # the sixth run of each arc is its worst
            vals = [float(lookup(I1, I2, BASE * (1 + 0.1 * t), p.slew, p.load)) / (1 + e) for t in range(4)]
            out.append(PointResult(p, _edge(False, 0.0, None), _edge(True, 0.0, None)))
            out[-1].rise_in.delay, out[-1].rise_in.transition = vals[1], vals[3]
            out[-1].fall_in.delay, out[-1].fall_in.transition = vals[0], vals[2]
        return out
    from piecegrid.measure import Point
    ch = SimpleNamespace(points_at=lambda arcs, s, ld: [Point(arcs[0], float(s[0]), float(ld[0]), 0.0, 0.1)],
                         measure_points=measure_points)
    r = certify.CellRelease(CELL, None, _pair(swap, ta, tb), [])
    worst, where, n = certify.held_out(ch, {CELL: r})[CELL]
    assert worst == pytest.approx(0.04, rel=1e-4)
    assert where.startswith("B->Y") and n == 48


def check_release_overview(study, swap):
    """study.release_overview: 'worst certified' of a set is the largest release_worst over its cells."""
    from piecegrid.gates import Decision, Verdict
    vs = [Verdict("release_worst", "a", 0.031, 0.05, True, cell="a"), Verdict("release_worst", "b", 0.045, 0.05, True, cell="b")]
    r = SimpleNamespace(ch=SimpleNamespace(corner=SimpleNamespace(name="tt"), kind="plain"),
                        record={"ngspice_points_used": 1}, verdicts=_pair(swap, *vs), blocks=[],
                        decision=Decision(["a", "b"], ["a", "b"]), release_path=Path("x.lib"))
    text = study.release_overview([r], 60.0, 2)
    row = next(line for line in text.splitlines() if line.startswith("| tt | plain | 2/2"))
    assert "| 4.50 % |" in row


def check_cell_verdict(gates, swap):
    """gates.worst_of_cell (release_worst, recomputed from the tables written): the largest |error| over the
    tables and validation points, and where; two points, 2 % and 4 %, in both orders."""
    from piecegrid.models.bilinear import lookup
    import piecegrid.certify as certify
    arc = _arc()
    at = _tables(arc)
    slew, load = np.array(_pair(swap, 0.05, 0.5)), np.array(_pair(swap, 0.005, 0.05))
    err = np.array(_pair(swap, 0.02, 0.04))
    ref = {t: lookup(I1, I2, at.values[t], slew, load) / (1 + err) for t in TABLES}
    cert = certify.Certificate({t: 0.0 for t in TABLES}, {t: (0, 0) for t in TABLES}, 2, slew, load, ref)
    cand = certify.Candidate(CELL, 3, "regular", "3x3", {arc: {t: (I1, I2) for t in TABLES}})
    cand.certificates[arc] = cert
    worst, where, n = gates.worst_of_cell(certify.CellRelease(CELL, cand, [at], [cand]))
    assert worst == pytest.approx(0.04, rel=1e-4) and "(0.5 ns, 0.05 pF)" in where


# ------------------------------------------------------------------ sequential constraints

def _search(cell, kind, clk, data, value, rise=True, stored=0, pin=""):
    from piecegrid.sequential.constraints import Probe, Search
    return Search(Probe(cell, kind, rise, clk, data, 0.0, 0.01, 0.1, pin, stored), value - 1, value)


def check_worst_sides(constraints, swap):
    """constraints.worst_sides: a point searched with both stored values of an enable takes the larger
    offset (the one that holds whatever D is); one value larger at one point, the other at the next."""
    found = []
    for clk, data, vals in ((0.01, 0.01, (0.12, 0.08)), (0.01, 0.5, (0.05, 0.09)),
                            (0.5, 0.01, (0.20, 0.21)), (0.5, 0.5, (0.30, 0.10))):
        for stored, v in zip((0, 1), vals):
            found.append(_search("c", "setup", clk, data, v, stored=stored, pin="DE"))
    if swap:
        found = [s for pair in zip(found[1::2], found[0::2]) for s in pair]
    np.testing.assert_allclose(constraints.worst_sides(found, (2, 2)), [[0.12, 0.09], [0.21, 0.30]])


def check_widest(pulse_width, swap):
    """pulse_width.widest: per clock slew the wider of the pulses that capture 1 and 0 (min_pulse_width_mode
    "max": the pulse that captures either)."""
    found = []
    for clk, (w1, w0) in ((0.01, (0.20, 0.235)), (0.5, (0.41, 0.30))):
        pair = [_search("c", "low", clk, 0.01, w1, rise=True), _search("c", "low", clk, 0.01, w0, rise=False)]
        found += pair[::-1] if swap else pair
    np.testing.assert_allclose(pulse_width.widest(found, "c", "low"), [0.235, 0.41])


# ------------------------------------------------------------------ the referee's side vector

def check_side_vector(referee, swap):
    """design/referee.side_vector: the `when` group OpenSTA would pick, the one with the largest delay at the
    stage's slew and load for a setup (max) path, the smallest for a hold (min) path."""
    from piecegrid.liberty.reader import Table, Timing
    slow, fast = _arc("A", (("B", 1),)), _arc("A", (("B", 0),))
    cd = SimpleNamespace(name=CELL, arcs=_pair(swap, slow, fast))

    def group(arc, scale):
        t = Table(I1, I2, BASE * scale)
        return Timing("Y", "A", "negative_unate", arc.when, {"cell_rise": t, "cell_fall": t})
    lib = SimpleNamespace(arcs=lambda out, pin, sense: _pair(swap, group(slow, 1.3), group(fast, 1.0)))
    for delay, want in (("max", slow), ("min", fast)):
        got = referee.side_vector(cd, lib, "A", "Y", "negative_unate", True, 0.3, 0.03, delay=delay)
        assert got == dict(want.side), delay


# ------------------------------------------------------------------ input pin power: mean and spread

def check_pin_power_spread(internal, swap):
    """power/internal.mean_over: the mean of the cases written; the spread the largest |case - mean| over slews
    and edges (0.5, at the second slew's rise; 0 at the first slew's fall)."""
    a = np.array([[1.0, 2.0], [3.0, 4.0]])
    b = np.array([[1.2, 2.0], [2.0, 4.1]])
    pp = internal.mean_over([0.01, 1.0], _pair(swap, a, b), ["B", "!B"])
    np.testing.assert_allclose(pp.rise, [1.1, 2.5])
    np.testing.assert_allclose(pp.fall, [2.0, 4.05])
    assert pp.spread == pytest.approx(0.5)


# ------------------------------------------------------------------ reported worsts: endpoints of a design, study blocks

def check_endpoint_worst(compare, swap):
    """design/compare.EndpointDiff.stats: the worst difference by magnitude over the endpoints, and which; one
    endpoint 30 ps later, another 50 ps earlier (the larger magnitude, negative), the rest within 5 ps."""
    pins = ["out[0]", "out[1]", "out[2]", "out[3]"]
    arr = np.array([0.004, 0.030, -0.002, -0.050])
    if swap:
        arr = np.array([0.004, -0.050, -0.002, 0.030])
    d = compare.EndpointDiff(pins, arr, arr * 0.5, arr / 2.0)
    med, worst, at = d.stats("arrival")
    assert worst == pytest.approx(-0.050) and at == (pins[1] if swap else pins[3])


def check_worst_point(compare, swap):
    """compare.worst_point (the study report's worst point of a model): the block and the point of the largest
    |error|; two blocks, 3 % and 6 % at their worst (one of them negative)."""
    from piecegrid.compare import Block
    def block(table, errs):
        ref = np.ones(len(errs))
        return Block(_arc(), table, "bilinear", 5, "log", "log", "offgrid", ref, ref, ref, ref * (1 + np.asarray(errs)))
    a, b = block("cell_rise", [0.01, 0.03, -0.02]), block("cell_fall", [0.002, -0.06, 0.04])
    wb, k = compare.worst_point(_pair(swap, a, b))
    assert wb is b and k == 1
    st = compare.stats(np.concatenate([a.err, b.err]))
    assert st["worst"] == pytest.approx(0.06)


def test_output_max_transition_is_the_header_s_and_inputs_take_the_least_reach():
    """liberty/writer.cell_group: an output's max_transition is the header's (the value the max_capacitance search
    holds the slower edge to: check_max_capacitance), whatever the release limits; an input's max_transition and
    an output's max_capacitance are the release limits (CellRelease.limits, the least reach: check_limits)."""
    from piecegrid.liberty.writer import Text, cell_group
    arc = _arc("A", ())
    cd = SimpleNamespace(name=CELL, area=1.0, leakage=[], footprint=("fp", "t.lib"), pin_caps={"A": {"capacitance": 0.002, "rise_capacitance": 0.0021,
                                                                         "fall_capacitance": 0.0019}},
                         circ=SimpleNamespace(inputs=["A"], outputs=["Y"]), functions={"Y": "!A"},
                         max_capacitance={"Y": 0.1}, measurer=SimpleNamespace(h=SimpleNamespace(max_transition=TARGET)))
    t = Text()
    cell_group(t, cd, {(CELL, "Y", "A", "negative_unate"): [_tables(arc)]}, limits={"A": {"max_transition": 1.65},
                                                                                      "Y": {"max_capacitance": 0.11}})
    text = t.text()
    y = text[text.index('pin ("Y")'):]
    a = text[text.index('pin ("A")'):text.index('pin ("Y")')]
    assert "max_transition : 1.5;" in y and "max_capacitance : 0.11;" in y
    assert "max_transition : 1.65;" in a


# ------------------------------------------------------------------ reported in the study's and the proofs' reports

def check_release_section(report, swap):
    """report.release_section: a cell's 'reach' the least over its arcs (1.1x of 1.1 and 1.5), and for a cell no
    size certified, the best 9x9 named as the reason: the least selection worst (6 % of 6 and 8 %)."""
    import piecegrid.certify as certify
    far, near = _arc("A", ()), _arc("B", ())
    def cand(label, sel):
        return certify.Candidate(CELL, 9, "regular", label, {}, selection_worst=sel, selection_where=f"at {label}")
    good, bad = cand("9x9_log_log", 0.06), cand("9x9_uniform_log", 0.08)
    r = certify.CellRelease(CELL, None, [], _pair(swap, good, bad))
    r.reach = dict(_pair(swap, (far, 1.5), (near, 1.1)))
    text = report.release_section({CELL: r})
    row = next(line for line in text.splitlines() if line.startswith("| nand2_1 |"))
    assert "| 1.1x |" in row
    assert "the best 9x9 (9x9_log_log): selection runs 6.00 % at at 9x9_log_log" in text


def check_shipped_section(report, swap):
    """report.shipped_section: per table (and per cell and table) the worst |error| over the blocks, 9 % of
    blocks at 4 % and -9 %."""
    from piecegrid.compare import Block
    def block(errs):
        ref = np.ones(len(errs))
        return Block(_arc(), "cell_rise", "shipped", 7, "shipped", "shipped", "shipped", ref, ref, ref, ref * (1 + np.asarray(errs)))
    text = report.shipped_section(_pair(swap, block([0.01, 0.04]), block([-0.09, 0.02])), False)
    row = next(line for line in text.splitlines() if line.startswith("| cell_rise |"))
    assert row.split("|")[5].strip() == report._f(0.09)


def check_power_shipped_worst(power_report, swap):
    """power/report.shipped_section: per cell and table the worst |error| and at the heaviest load the worst edge,
    and the pooled worst; two cells, one 12 % at one point of rise_power (heaviest load), the other 7 %."""
    def row(cell, table, worst, where):
        e = np.full((7, 7), 0.01)
        e[where] = worst
        return SimpleNamespace(cell=cell, table=table, errors=e.ravel())
    cells = {"sky130_fd_sc_hd__a": None, "sky130_fd_sc_hd__b": None}
    rows = [row("sky130_fd_sc_hd__a", "rise_power", -0.12, (3, 6)), row("sky130_fd_sc_hd__a", "fall_power", 0.02, (0, 0)),
            row("sky130_fd_sc_hd__a", "cycle", 0.03, (1, 1)), row("sky130_fd_sc_hd__b", "rise_power", 0.07, (2, 2)),
            row("sky130_fd_sc_hd__b", "fall_power", 0.05, (6, 6)), row("sky130_fd_sc_hd__b", "cycle", 0.04, (1, 1))]
    if swap:
        rows = rows[::-1]
    out = power_report.shipped_section(SimpleNamespace(cells=cells), rows)
    a = next(x for x in out if x.startswith("| a |"))
    b = next(x for x in out if x.startswith("| b |"))
    pooled = next(x for x in out if x.startswith("| pooled |"))
    assert a.split("|")[3].strip() == "1.0 / 12.0" and a.split("|")[6].strip() == "12.0"
    assert b.split("|")[3].strip() == "1.0 / 7.0" and b.split("|")[6].strip() == "5.0"
    assert pooled.split("|")[3].strip() == "1.0 / 12.0" and pooled.split("|")[6].strip() == "12.0"


def check_stale_reason(unmet, swap):
    """unmet._stale_reason: a report older than two changes is named stale by the newer of them."""
    changes = [{"commit": "aaaaaaa", "date": "2026-12-17T10:00Z", "what": "older change"},
               {"commit": "bbbbbbb", "date": "2026-12-17T12:00Z", "what": "newer change"}]
    why = unmet._stale_reason("study-tt.md", "2026-12-17T09:00Z", {"change": _pair(swap, *changes)})
    assert why.startswith("older than bbbbbbb (2026-12-17T12:00Z): newer change")


def check_overview_shipped_worst(study, swap):
    """study.release_overview: 'shipped worst' of a table the largest |error| over its shipped points (30 % of
    points at 10 %, -30 % and 20 %)."""
    from piecegrid.compare import Block
    from piecegrid.gates import Decision, Verdict
    ref = np.ones(3)
    errs = np.array(_pair(swap, 0.10, -0.30) + [0.20])
    blocks = [Block(_arc(), "cell_rise", "shipped", 7, "shipped", "shipped", "shipped", ref, ref, ref, ref * (1 + errs))]
    vs = [Verdict("shipped_median", "cell_rise", 0.2, 0.25, True, "3 points")]
    r = SimpleNamespace(ch=SimpleNamespace(corner=SimpleNamespace(name="tt"), kind="plain"),
                        record={"ngspice_points_used": 1}, verdicts=vs, blocks=blocks,
                        decision=Decision(["a"], ["a"]), release_path=Path("x.lib"))
    text = study.release_overview([r], 60.0, 2)
    row = next(line for line in text.splitlines() if line.startswith("| tt | plain | cell_rise"))
    assert row.split("|")[5].strip() == "30.0 %"


def check_dcalc_worst(dcalc, swap):
    """proofs/dcalc.compare: a timing group's worst |piecegrid - OpenSTA| over the queries (3e-7 ns of 1e-7 and
    3e-7), and proofs/run.summary_section's worst over the groups."""
    from piecegrid.liberty.reader import Table, Timing
    import piecegrid.proofs.run as run
    tab = Table(I1, I2, BASE)
    timing = Timing("Y", "A", "negative_unate", "", {"cell_rise": tab, "rise_transition": tab})
    pts = _pair(swap, (0.05, 0.005), (0.5, 0.05))
    off = {(0.05, 0.005): 1e-7, (0.5, 0.05): 3e-7}
    dc = []
    for s, ld in pts:
        v = float(lookup_f(s, ld)) + off[(s, ld)]
        dc.append(dcalc.Dcalc(s, ld, "v", "^", v, v, f"{v:.6f}", f"{v:.6f}", "negative_unate", ""))
    a, slew = dcalc.compare(dc, timing)
    assert a.table == "cell_rise" and a.worst_diff == pytest.approx(3e-7, rel=1e-2)
    assert slew.worst_diff == pytest.approx(3e-7, rel=1e-2)
    other = SimpleNamespace(worst_diff=1e-7, n=1, equal=1, within=1, agrees=True, table="cell_rise", beyond=0)
    p = run.Proofs(dcalc=[("c", "A", "Y", "negative_unate", "", x) for x in _pair(swap, a, other)])
    assert "worst |diff| 3e-07 ns" in run.summary_section(p)


def lookup_f(s, ld):
    from piecegrid.models.bilinear import lookup
    return lookup(I1, I2, BASE, s, ld)


# ------------------------------------------------------------------ the register of checks and their bugs

M = {"writer": piecegrid.liberty.writer, "certify": piecegrid.certify, "characterize": piecegrid.characterize,
     "study": piecegrid.study, "clock_to_q": piecegrid.sequential.clock_to_q, "pin_caps": piecegrid.sequential.pin_caps,
     "gates": piecegrid.gates, "constraints": piecegrid.sequential.constraints,
     "pulse_width": piecegrid.sequential.pulse_width, "referee": piecegrid.design.referee,
     "internal": piecegrid.power.internal, "design_compare": piecegrid.design.compare, "compare": piecegrid.compare,
     "report": piecegrid.report, "power_report": piecegrid.power.report, "unmet": piecegrid.unmet,
     "dcalc": piecegrid.proofs.dcalc}

# check -> (module key, patches that plant a swapped min/max in a copy of that module)
CHECKS = {
    check_envelope: ("writer", ["envelope_min"]),
    check_largest: ("certify", ["default_group_min"]),
    check_group_order: ("characterize", ["group_fastest_first"]),
    check_shipped_reference: ("study", ["shipped_reference_min"]),
    check_max_capacitance: ("characterize", ["max_capacitance_faster_edge", "max_capacitance_fastest_arc"]),
    check_flop_max_capacitance: ("clock_to_q", ["flop_max_capacitance_faster_edge", "flop_max_capacitance_fastest"]),
    check_pin_caps: ("characterize", ["pin_cap_smaller_vector", "pin_capacitance_max"]),
    check_flop_pin_caps: ("pin_caps", ["flop_pin_cap_min"]),
    check_limits: ("certify", ["limits_greatest_reach"]),
    check_certificate: ("certify", ["certificate_least", "certificate_where_least"]),
    check_release_where: ("certify", ["release_where_least_arc", "release_where_least_table", "overall_least",
                                      "validation_worst_least"]),
    check_best: ("certify", ["best_worst_candidate"]),
    check_worth_running: ("certify", ["worth_running_worst_predicted"]),
    check_selection_worst: ("certify", ["selection_where_least"]),
    check_reach: ("certify", ["reach_least_table"]),
    check_held_out: ("certify", ["held_out_least"]),
    check_release_overview: ("study", ["overview_least"]),
    check_cell_verdict: ("gates", ["cell_verdict_least"]),
    check_worst_sides: ("constraints", ["worst_sides_min"]),
    check_widest: ("pulse_width", ["widest_min"]),
    check_side_vector: ("referee", ["side_vector_swapped"]),
    check_pin_power_spread: ("internal", ["spread_least"]),
    check_endpoint_worst: ("design_compare", ["endpoint_least"]),
    check_worst_point: ("compare", ["worst_point_least", "stats_least"]),
    check_release_section: ("report", ["report_reach_greatest", "report_best9_worst"]),
    check_shipped_section: ("report", ["report_shipped_least"]),
    check_power_shipped_worst: ("power_report", ["power_worst_least", "power_heavy_least"]),
    check_stale_reason: ("unmet", ["stale_oldest_change"]),
    check_overview_shipped_worst: ("study", ["overview_shipped_least"]),
    check_dcalc_worst: ("dcalc", ["dcalc_worst_least"]),
}


def _run(check, mod, swap, monkeypatch):
    if "monkeypatch" in check.__code__.co_varnames[:check.__code__.co_argcount]:
        check(mod, swap, monkeypatch)
    else:
        check(mod, swap)


@pytest.mark.parametrize("swap", ORDERS, ids=["A-first", "B-first"])
@pytest.mark.parametrize("check", list(CHECKS), ids=[c.__name__[6:] for c in CHECKS])
def test_both_orders(check, swap, monkeypatch):
    _run(check, M[CHECKS[check][0]], swap, monkeypatch)


BUGS = [(check, name) for check, (_, names) in CHECKS.items() for name in names]


@pytest.mark.parametrize("check, name", BUGS, ids=[n for _, n in BUGS])
def test_a_swapped_min_max_is_caught(check, name, tmp_path, monkeypatch):
    """The deliberate test bug tests/minmax/<name>.patch, applied to a copy of the module, fails the check in
    both orders."""
    module = M[CHECKS[check][0]].__name__
    bad = mutant(module, name, tmp_path)
    for swap in ORDERS:
        with monkeypatch.context() as mp:
            with pytest.raises(AssertionError):
                _run(check, bad, swap, mp)


def test_a_patch_that_no_longer_applies_or_says_nothing_fails(tmp_path):
    folder = tmp_path / "patches"
    folder.mkdir()
    good = (PATCHES / "envelope_min.patch").read_text()
    (folder / "stale.patch").write_text(good.replace("-    values = {name: np.max(", "-    values = {name: np.amax("))
    with pytest.raises(AssertionError, match="no longer applies"):
        mutant("piecegrid.liberty.writer", "stale", tmp_path / "a", folder)
    (folder / "silent.patch").write_text(good.split("\n", 1)[1])
    with pytest.raises(AssertionError, match="deliberate test bug"):
        mutant("piecegrid.liberty.writer", "silent", tmp_path / "b", folder)


def test_every_patch_is_used():
    used = {n for _, n in BUGS}
    assert {p.stem for p in PATCHES.glob("*.patch")} == used


# ------------------------------------------------------------------ what the kit writes as `capacitance`

def _pin_attributes(text: str):
    """Each pin group's own simple attributes (its nested groups left out), in file order."""
    import re
    from piecegrid.liberty.text import find_group
    for m in re.finditer(r'\n\s*pin\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{', text):
        a, b = find_group(text, r'\n\s*pin\s*\(\s*"?' + m.group(1) + r'"?\s*\)\s*\{', m.start(), len(text))
        inner, flat, depth = text[a:b], [], 0
        for ch in inner[inner.index("{") + 1:]:
            depth += (ch == "{") - (ch == "}")
            if depth == 0 and ch not in "{}":
                flat.append(ch)
        yield dict(re.findall(r'\b(capacitance|rise_capacitance|fall_capacitance|direction)\s*:\s*"?([^;"\s]+)"?\s*;',
                              "".join(flat)))


def test_kit_capacitance_is_the_mean_of_rise_and_fall(figures):
    """Why piecegrid writes capacitance = (rise_capacitance + fall_capacitance) / 2: the kit's tt Liberty does so on
    every input pin that carries all three (1311), within one unit of its printed sixth decimal (pF); the larger
    of the two differs from it by more than that on most of them."""
    from piecegrid import kit
    text = kit.shipped_liberty("tt").read_text()
    pins = [{k: float(v) for k, v in d.items() if k != "direction"} for d in _pin_attributes(text)
            if d.get("direction") == "input" and all(k in d for k in ("capacitance", "rise_capacitance", "fall_capacitance"))]
    unit = 1e-6 * (1 + 1e-6)
    off = [abs(p["capacitance"] - (p["rise_capacitance"] + p["fall_capacitance"]) / 2) for p in pins]
    not_max = sum(abs(p["capacitance"] - max(p["rise_capacitance"], p["fall_capacitance"])) > unit for p in pins)
    assert len(pins) == 1311
    assert max(off) <= unit
    assert not_max > len(pins) / 2
    figures.append(f"kit tt Liberty: capacitance = mean(rise, fall) on {len(pins)} input pins carrying all three "
                   f"({sum(o <= 0.5 * unit for o in off)} to rounding, the rest one unit of 1e-6 pF off); "
                   f"the larger of the two more than 1e-6 pF away on {not_max}")
