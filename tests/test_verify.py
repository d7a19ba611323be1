"""`piecegrid verify`'s reading of a library, without a simulator: templates whose variables come the other way
round are read transposed (values and indices), unknown variables refused, a `when` read against a side vector,
a finding without a number fails, the cells asked cut out of the file and parsed alone. (Its comparison with
fresh runs is tested on the CI sample in tests/test_faults.py and tests/test_patches.py.)"""

from __future__ import annotations

import numpy as np
import pytest

from piecegrid.errors import PiecegridError
from piecegrid.liberty.reader import Table
from piecegrid.logic import Arc
from piecegrid.verify import DELAY_AXES, Finding, Verifier, _holds, read_cells

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_a_template_with_its_variables_the_other_way_round_is_read_transposed():
    values = np.array([[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]])        # 2 slews x 3 loads, as written
    tab = Table(np.array([0.01, 0.02, 0.03]), np.array([0.1, 0.2]), values.T, "t")   # loads first
    i1, i2, v = Verifier._table(tab, DELAY_AXES, {"t": DELAY_AXES[::-1]}, "x")
    assert list(i1) == [0.1, 0.2] and list(i2) == [0.01, 0.02, 0.03]
    assert np.array_equal(v, values.T.T)
    same = Table(np.array([0.1, 0.2]), np.array([0.01, 0.02, 0.03]), values, "u")
    i1, i2, v = Verifier._table(same, DELAY_AXES, {"u": DELAY_AXES}, "x")
    assert list(i1) == [0.1, 0.2] and np.array_equal(v, values)


@pytest.mark.parametrize("variables", [("input_net_transition", "output_net_length"), None])
def test_other_variables_or_no_template_cannot_be_checked(variables):
    tab = Table(np.array([0.1, 0.2]), np.array([0.01, 0.02]), np.ones((2, 2)), "t")
    with pytest.raises(PiecegridError, match="template 't'"):
        Verifier._table(tab, DELAY_AXES, {"t": variables} if variables else {}, "x")


def test_a_table_of_one_variable_is_refused():
    tab = Table(np.array([0.1, 0.2]), np.empty(0), np.ones((2, 1)), "t")
    with pytest.raises(PiecegridError, match="one variable"):
        Verifier._table(tab, DELAY_AXES, {"t": DELAY_AXES}, "x")


def test_when_holds_for_the_side_vector_whatever_the_related_pin():
    arc = Arc("c", "A", "SUM", "positive_unate", (("B", 0), ("CIN", 1)))
    assert _holds("!B&CIN", arc, "A")
    assert not _holds("B&CIN", arc, "A")
    assert not _holds("A&CIN", arc, "A")          # holds only with A high: not a condition of the arc


def test_a_finding_without_a_number_fails():
    assert Finding("c", "A->Y positive_unate", "timing_sense", None, value="positive_unate",
                   reference="negative_unate").failed
    assert not Finding("c", "A->Y", "cell_rise", 0.05, tolerance=0.05).failed
    assert Finding("c", "A->Y", "cell_rise", 0.0501, tolerance=0.05).failed


def test_only_the_cells_asked_are_read_and_a_missing_one_is_named():
    _, cells = read_cells(CASES / "two_cells.lib", ["nand2"])
    assert list(cells) == ["nand2"] and len(cells["nand2"].timing) == 2
    with pytest.raises(PiecegridError, match="two_cells.lib: no cell clkinv"):
        read_cells(CASES / "two_cells.lib", ["clkinv"])
