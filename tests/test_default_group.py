"""The default timing group of a pin pair with several side vectors: per table and point the largest of the
vectors' values (liberty.writer.envelope), on made-up tables whose vectors cross, in every order."""

from __future__ import annotations

import itertools

import numpy as np
import pytest

from piecegrid.characterize import TABLES, ArcTables, group_arcs
from piecegrid.errors import PiecegridError
from piecegrid.liberty.writer import Text, envelope, nldm_timing
from piecegrid.logic import Arc

I1 = np.array([0.01, 0.1, 1.0])
I2 = np.array([0.001, 0.01, 0.1])


def _member(when: str, scale: np.ndarray) -> ArcTables:
    side = tuple((p[-1], 0 if p.startswith("!") else 1) for p in when.split("&"))
    base = np.array([[0.02, 0.03, 0.15], [0.04, 0.06, 0.19], [0.21, 0.24, 0.42]])
    return ArcTables(Arc("sky130_fd_sc_hd__x", "A", "Y", "negative_unate", side), I1, I2,
                     {t: base * scale * (1 + 0.1 * k) for k, t in enumerate(TABLES)})


# three vectors that cross: each is the largest somewhere, none everywhere
SCALES = {"B&C": np.array([[1.3, 1.0, 1.0], [1.0, 1.0, 1.0], [1.0, 1.0, 0.9]]),
          "!B&C": np.array([[1.0, 1.2, 1.0], [1.0, 0.9, 1.0], [1.0, 1.0, 1.1]]),
          "B&!C": np.array([[0.9, 1.0, 1.1], [1.2, 1.0, 1.0], [1.0, 1.25, 1.0]])}


@pytest.mark.parametrize("order", list(itertools.permutations(SCALES)))
def test_the_default_group_is_the_largest_vector_at_every_point_whatever_the_order(order):
    members = [_member(w, SCALES[w]) for w in order]
    env = envelope(members)
    for t in TABLES:
        want = np.max([m.values[t] for m in members], axis=0)
        np.testing.assert_array_equal(env.values[t], want)
        # no single vector is it: each falls short of it somewhere
        for m in members:
            assert np.any(m.values[t] < env.values[t])
        assert np.all(env.values[t] >= np.min([m.values[t] for m in members], axis=0))


def test_written_default_group_holds_the_envelope_and_every_vector_its_own():
    members = list(group_arcs([_member(w, s) for w, s in SCALES.items()]).values())[0]
    t = Text()
    nldm_timing(t, members)
    text = t.text()
    groups = text.split("timing ()")[1:]
    assert len(groups) == 1 + len(members)
    assert "when" not in groups[0] and all("when" in g for g in groups[1:])
    env = envelope(members)
    row0 = ", ".join(f"{v:.6g}" for v in env.values["cell_rise"][0])
    assert row0 in groups[0].replace('"', "").replace("\\", "")
    assert "largest of 3 side vectors" in groups[0]


def test_a_single_vector_is_its_own_default():
    m = _member("B&C", SCALES["B&C"])
    assert envelope([m]) is m


def test_vectors_on_different_indices_need_a_measured_default():
    a, b = _member("B&C", SCALES["B&C"]), _member("!B&C", SCALES["!B&C"])
    b.index_1 = I1 * 1.1
    with pytest.raises(PiecegridError, match="different indices"):
        envelope([a, b])
    measured = _member("B&C", np.ones((3, 3)))
    assert envelope([a, b], measured) is measured
