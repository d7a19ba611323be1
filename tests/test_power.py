"""Power (issue 11, combinational cells) on the CI sample: internal_power, input pin power and leakage
from the sample's own fresh ngspice runs, read by OpenSTA, used by report_power, against the kit's
shipped tt tables and against fresh runs at off-grid points, with planted faults caught by value."""

import numpy as np
import pytest

from piecegrid import kit, targets
from piecegrid.checks.sta import read_liberties
from piecegrid.characterize import group_arcs
from piecegrid.liberty.reader import read_library
from piecegrid.power import check, internal, sta
from piecegrid.power.leakage import cell_leakage

OFFGRID_PER_PAIR = 6          # fresh runs per (related_pin, output), every side vector of the pair
TOLERANCE = targets.limit("internal_power")              # |error| vs max(|ngspice|, 1/2 x 0.0005 pF x VDD^2) at off-grid points (release grid)
HEAVY_LOAD_MATCH = 0.05       # shipped vs ours at the heaviest shipped load, where 1/2 C VDD^2 rules both


def test_library_holds_power_from_the_runs(sample):
    """One internal_power group per (related_pin, output) holding the mean of the side vectors' tables,
    input pin tables where a toggle can leave every output still, leakage per state and their mean."""
    ch, tables, path = sample
    _, cells = read_library(path)
    read_liberties([path])                               # OpenSTA: no error, no warning
    for (cell, out, pin, _), members in group_arcs(tables).items():
        g = [p for p in cells[cell].power if p.pin == out and p.related_pin == pin]
        assert len(g) == 1 and not g[0].when, (cell, out, pin)
        same = [m for (c, o, p, _), ms in group_arcs(tables).items() if (c, o, p) == (cell, out, pin) for m in ms]
        for t in ("rise_power", "fall_power"):
            np.testing.assert_allclose(g[0].tables[t].values, np.mean([m.values[t] for m in same], axis=0),
                                       rtol=1e-5, atol=1e-9)
    for name, cd in ch.cells.items():
        quiet = {p for p in cd.circ.inputs if internal.quiet_vectors(cd.table, p)}
        assert set(cd.pin_power) == quiet
        assert {p.pin for p in cells[name].power if not p.related_pin} == quiet
        assert len(cells[name].leakage) == 2 ** len(cd.circ.inputs)
        assert all(v > 0 for v in cells[name].leakage.values())
        assert cells[name].cell_leakage == pytest.approx(cell_leakage(cd.leakage), rel=1e-5)
    # a toggle of nand2_1's A with B low switches nothing; every toggle of buf_1, clkinv_8, fa_1 switches an output
    assert set(ch.cells[kit.full_name("nand2_1")].pin_power) == {"A", "B"}
    assert not ch.cells[kit.full_name("fa_1")].pin_power


@pytest.mark.parametrize("cell", ["buf_1", "nand2_1"])
def test_report_power_uses_the_tables(sample, figures, cell):
    """OpenSTA's report_power on one instance equals the figure computed from the written tables."""
    ch, _, path = sample
    cd = ch.cells[kit.full_name(cell)]
    got = sta.report_power(path, cd.name, list(cd.circ.inputs), list(cd.circ.outputs), 0.2, 0.01, 0.1)
    want = sta.expected(path, cd.name, 0.2, 0.01, 0.1)
    assert got["internal"] > 0 and got["leakage"] > 0
    assert got["internal"] == pytest.approx(want["internal"], rel=1e-4)
    assert got["leakage"] == pytest.approx(want["leakage"], rel=1e-4)
    figures.append(f"report_power {cell} (0.2 ns, 0.01 pF, 0.1 toggles/ns): internal {got['internal']:.4g} W "
                   f"(tables {want['internal']:.4g}), leakage {got['leakage']:.4g} W (tables {want['leakage']:.4g})")


