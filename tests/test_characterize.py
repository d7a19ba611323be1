"""Fresh ngspice runs on the CI sample: functions, tables, Liberty round trip, tool acceptance."""

import numpy as np
import pytest

from piecegrid import kit
from piecegrid.characterize import Characterizer, TABLES
from piecegrid.header import read_header
from piecegrid.liberty.reader import read_library, shipped_cell
from piecegrid.logic import evaluate, vectors
from piecegrid.runner import Runner

from conftest import SAMPLE_GRID

ALL_CELLS = ["a21oi_1", "o2bb2a_2", "mux2i_1", "fa_1", "xnor2_4", "nand3b_1", "maj3_1", "clkinv_8",
             "buf_1", "nand2_1"]


def test_functions_from_dc_runs_match_the_kits_liberty(sample_cache):
    """DC runs of every truth-table row give the function the kit declares, for all ten cells."""
    ch = Characterizer(ALL_CELLS, "tt", Runner(sample_cache, progress=False))
    ch.derive_logic()
    shipped = kit.shipped_liberty("tt")
    for name, cd in ch.cells.items():
        ref = shipped_cell(shipped, name)
        for out, ours in cd.functions.items():
            theirs = ref.pins[out]["function"]
            for v in vectors(cd.circ.inputs):
                assert evaluate(ours, v) == evaluate(theirs, v), (name, out, v, ours, theirs)


def test_liberty_round_trip(sample):
    ch, tables, path = sample
    lib, cells = read_library(path)
    h = read_header(kit.shipped_liberty("tt"))
    for key in ("slew_derate_from_library", "input_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall", "nom_voltage"):
        assert float(lib[key]) == getattr(h, key), key
    assert str(lib["time_unit"]).strip('"') == h.time_unit
    assert str(lib["delay_model"]).strip('"') == "table_lookup"
    n = 0
    for t in tables:
        cell = cells[t.arc.cell]
        found = [g for g in cell.arcs(t.arc.out, t.arc.pin, t.arc.sense) if g.when == (t.arc.when if len(
            [x for x in tables if (x.arc.cell, x.arc.out, x.arc.pin, x.arc.sense) ==
             (t.arc.cell, t.arc.out, t.arc.pin, t.arc.sense)]) > 1 else "")]
        assert len(found) == 1, t.arc.name
        for name in TABLES:
            got = found[0].tables[name]
            np.testing.assert_allclose(got.index_1, t.index_1, rtol=1e-12)
            np.testing.assert_allclose(got.index_2, t.index_2, rtol=1e-12)
            np.testing.assert_allclose(got.values, t.values[name], rtol=1e-5, atol=1e-9)
            n += 1
    assert n == 4 * len(tables)
    for name, cd in ch.cells.items():
        for pin, caps in cd.pin_caps.items():
            assert cells[name].pins[pin]["capacitance"] == pytest.approx(caps["capacitance"], rel=1e-5)
        for out in cd.circ.outputs:
            assert cells[name].pins[out]["max_capacitance"] == pytest.approx(cd.max_capacitance[out], rel=1e-6)


def test_non_unate_and_when_groups(sample):
    _, _, path = sample
    _, cells = read_library(path)
    fa = cells["sky130_fd_sc_hd__fa_1"]
    for pin in ("A", "B", "CIN"):
        for sense in ("positive_unate", "negative_unate"):
            groups = fa.arcs("SUM", pin, sense)
            assert len([g for g in groups if not g.when]) == 1
            assert len([g for g in groups if g.when]) == 2
    # the default group holds, per table and point, the largest of its side vectors (the kit header's
    # default_arc_mode "worst_edges"), on the written tables of fa_1 in both orders of its `when` groups
    for out, pin, sense in (("COUT", "A", "positive_unate"), ("SUM", "B", "negative_unate")):
        a = fa.default(out, pin, sense)
        conds = [g for g in fa.arcs(out, pin, sense) if g.when]
        for order in (conds, conds[::-1]):
            for t in TABLES:
                np.testing.assert_allclose(a.tables[t].values, np.max([g.tables[t].values for g in order], axis=0),
                                           rtol=1e-5)


