"""How a point's numbers are read: a missing or wrong measurement raises by name, a coarse step reruns."""

import pytest

from piecegrid import kit
from piecegrid.errors import MeasurementError
from piecegrid.header import read_header
from piecegrid.logic import NEGATIVE, Arc
from piecegrid.measure import Measurer, Point, PointResult
from piecegrid.spice.deck import Circuit


@pytest.fixture(scope="module")
def measurer():
    h = read_header(kit.shipped_liberty("tt"))
    sub = kit.subckt("nand2_1")
    circ = Circuit(sub.name, sub.ports, ("A", "B"), ("Y",), sub.source, "tt", kit.models_file(), "tt", 1.8, 25.0)
    return Measurer(circ, h, sub.text)


ARC = Arc("sky130_fd_sc_hd__nand2_1", "A", "Y", NEGATIVE, (("B", 1),))
POINT = Point(ARC, 0.1, 0.01, 0.0005, est=0.1)


def good_raw():
    # input rises -> Y falls (r < 0), input falls -> Y rises (r > 0); times in seconds, charge in coulombs;
    # e: the integral of i(VPWR), the current into the source's + node (negative while VPWR delivers)
    return {"d1": 60e-12, "r1": -80e-12, "s1": 1e-6, "q1": -3.6e-15, "e1": 1e-15,
            "d2": 70e-12, "r2": 110e-12, "s2": 1.8, "q2": 3.6e-15, "e2": -20e-15}


def test_a_good_point_reads_as_library_values(measurer):
    got = measurer.read_tran(POINT, good_raw())
    assert isinstance(got, PointResult)
    fall, rise = got.edge_out(False), got.edge_out(True)
    assert fall.delay == pytest.approx(0.060) and fall.transition == pytest.approx(0.080)
    assert rise.delay == pytest.approx(0.070) and rise.transition == pytest.approx(0.110)
    assert got.rise_in.charge_cap == pytest.approx(0.002)      # 3.6 fC / 1.8 V = 2 fF = 0.002 pF
    assert got.rise_in.energy == pytest.approx(-0.0018)        # 1 fC back into VPWR at 1.8 V: -1.8 fJ, in pJ
    assert got.fall_in.energy == pytest.approx(0.036)          # 20 fC from VPWR at 1.8 V = 36 fJ = 0.036 pJ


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
