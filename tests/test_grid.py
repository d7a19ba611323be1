"""Table indices: sizes, spacing, ranges, and values exact to what is printed."""

import numpy as np
import pytest

from piecegrid.errors import PiecegridError
from piecegrid.grid import Grid, all_grids, index, parse_spacing, round_sig


def test_twelve_grids_per_corner():
    grids = all_grids()
    assert len(grids) == 12 and len({g.name for g in grids}) == 12


@pytest.mark.parametrize("n", [5, 7, 9])
def test_uniform_and_log_spacing(n):
    u = index(0.01, 1.5, n, "uniform")
    g = index(0.01, 1.5, n, "log")
    assert len(u) == len(g) == n
    assert u[0] == g[0] == 0.01 and u[-1] == g[-1] == 1.5
    assert np.allclose(np.diff(u), np.diff(u)[0], rtol=1e-4)
    ratios = g[1:] / g[:-1]
    assert np.allclose(ratios, ratios[0], rtol=1e-4)
    assert not np.allclose(np.diff(g), np.diff(g)[0], rtol=0.1)


def test_indices_print_exactly_with_six_digits():
    for v in index(0.0005, 0.141937, 9, "log"):
        assert float(f"{v:.6g}") == v


def test_round_sig():
    assert round_sig(0.0123456789) == pytest.approx(0.0123457, rel=0, abs=1e-12)
    assert round_sig(1234567.0) == 1234570.0


def test_bad_spacing_and_range():
    with pytest.raises(PiecegridError):
        parse_spacing("linear")
    with pytest.raises(PiecegridError):
        index(1.0, 0.5, 5, "log")
    assert parse_spacing("log") == ("log", "log")
    assert parse_spacing("uniform,log") == ("uniform", "log")
    assert Grid(5, "uniform", "log").name == "5x5_uniform_log"


def test_evaluation_points_keep_off_every_index_without_a_warning():
    """Off-grid and validation points: n of them, in range, each coordinate > 1 % from every index
    value, drawn from a whole power of two of Sobol points (scipy warns on any other count)."""
    import warnings

    from piecegrid.points import MIN_GAP, offgrid, validation
    i1, i2 = index(0.01, 1.5, 9, "log"), index(0.0005, 0.2, 9, "uniform")
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        pts = {"offgrid": offgrid((0.01, 1.5), (0.0005, 0.2), i1, i2, 50),
               "validation": validation((0.01, 1.5), (0.0005, 0.2), i1, i2, 48)}
    for name, p in pts.items():
        a = np.array(p)
        assert len(a) == (50 if name == "offgrid" else 48) and len(set(p)) == len(p), name
        assert np.all((a[:, 0] >= 0.01) & (a[:, 0] <= 1.5) & (a[:, 1] >= 0.0005) & (a[:, 1] <= 0.2)), name
        for col, idx in ((0, i1), (1, i2)):
            gap = np.abs(a[:, col][:, None] - idx[None, :]) / idx[None, :]
            assert gap.min() > MIN_GAP, name