def test_tables_are_physical(sample):
    """Delay and transition grow with load at every slew; transitions are positive."""
    _, tables, _ = sample
    for t in tables:
        for name in TABLES:
            v = t.values[name]
            assert np.all(np.diff(v, axis=1) > 0), (t.arc.name, name)
            if "transition" in name:
                assert np.all(v > 0)


def test_max_capacitance_is_where_the_transition_reaches_max_transition(sample):
    ch, tables, _ = sample
    for t in tables:
        cd = ch.cells[t.arc.cell]
        assert t.index_2[-1] == cd.max_capacitance[t.arc.out]
    for cd in ch.cells.values():
        for out in cd.circ.outputs:
            last = [max(t.values["rise_transition"][:, -1].max(), t.values["fall_transition"][:, -1].max())
                    for t in tables if t.arc.cell == cd.name and t.arc.out == out]
            assert max(last) == pytest.approx(ch.header.max_transition, rel=0.005), (cd.name, out)


def test_a_rerun_is_served_from_the_cache(sample, sample_cache):
    runner = Runner(sample_cache, progress=False)
    ch = Characterizer(["clkinv_8", "nand2_1", "fa_1", "buf_1"], "tt", runner)
    ch.characterize()
    ch.tables([SAMPLE_GRID])
    assert runner.simulated == 0 and runner.processes == 0


def test_opensta_reads_with_no_warning(sample):
    from piecegrid.checks import sta
    out = sta.read_liberties([sample[2]])
    assert "PIECEGRID_READ" in out


@pytest.mark.parametrize("top", ["adder4", "muxtree"])
def test_yosys_maps_with_the_library(sample, top):
    from piecegrid.checks import yosys
    cells = yosys.map_design(sample[2], top)
    assert sum(cells.values()) > 3
    assert all(c.startswith("sky130_fd_sc_hd__") for c in cells)


def test_the_time_step_rule_is_accurate(sample, monkeypatch):
    """Max step = transition/50 (reltol 1e-5) against a /400 reference run, at the four table corners."""
    import piecegrid.measure as measure
    ch, tables, _ = sample
    at = next(t for t in tables if t.arc.cell == "sky130_fd_sc_hd__nand2_1")
    cd = ch.cells[at.arc.cell]
    pts = [measure.Point(at.arc, s, ld, ch.pf(0.0005), ch.estimate(cd, at.arc.out, ld, s))
           for s in (at.index_1[0], at.index_1[-1]) for ld in (at.index_2[0], at.index_2[-1])]
    rule = measure.run_points(ch.runner, ch.measurers(), pts)
    monkeypatch.setattr(measure, "STEPS_PER_TRANSITION", 400)
    monkeypatch.setattr(measure, "MIN_STEPS_PER_TRANSITION", 200)
    fine = measure.run_points(ch.runner, ch.measurers(), pts)
    worst = 0.0
    for a, b in zip(rule, fine):
        for ea, eb in ((a.rise_in, b.rise_in), (a.fall_in, b.fall_in)):
            worst = max(worst, abs(ea.delay - eb.delay) / max(abs(eb.delay), 0.01),
                        abs(ea.transition - eb.transition) / eb.transition)
    assert worst < 0.002, worst


# ------------------------------------------------------------------ issue 19: rise and fall capacitance, each on its
# own edge, the charge up to the input's delay threshold

def _charge_alone(m, p, rising: bool):
    """A task of its own (not point_tran.sp + charge.sp): the point's one input edge from its DC state; the
    charge from the input's source from the start of the linear ramp to where it crosses the header's delay
    threshold (input_threshold_pct_rise / _fall), and the volts it swung there."""
    from piecegrid import cache as cachemod
    from piecegrid.runner import Task
    from piecegrid.spice import deck as decks
    n, h = decks.num, m.h
    tm = m._timing(p)
    ramp, t1 = tm["trr" if rising else "trf"], m.circ.t1
    thr = (h.input_threshold_pct_rise if rising else 100 - h.input_threshold_pct_fall) / 100
    ta, tb = t1, t1 + thr * ramp
    text = ("* point {id}: " + f"{p.label}, input {'rising' if rising else 'falling'} alone from its DC state\n"
            f"{decks.alters(m.edge_waves(p.arc, rising, tm), m.loads(p))}\n"
            f"tran {n(tm['tmax'])} {n(tb * 1.01)} 0 {n(tm['tmax'])}\n"
            f"meas tran q INTEG i(V{p.arc.pin}) FROM={n(ta)} TO={n(tb)}\n" + 'echo "PT {id} q=$&q"\n')
    return Task(m.circ, cachemod.key(m.base_key, "test_charge_alone", text), lambda i: text.replace("{id}", i),
                p.label), thr * m.vdd