def test_against_the_shipped_tables(sample, figures):
    """Fresh runs at the shipped internal_power index points (fa_1: rows and columns 0, 3, 6, every
    side vector): median and worst per cell. The convention and the units: at the heaviest load, where
    1/2 C VDD^2 dominates, each edge within 5 % of the kit's, on every pair with one side vector and one
    switching output (nand2_1, buf_1, clkinv_8). fa_1 is compared and reported but is no test of the
    convention: each of its edges switches SUM and COUT, and the kit's A->COUT rise_power at its heaviest
    load (0.239 pJ at 0.157 pF) is below 1/2 C VDD^2 (0.254 pJ), which E(VPWR) - 1/2 C VDD^2 cannot give
    for a supply that charges that load: the kit shares or subtracts otherwise, and does not say how."""
    ch, _, _ = sample
    fa = kit.full_name("fa_1")
    rows = check.shipped_power(ch, [c for c in ch.cells if c != fa]) + check.shipped_power(ch, [fa], [0, 3, 6], [0, 3, 6])
    for name in ch.cells:
        parts = []
        for t in ("rise_power", "fall_power", "cycle"):
            e = np.concatenate([np.abs(r.errors) for r in rows if r.cell == name and r.table == t])
            parts.append(f"{t} median {100 * np.median(e):.1f} % worst {100 * e.max():.1f} %")
        figures.append(f"internal power vs shipped tt, {kit.short_name(name)}: " + "; ".join(parts))
    checked = 0
    for r in rows:
        cd = ch.cells[r.cell]
        arcs = [a for a in cd.arcs if (a.out, a.pin) == (r.out, r.pin)]
        if r.table != "cycle" and len(arcs) == 1 and internal.switching(cd.table, arcs[0]) == [r.out]:
            heavy = r.errors.reshape(7, 7)[:, -1]
            assert np.all(np.abs(heavy) <= HEAVY_LOAD_MATCH), (r.cell, r.pin, r.out, r.table, heavy)
            checked += 1
    assert checked == 8          # nand2_1 A and B, buf_1 A, clkinv_8 A: rise_power and fall_power
    for name, pin, t, ours, theirs in check.shipped_pin_power(ch):
        figures.append(f"input pin power vs shipped tt, {kit.short_name(name)} {pin} {t}: ours "
                       f"{np.median(ours):.5f} pJ, shipped {np.median(theirs):.5f} pJ")
        assert np.sign(np.median(ours)) == np.sign(np.median(theirs))
    for name, when, ours, vpwr, vpb, theirs in check.shipped_leakage(ch):
        figures.append(f"leakage vs shipped tt, {kit.short_name(name)} {when}: ours {ours:.4g} nW "
                       f"(VPWR {vpwr:.3g}, VPB {vpb:.3g}), shipped {theirs:.4g} nW, ratio {ours / theirs:.2f}")


@pytest.fixture(scope="module")
def offgrid_runs(sample):
    ch, tables, _ = sample
    return check.reference_runs(ch, check.offgrid_points(tables, OFFGRID_PER_PAIR))


def failing(found):
    return [f for f in found if f.failed]


def test_release_tables_against_fresh_offgrid_runs(sample, study_sample, offgrid_runs, figures):
    """The released library's internal_power (the certified release grid of the study sample: nand2_1,
    buf_1, clkinv_8, power on the delay tables' indices) against fresh runs at off-grid points: within
    10 % of max(|ngspice|, 1/2 x 0.0005 pF x VDD^2). The 5x5 log/log sample library is read against the
    same runs and printed beside it: a coarse grid's interpolation loss, as the study measures for delay
    (seen: nand2_1 B->Y fall_power 14.2 %, one 5x5 segment over a convex curve from 0.43 to 1.5 ns)."""
    ch, _, path = sample
    release = study_sample["out"] / "liberty" / "piecegrid_tt.lib"
    _, cells = read_library(release)
    runs = {k: v for k, v in offgrid_runs.items() if k[0] in cells}
    assert {k[0] for k in runs} == set(study_sample["ch"].cells), "a released cell has no off-grid runs"
    found = check.check_library(release, runs, ch.header.nom_voltage, TOLERANCE)
    coarse = check.check_library(path, offgrid_runs, ch.header.nom_voltage, TOLERANCE)
    for name in ch.cells:
        worst = max((f for f in coarse if f.cell == name), key=lambda f: f.worst)
        figures.append(f"internal power 5x5 log/log vs fresh off-grid runs, {kit.short_name(name)}: worst {worst.line()} "
                       f"(a figure, not a gate: the 5x5 grid is a study output; the {100 * TOLERANCE:g} % goal, "
                       f"piecegrid/targets.toml internal_power, is held on the release library below)")
    for name in study_sample["ch"].cells:
        worst = max((f for f in found if f.cell == name), key=lambda f: f.worst)
        figures.append(f"internal power, release grid vs fresh off-grid runs, {kit.short_name(name)}: worst {worst.line()}")
    assert not failing(found), [f.line() for f in failing(found)]


