"""Corner tracking (piecegrid/tracking.py) on blocks written here, and the committed factors' shape."""

from types import SimpleNamespace

import numpy as np
import pytest

from piecegrid import tracking
from piecegrid.characterize import TABLES
from piecegrid.compare import Block
from piecegrid.logic import Arc


def blocks(cell_scale: dict, seed: int) -> list:
    """Shipped blocks of two cells: ngspice values drawn at random, shipped = ngspice x the cell's scale x noise."""
    rng = np.random.default_rng(seed)
    out = []
    for cell, scale in cell_scale.items():
        arc = Arc(f"sky130_fd_sc_hd__{cell}", "A", "Y", "negative_unate", ())
        for t in TABLES:
            ref = rng.uniform(0.02, 1.0, 49)
            ref[0] = 0.001                                    # a near-zero delay: no ratio from it
            pred = ref * scale * rng.uniform(0.97, 1.03, 49)
            out.append(Block(arc, t, "shipped", 7, "shipped", "shipped", "shipped", ref, ref, ref, pred))
    return out


def test_factor_is_the_corner_s_move_beyond_tt():
    tt = blocks({"inv": 1.10, "nand": 1.30}, seed=1)
    ss = blocks({"inv": 1.10 * 1.2, "nand": 1.30 * 1.2}, seed=1)    # the same points, shipped 1.2x slower
    f = tracking.factors({"tt": tt, "ss": ss})
    for t in TABLES:
        assert f["tt"][t] == pytest.approx(1.0)
        assert f["ss"][t] == pytest.approx(1.2, rel=1e-9)
        assert f["ss"]["cells"]["nand"][t] == pytest.approx(1.2, rel=1e-9)
        # after k the corner's error is tt's, point by point
        assert np.allclose(tracking.tracked_errors(ss, t, f["ss"][t]), tracking.tracked_errors(tt, t, 1.0))
        # and without it, larger
        assert np.median(tracking.tracked_errors(ss, t, 1.0)) > np.median(tracking.tracked_errors(tt, t, 1.0))


def test_near_zero_values_give_no_ratio():
    b = blocks({"inv": 1.0}, seed=2)
    r = tracking.ratios(b, "cell_rise")
    assert r.size == 48


def test_tt_needed():
    with pytest.raises(ValueError, match="needs tt"):
        tracking.factors({"ss": blocks({"inv": 1.0}, seed=3)})


def test_committed_factors_cover_every_corner_kind_and_table():
    from piecegrid.cli import CELLS
    f = tracking.load()
    assert set(f) == {"plain", "extracted"}
    for kind, corners in f.items():
        assert set(corners) == {"tt", "ss", "ff"}
        for corner, d in corners.items():
            for t in TABLES:
                assert np.isfinite(d[t]) and d[t] > 0
                if corner == "tt":
                    assert d[t] == pytest.approx(1.0)
            assert set(d["cells"]) == set(CELLS), (kind, corner)
    assert tracking.factor("tt", "plain", "cell_rise") == 1.0


def test_release_overview_gates_on_raw_tables_and_prints_k_as_a_diagnosis():
    """ss: 30 % slower shipped tables, which k explains; the raw median misses the 25 % bound and the set is
    not released: k is printed beside it and applied to nothing."""
    from piecegrid.gates import decide, shipped_verdicts
    from piecegrid.study import release_overview
    tt = blocks({"inv": 1.10, "nand": 1.15}, seed=4)          # 10-15 % at tt: holds the 25 % plain bound
    ss = blocks({"inv": 1.10 * 1.3, "nand": 1.15 * 1.3}, seed=4)
    ff = blocks({"inv": 1.6, "nand": 0.6}, seed=4)            # no common factor: stays far off after k

    def result(c, bl):
        vs = shipped_verdicts(bl, "plain")
        return SimpleNamespace(ch=SimpleNamespace(corner=SimpleNamespace(name=c), kind="plain"), blocks=bl,
                               record={"ngspice_points_used": 1}, verdicts=vs, decision=decide(["x"], vs),
                               release_path=None)
    text = release_overview([result("tt", tt), result("ss", ss), result("ff", ff)], 60.0, 8)
    rows = {tuple(c.strip() for c in line.split("|")[1:4]): [c.strip() for c in line.split("|")[4:-1]]
            for line in text.splitlines() if line.startswith("| ") and line.count("|") == 10}
    ss_row = rows[("ss", "plain", "cell_rise")]
    assert float(ss_row[0].rstrip(" %")) > 25 and ss_row[3] == "**MISSED**"        # raw misses: the gate
    assert ss_row[4].startswith("1.300 (this run)") and float(ss_row[5].rstrip(" %")) < 25   # k: a diagnosis
    assert rows[("tt", "plain", "cell_rise")][3] == "holds"
    assert rows[("ff", "plain", "cell_rise")][3] == "**MISSED**"
    assert "Per cell at ss and ff" in text and "applied to any gate" in text