def test_rise_and_fall_capacitance_each_on_its_own_edge(sample, figures):
    """Every input pin of the sample (every arc's side vector, the worst kept, as written): rise_capacitance
    equals the charge a deck of the test's own measures while the input rises alone from the start of its
    ramp to its delay threshold, over the volts it swings there; fall_capacitance the same on the falling
    edge; capacitance their mean (the kit's: (rise + fall) / 2 on all of its 1311 tt pins that carry the three, within one unit of the printed
    sixth decimal).
    nand2_1 B's two differ by more than 5 %, so a swap is caught there. Until 2026-12-17 both came from the
    whole edge, DC state to DC state, where the charge is the same either way (0.0 to 1.3 % apart)."""
    from piecegrid.measure import run_points
    ch, _, path = sample
    cells = read_library(path)[1]
    points = run_points(ch.runner, ch.measurers(), ch.pin_cap_points([a for cd in ch.cells.values() for a in cd.arcs]),
                        "pin capacitance")
    ms = ch.measurers()
    plan = [(r.point, rising) for r in points for rising in (True, False)]
    built = [_charge_alone(ms[p.arc.cell], p, rising) for p, rising in plan]
    raws = ch.runner.run([t for t, _ in built], "pin capacitance, each edge alone")
    alone: dict = {}
    for (p, rising), (_, volts), raw in zip(plan, built, raws):
        key = (p.arc.cell, p.arc.pin, "rise_capacitance" if rising else "fall_capacitance")
        alone[key] = max(alone.get(key, 0.0), abs(raw["q"]) / volts / ch.cf)
    for (cell, pin, attr), want in alone.items():
        written = cells[cell].pins[pin]
        assert float(written[attr]) == pytest.approx(want, rel=1e-3), (cell, pin, attr, written[attr], want)
        mean = 0.5 * (float(written["rise_capacitance"]) + float(written["fall_capacitance"]))
        assert float(written["capacitance"]) == pytest.approx(mean, rel=1e-5), (cell, pin)
    b = cells[kit.full_name("nand2_1")].pins["B"]
    rise, fall = float(b["rise_capacitance"]), float(b["fall_capacitance"])
    figures.append(f"nand2_1 B (sample): rise_capacitance {rise:.6f} pF, fall_capacitance {fall:.6f} pF, "
                   f"{100 * (rise - fall) / fall:+.1f} %")
    assert abs(rise - fall) > 0.05 * fall and abs(rise - alone[kit.full_name("nand2_1"), "B", "fall_capacitance"]) > 0.05 * fall


def test_cell_footprint_and_what_comes_from_where(sample):
    """Every cell group carries the kit's cell_footprint; the header comment says what comes from the ngspice runs,
    what from the LEF (area) and what from the kit's Liberty (cell_footprint) and header."""
    ch, _, path = sample
    text = path.read_text()
    lib, cells = read_library(path)
    groups = {str(g.args[0]).strip('"'): g for g in lib.get_groups("cell")}
    assert set(groups) == set(ch.cells)
    for name in ch.cells:
        assert str(groups[name].get("cell_footprint")).strip('"') == kit.cell_footprint(name, "tt")[0], name
        assert cells[name].area == pytest.approx(kit.lef_macro(name).area)
    head = text[:text.index("cell (")]
    assert "From piecegrid's own ngspice runs of" in head and "capacitance, max_capacitance, leakage" in head
    assert "From the kit's LEF (sky130_fd_sc_hd.lef): area." in head
    assert "cell_footprint" in head and "Every value in a cell group" not in head