def plant(tmp_path, path, text):
    out = tmp_path / ("planted_" + path.name)
    out.write_text(text)
    read_liberties([out])          # OpenSTA reads the planted library silently: only its values tell
    return out


def test_planted_rise_fall_swap_and_energy_unit(sample, offgrid_runs, tmp_path, figures):
    """Deliberate test faults (tests/faults/data.py) in one internal_power group of a copy of the library."""
    from tests.faults import data
    ch, _, path = sample
    vdd = ch.header.nom_voltage
    cell, out, pin = kit.full_name("nand2_1"), "Y", "A"
    before = {(f.cell, f.arc) for f in failing(check.check_library(path, offgrid_runs, vdd, TOLERANCE))}
    assert (cell, f"{pin}->{out}") not in before          # the group the fault goes into passes unplanted
    text = path.read_text()
    span = data.group_span(text, cell, out, "internal_power", lambda body: f'related_pin : "{pin}";' in body,
                           f"internal_power group {pin}->{out}")
    for what, fn in (("rise_power/fall_power swapped", data.swap_power),
                     ("energies x1000 (fJ written as pJ)", data.scale_power)):
        caught = failing(check.check_library(plant(tmp_path, path, data.in_spans(text, [span], fn)), offgrid_runs,
                                             vdd, TOLERANCE))
        assert {(f.cell, f.arc) for f in caught} == before | {(cell, f"{pin}->{out}")}, [f.line() for f in caught]
        on = max((f for f in caught if f.arc == f"{pin}->{out}" and f.cell == cell), key=lambda f: f.worst)
        figures.append(f"planted {what} on nand2_1 A->Y: caught: {on.line()}")


def test_why_one_group_per_related_pin(sample, tmp_path, figures):
    """OpenSTA ignores `when` on an output's internal_power (the function's Boolean difference sets the
    weight) and weighs every group by its share: a second group of one pin moves report_power."""
    ch, _, path = sample
    cell = kit.full_name("nand2_1")
    text = path.read_text()
    from tests.faults import data
    a, b = data.group_span(text, cell, "Y", "internal_power", lambda body: 'related_pin : "A";' in body,
                           "internal_power group A->Y")
    when = text[a:b].replace('related_pin : "A";', 'related_pin : "A";\n        when : "B";')
    got = {}
    for name, t in (("plain", text), ("when", text[:a] + when + text[b:]),
                    ("twice", text[:a] + when + "\n" + when + text[b:])):
        p = tmp_path / f"{name}.lib"
        p.write_text(t)
        got[name] = sta.report_power(p, cell, ["A", "B"], ["Y"], 0.2, 0.01, 0.1)["internal"]
    assert got["when"] == pytest.approx(got["plain"], rel=1e-6)
    assert abs(got["twice"] / got["plain"] - 1) > 0.01
    figures.append(f"report_power nand2_1 internal: one group a pin {got['plain']:.5g} W, with when \"B\" "
                   f"{got['when']:.5g} W, A's group written twice {got['twice']:.5g} W")


