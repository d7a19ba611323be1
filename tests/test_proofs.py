"""Proofs against OpenSTA: its table lookup is ours, the reference text recomputes, paths match ngspice."""

import warnings
from pathlib import Path

import numpy as np
import pytest

from piecegrid.liberty.reader import read_library
from piecegrid.proofs import dcalc, reference
from piecegrid.models.bilinear import outside
from piecegrid.proofs.paths import TOLERANCE
from piecegrid.proofs.run import dcalc_proof

from conftest import SHARED

FIXTURE = Path(__file__).parent / "fixtures" / "reference_inv_x2.lib"


def test_bilinear_equals_report_dcalc(sample, figures):
    _, _, lib = sample
    found = dcalc_proof(lib)
    assert {(c, p) for c, p, *_ in found} >= {("sky130_fd_sc_hd__clkinv_8", "A"), ("sky130_fd_sc_hd__nand2_1", "A"),
                                              ("sky130_fd_sc_hd__nand2_1", "B"), ("sky130_fd_sc_hd__buf_1", "A")}
    for cell, pin, out, sense, a in found:
        assert a.n >= 100, (cell, a)
        assert a.beyond > 0
        assert a.agrees, (cell, pin, a)
    n = sum(a.n for *_, a in found)
    eq = sum(a.equal for *_, a in found)
    worst = max(a.worst_diff for *_, a in found)
    figures.append(f"report_dcalc vs piecegrid lookup: {n} table values, {eq} equal in all 6 printed decimals, "
                   f"all within the printed digit plus OpenSTA's float rounding, worst |diff| {worst:.2g} ns")


def test_a_wrong_lookup_would_be_caught(sample):
    """The comparison can fail: clamping at the edges, or log axes inside, disagree with OpenSTA beyond the bound."""
    _, _, lib = sample
    _, cells = read_library(lib)
    t = cells["sky130_fd_sc_hd__clkinv_8"].timing[0]
    tab = t.tables["cell_rise"]
    q = dcalc.query_points(tab.index_1, tab.index_2)
    dc = [d for d in dcalc.opensta_lookups(lib, "sky130_fd_sc_hd__clkinv_8", ["A"], ["Y"], "A", "Y", q)
          if d.out_edge == "^"]
    s = np.array([d.slew for d in dc])
    ld = np.array([d.load for d in dc])
    from piecegrid.models.bilinear import lookup
    clamped = lookup(tab.index_1, tab.index_2, tab.values, np.clip(s, tab.index_1[0], tab.index_1[-1]),
                     np.clip(ld, tab.index_2[0], tab.index_2[-1]))
    theirs = np.array([d.delay for d in dc])
    bound = dcalc.float_bound(tab.index_1, tab.index_2, tab.values, s, ld)
    assert np.count_nonzero(np.abs(clamped - theirs) > bound) > 0
    # and so would a lookup interpolating on log axes, inside the table too
    logaxes = lookup(np.log(tab.index_1), np.log(tab.index_2), tab.values, np.log(s), np.log(ld))
    inside = ~outside(tab.index_1, tab.index_2, s, ld)
    assert np.count_nonzero((np.abs(logaxes - theirs) > bound) & inside) > 10


def test_lookup_past_the_table_warns():
    class T:
        index_1 = np.array([0.01, 0.1, 1.0])
        index_2 = np.array([0.001, 0.01, 0.1])
        values = np.add.outer(index_1, index_2 * 5)
    with pytest.warns(dcalc.ExtrapolationWarning, match="past the table"):
        v = dcalc.lookup_warned(T, np.array([2.0]), np.array([0.05]), "test")
    assert v[0] == pytest.approx(2.0 + 0.25, rel=1e-6)     # linear continuation of the edge segment
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        dcalc.lookup_warned(T, np.array([0.5]), np.array([0.05]), "inside")


def test_reference_fixture_is_extracted_not_retyped():
    src = reference.find_text(SHARED / "reference")
    assert FIXTURE.read_text() == reference.fixture_liberty(src)


def test_opensta_reads_the_reference_fixture():
    from piecegrid.checks import sta
    sta.read_liberties([FIXTURE])


def test_reference_worked_numbers_recompute(figures):
    src = reference.find_text(SHARED / "reference")
    ours, theirs = reference.recompute(src, FIXTURE)
    names = [c.name for c in ours]
    assert any(n.startswith("1D interpolation") for n in names)
    assert any(n.startswith("bilinear D1") for n in names) and any(n.startswith("bilinear D2") for n in names)
    assert any(n.startswith("bilinear result") for n in names)
    assert any("% increase" in n for n in names) and any("slower" in n for n in names)
    assert any(n.startswith("extrapolation,") for n in names)
    for c in ours + theirs:
        assert c.ok, (c.name, c.printed, c.recomputed)
    one = next(c for c in theirs if c.name.startswith("1D"))
    bil = next(c for c in theirs if c.name.startswith("bilinear result"))
    ext = next(c for c in theirs if c.name.startswith("extrapolation,"))
    figures.append(f"reference text: {len(ours)} worked numbers equal by piecegrid and by OpenSTA; "
                   f"1D {one.recomputed} ns, bilinear {bil.recomputed} ns, extrapolated {ext.recomputed} ns")


def test_whole_paths_against_ngspice(study_sample, figures):
    proofs = study_sample["proofs"]
    assert {r.name for r in proofs.paths} >= {"chain6", "chain8_rc"}
    assert {r.edge for r in proofs.paths} == {"rise", "fall"}
    for r in proofs.paths:
        figures.append(f"path {r.name} input {r.edge}: OpenSTA {r.sta_arrival:.4f} ns, ngspice "
                       f"{r.spice_arrival:.4f} ns, error {100 * r.error:+.2f} %")
    for r in proofs.paths:
        assert abs(r.error) <= TOLERANCE, (r.name, r.edge, r.error)
        assert not r.edge_mismatches, r.edge_mismatches
        assert len(r.stages) >= 12                      # every stage's pins reported
    report = (study_sample["out"] / "report.md").read_text()
    assert "## Proofs against OpenSTA" in report and "chain8_rc" in report


def test_spef_is_read_by_opensta_without_warning(study_sample, tmp_path):
    from piecegrid.proofs import paths
    c = paths.build(paths.CI_PATHS[1], study_sample["ch"].cells)
    assert paths.wired(c)
    _, sdf_readback = paths.run_sta(c, study_sample["out"] / "liberty" / "piecegrid_tt.lib", tmp_path)
    assert "Warning" not in sdf_readback
    spef = (tmp_path / f"{c.spec.name}.spef").read_text()
    assert spef.count("*D_NET") == len(paths.wired(c))
