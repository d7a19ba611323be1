"""The shipped tt Liberty header gives units, thresholds and slew derate; bad headers are refused by name."""

from pathlib import Path

import pytest

from piecegrid import kit
from piecegrid.errors import PiecegridError
from piecegrid.header import read_header

CASES = Path(__file__).parent / "cases"


def test_tt_header_values():
    h = read_header(kit.shipped_liberty("tt"))
    assert (h.input_threshold_pct_rise, h.input_threshold_pct_fall) == (50, 50)
    assert (h.output_threshold_pct_rise, h.output_threshold_pct_fall) == (50, 50)
    assert (h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise) == (20, 80)
    assert (h.slew_lower_threshold_pct_fall, h.slew_upper_threshold_pct_fall) == (20, 80)
    assert h.slew_derate_from_library == 1.0
    assert h.time_s == pytest.approx(1e-9) and h.cap_f == pytest.approx(1e-12)
    assert (h.nom_voltage, h.nom_temperature, h.nom_process) == (1.8, 25, 1)
    assert h.default_max_transition == 1.5
    assert h.operating_conditions == "tt_025C_1v80"


def test_ramp_is_scaled_to_the_slew_thresholds():
    h = read_header(kit.shipped_liberty("tt"))
    # a 20-80 % time of 0.6 ns is a 1.0 ns full ramp
    assert h.ramp_time(0.6, rising=True) == pytest.approx(1.0)
    assert h.ramp_time(0.6, rising=False) == pytest.approx(1.0)


def test_malformed_header_is_refused_by_name():
    with pytest.raises(PiecegridError, match="malformed Liberty header in .*malformed_header.lib"):
        read_header(CASES / "malformed_header.lib")


def test_missing_threshold_is_named():
    with pytest.raises(PiecegridError, match="slew_lower_threshold_pct_rise"):
        read_header(CASES / "header_without_thresholds.lib")