def _one_edge(cd, pin: str, side: dict, slew: float, rising: bool, hold_ns: float, load: float):
    """A task of its own (not input_pin.sp): `pin` held at its starting level from t = 0, so the transient's
    operating point is the DC state of that level, then one ramp at t1; E(VPWR) from t1 to hold_ns past the
    ramp, and every output at that time."""
    from piecegrid import cache as cachemod
    from piecegrid.runner import Task
    from piecegrid.spice import deck as decks
    m, n = cd.measurer, decks.num
    ramp = m.h.ramp_time(slew, rising) * m.ts
    t1, start, end = m.circ.t1, (0.0 if rising else m.vdd), (m.vdd if rising else 0.0)
    tend = t1 + ramp + hold_ns * 1e-9
    waves = m.waves({**side, pin: 0 if rising else 1}, None)
    waves[pin] = [(0.0, start), (t1, start), (t1 + ramp, end)]
    alters = decks.alters(waves, {o: load * m.cf for o in m.circ.outputs})
    outs = " ".join(f"{o}=$&{o}_end" for o in m.circ.outputs)
    text = ("* point {id}: " + f"{cd.name} {pin} {'rises' if rising else 'falls'} alone from its DC state\n"
            f"{alters}\ntran {n(ramp / 50)} {n(tend * 1.01)} 0 {n(ramp / 50)}\n"
            f"meas tran e INTEG i(VPWR) FROM={n(t1)} TO={n(tend)}\n"
            + "".join(f"meas tran {o}_end FIND v({o}) AT={n(tend)}\n" for o in m.circ.outputs)
            + 'echo "PT {id} e=$&e ' + outs + '"\n')
    key = cachemod.key(m.base_key, "test_power_one_edge", text)
    return Task(m.circ, key, lambda i: text.replace("{id}", i), f"{cd.name} {pin} one edge at {slew:g}")


def test_input_pin_energy_each_edge_from_its_dc_state(sample_cache, figures):
    """a21oi_1's A1 and A2 (a series stack: the node between its transistors drifts for nanoseconds): the
    input pin tables against each edge run alone, in a deck of the test's own, from the DC state of its
    starting level (every quiet side vector, their mean, at the fastest and slowest slew). Until 2026-12-17
    input_pin.sp ran the fall 2 ns after the rise in one transient, and A1's fall_power came out 7.4 % low at
    0.01 ns (0.00270 against 0.00291 pJ, plain)."""
    from piecegrid.characterize import Characterizer
    from piecegrid.grid import LOAD_MIN
    from piecegrid.power.check import floor
    from piecegrid.runner import Runner, cores
    runner = Runner(sample_cache, jobs=cores(), progress=False)
    ch = Characterizer(["a21oi_1"], "tt", runner)
    ch.derive_logic()
    cd = ch.cells[kit.full_name("a21oi_1")]
    slews = np.array([ch.ns(0.01), ch.header.max_transition])
    internal.measure_pins(runner, [cd], slews, ch.pf(LOAD_MIN))
    fl = floor(ch.header.nom_voltage)
    plan = [(pin, side, float(s), rising) for pin in ("A1", "A2") for side in internal.quiet_vectors(cd.table, pin)
            for s in slews for rising in (True, False)]
    raws = runner.run([_one_edge(cd, pin, side, s, rising, internal.PIN_HOLD_NS, ch.pf(LOAD_MIN))
                       for pin, side, s, rising in plan], "input pin edges alone")
    alone: dict = {}
    for (pin, side, s, rising), raw in zip(plan, raws):
        for o in cd.circ.outputs:
            assert abs(raw[o] - cd.measurer.vdd * cd.table.value(o, {**side, pin: 0})) < 0.02 * cd.measurer.vdd
        alone.setdefault((pin, s, rising), []).append(-raw["e"] * cd.measurer.vdd / cd.measurer.cf)
    for pin in ("A1", "A2"):
        pp = cd.pin_power[pin]
        for k, s in enumerate(slews):
            for rising, table in ((True, pp.rise), (False, pp.fall)):
                want = float(np.mean(alone[pin, float(s), rising]))
                assert abs(table[k] - want) <= 1e-3 * max(abs(want), fl), (pin, s, rising, table[k], want)
        figures.append(f"a21oi_1 {pin} input pin energy at {slews[0]:g} / {slews[1]:g} ns: fall_power "
                       f"{pp.fall[0]:.5f} / {pp.fall[1]:.5f} pJ, each edge alone from its DC state "
                       f"{np.mean(alone[pin, float(slews[0]), False]):.5f} / {np.mean(alone[pin, float(slews[1]), False]):.5f}")
