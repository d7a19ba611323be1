"""How a point's numbers are read: a missing or wrong measurement raises by name, a coarse step reruns."""

from dataclasses import replace
from pathlib import Path

import pytest

from piecegrid import kit
from piecegrid.errors import MeasurementError
from piecegrid.header import read_header
from piecegrid.logic import NEGATIVE, Arc
from piecegrid.measure import Measurer, Point, PointResult
from piecegrid.spice import ngspice
from piecegrid.spice.deck import Circuit

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def measurer():
    h = read_header(kit.shipped_liberty("tt"))
    sub = kit.subckt("nand2_1")
    circ = Circuit(sub.name, sub.ports, ("A", "B"), ("Y",), sub.source, "tt", kit.models_file(), "tt", 1.8, 25.0)
    return Measurer(circ, h, sub.text)


ARC = Arc("sky130_fd_sc_hd__nand2_1", "A", "Y", NEGATIVE, (("B", 1),))
POINT = Point(ARC, 0.1, 0.01, 0.0005, est=0.1)


CHARGE_POINT = replace(POINT, charge=True)
TSTOP = 1.31666667e-9 * 1.01       # each of POINT's two transients: t1 + ramp + hold, and 1 % past it


def good_raw():
    # input rises -> Y falls (r < 0), input falls -> Y rises (r > 0); times in seconds, charge in coulombs;
    # tl1, tl2: where each edge's transient ended (tstop); e: the integral of i(VPWR), the current into the
    # source's + node
    # (negative while VPWR delivers)
    return {"d1": 60e-12, "r1": -80e-12, "s1": 1e-6, "q1": -3.6e-15, "e1": 1e-15,
            "d2": 70e-12, "r2": 110e-12, "s2": 1.7985, "q2": 3.6e-15, "tl1": TSTOP, "tl2": TSTOP,
            "e2": -20e-15}


def test_a_good_point_reads_as_library_values(measurer):
    got = measurer.read_tran(POINT, good_raw())
    assert isinstance(got, PointResult)
    fall, rise = got.edge_out(False), got.edge_out(True)
    assert fall.delay == pytest.approx(0.060) and fall.transition == pytest.approx(0.080)
    assert rise.delay == pytest.approx(0.070) and rise.transition == pytest.approx(0.110)
    assert got.rise_in.charge_cap is None                       # a table point measures no charge
    assert got.rise_in.energy == pytest.approx(-0.0018)        # 1 fC back into VPWR at 1.8 V: -1.8 fJ, in pJ
    assert got.fall_in.energy == pytest.approx(0.036)          # 20 fC from VPWR at 1.8 V = 36 fJ = 0.036 pJ


def test_a_charge_point_reads_its_charge(measurer):
    raw = dict(good_raw(), s2=1.8)
    got = measurer.read_tran(CHARGE_POINT, raw)
    # the charge from the ramp's start to the input's 50 % crossing, over the 0.5 x 1.8 V it swings there:
    # 3.6 fC / 0.9 V = 4 fF
    assert got.rise_in.charge_cap == pytest.approx(3.6e-15 / (0.5 * 1.8) / 1e-12)
    del raw["q2"]
    with pytest.raises(MeasurementError, match="q2"):
        measurer.read_tran(CHARGE_POINT, raw)


def test_every_run_goes_to_its_end_and_only_a_charge_point_integrates_the_input(measurer):
    """No early stop: the energy from VPWR is integrated over each edge's whole hold (see measure.py)."""
    deck = measurer.tran_task(POINT).body("0")
    assert "stop when" not in deck and "INTEG i(VA)" not in deck and "tran " in deck
    deck = measurer.tran_task(CHARGE_POINT).body("0")
    assert "stop when" not in deck and "INTEG i(VA)" in deck
    assert measurer.tran_task(POINT).key != measurer.tran_task(CHARGE_POINT).key


@pytest.mark.parametrize("edge", ["1", "2"])
def test_a_run_that_ended_before_tstop_raises(measurer, edge):
    raw = dict(good_raw(), **{"tl" + edge: 0.9e-9})     # short of tstop: a transient ngspice gave up on
    with pytest.raises(MeasurementError,
                       match=f"transient ended early.*nand2_1 A->Y.*input_net_transition=0.1.*edge {edge}"):
        measurer.read_tran(POINT, raw)


def test_an_aborted_transient_names_cell_arc_and_point(measurer):
    """A recorded ngspice log (tests/cases/aborted_tran.log, ngspice-45 -b -o): POINT's deck and the charge
    point's in one process, the first preceded by `option reltol=1e-14 abstol=1e-30 vntol=1e-30 chgtol=1e-30`
    (no time step meets it) and followed by the deck's own tolerances again, so ngspice aborts both of its
    transients ("Timestep too small", "tran simulation(s) aborted") and goes on to the charge point, which
    runs normally."""
    raws = ngspice.parse((CASES / "aborted_tran.log").read_text())
    assert "Timestep too small" in raws["0"][ngspice.ABORTED]
    with pytest.raises(MeasurementError) as err:
        measurer.read_tran(POINT, raws["0"])
    msg = str(err.value)
    for part in ("aborted", "Timestep too small", "nand2_1", "A->Y", "negative_unate", "[B]",
                 "input_net_transition=0.1", "total_output_net_capacitance=0.01"):
        assert part in msg
    assert ngspice.ABORTED not in raws["1"]                    # the message belongs to the point before it
    got = measurer.read_tran(CHARGE_POINT, raws["1"])
    assert got.rise_in.charge_cap == pytest.approx(3.70035e-15 / (0.5 * 1.8) / 1e-12)
    # an abort message refuses a point even where its values look whole
    with pytest.raises(MeasurementError, match="aborted"):
        measurer.read_tran(CHARGE_POINT, dict(raws["1"], **{ngspice.ABORTED: raws["0"][ngspice.ABORTED]}))


@pytest.mark.parametrize("name", ["e1", "e2"])
def test_a_missing_supply_energy_raises(measurer, name):
    raw = good_raw()
    raw[name] = None
    with pytest.raises(MeasurementError, match=f"could not measure {name}"):
        measurer.read_tran(POINT, raw)


def test_an_unmeasurable_point_names_cell_arc_vector_and_point(measurer):
    raw = good_raw()
    raw["d2"] = None
    with pytest.raises(MeasurementError) as err:
        measurer.read_tran(POINT, raw)
    msg = str(err.value)
    for part in ("nand2_1", "A->Y", "negative_unate", "[B]", "input_net_transition=0.1",
                 "total_output_net_capacitance=0.01", "d2"):
        assert part in msg


def test_wrong_output_direction_raises(measurer):
    raw = good_raw()
    raw["r1"] = 80e-12
    with pytest.raises(MeasurementError, match="wrong output direction"):
        measurer.read_tran(POINT, raw)


def test_an_output_gone_the_other_way_is_refused_at_once_not_rerun(measurer):
    """The output crossed the slew thresholds in the reverse order and sits on the other rail (the arc's sense is
    wrong): refused by name at once, where a longer hold could mend nothing."""
    raw = good_raw()
    raw["r1"], raw["s1"] = 80e-12, measurer.vdd          # edge 1 of a negative_unate arc: the output rose
    with pytest.raises(MeasurementError, match="wrong output direction: .*nand2_1 A->Y negative_unate.*edge 1 "
                                               "expected output fall"):
        measurer.read_tran(POINT, raw)


def test_unsettled_output_is_rerun_with_a_longer_hold(measurer):
    raw = good_raw()
    raw["s1"] = 0.5
    again = measurer.read_tran(POINT, raw)
    assert isinstance(again, Point) and again.hold > 0 and again.est == POINT.est


def test_too_coarse_a_step_is_rerun_finer(measurer):
    raw = good_raw()
    raw["r1"] = -20e-12      # 0.02 ns measured, but the step was set for 0.1 ns
    again = measurer.read_tran(POINT, raw)
    assert isinstance(again, Point) and again.est < 0.02


def test_the_cache_key_covers_every_deck_template(measurer, monkeypatch):
    """A changed template (the transient's, say) must not reuse results simulated with the old one."""
    from piecegrid.spice import deck as decks
    assert sorted(decks.DECKS) == sorted(p.name for p in decks.HERE.glob("*.sp"))
    key = measurer.tran_task(POINT).key
    text = decks.templates_digest_text()
    monkeypatch.setattr(decks, "templates_digest_text", lambda: text.replace("meas tran d1", "meas  tran d1"))
    m = Measurer(measurer.circ, measurer.h, kit.subckt("nand2_1").text)
    assert m.tran_task(POINT).key != key
