"""Every lookup piecegrid makes, off the grid: on made-up tables whose four corners all differ and whose surface is not
a plane, at a point off the grid in both axes, in the last interval of each axis, past each end of each axis, and
exactly on an index.

The rule they are held to is the reference text's ("From Physics to Numbers: The Art of Delay Modeling"):
"Linear Interpolation (1D)" y = y0 + (x - x0) (y1 - y0) / (x1 - x0) between the surrounding indices;
"Bilinear Interpolation (2D)", that in the transition direction first, then in the load direction; and past the
table ("Extrapolation Dangers", "Example of Extrapolation Error") the trend of the end interval continued linearly.
The rule is written out again below (reference_1d, reference_2d) in plain Python, apart from the product's code.
The bilinear lookup is also run through OpenSTA's own (Table2::findValue, by report_dcalc) on a tiny Liberty of the
same table, past the ends included. The other models are held to what their docstrings say they do.
"""

from __future__ import annotations

import numpy as np
import pytest

from piecegrid.models.bilinear import lookup, lookup_1d
from piecegrid.models.linear import Linear
from piecegrid.models.piecewise import Piecewise
from piecegrid.models.placement import Dense, bilinear_tensor
from piecegrid.models.spline import Spline
from piecegrid.models.surrogate import Surrogate

I1 = np.array([0.01, 0.05, 0.2, 1.0])                       # input_net_transition (ns)
I2 = np.array([0.001, 0.004, 0.016, 0.05, 0.12])            # total_output_net_capacitance (pF)
# a made-up delay table: every corner different, the surface bent in both axes (not a plane, nor bilinear)
V = np.array([[0.021, 0.034, 0.081, 0.205, 0.463],
              [0.030, 0.044, 0.093, 0.219, 0.480],
              [0.061, 0.078, 0.131, 0.262, 0.527],
              [0.192, 0.215, 0.281, 0.430, 0.711]])

# (name, slew, load): each case the issue names
POINTS = [("off the grid in both axes", 0.03, 0.008),
          ("last interval of index_1", 0.6, 0.008),
          ("last interval of index_2", 0.03, 0.09),
          ("last interval of both", 0.6, 0.09),
          ("below index_1", 0.005, 0.008),
          ("past index_1", 1.5, 0.008),
          ("below index_2", 0.03, 0.0005),
          ("past index_2", 0.03, 0.2),
          ("past both", 1.5, 0.2),
          ("below both", 0.005, 0.0005),
          ("exactly on an index", 0.05, 0.016)]
IDS = [p[0] for p in POINTS]


def test_the_table_is_neither_a_plane_nor_bilinear():
    corners = [V[0, 0], V[0, -1], V[-1, 0], V[-1, -1]]
    assert len(set(corners)) == 4
    # a plane (or one bilinear patch over the whole table) would make the mixed second difference vanish
    # and each row's slope equal: neither holds
    mixed = V[1:, 1:] - V[1:, :-1] - V[:-1, 1:] + V[:-1, :-1]
    assert np.all(np.abs(mixed) > 1e-4)
    slopes = np.diff(V, axis=1) / np.diff(I2)
    assert np.ptp(slopes[:, 0]) > 0 and np.ptp(slopes[0]) > 0


# ------------------------------------------------------------------ the reference text's rule, written apart

def _surrounding(axis, x):
    """The two indices around x; past either end the end interval (the trend continued)."""
    k = 0
    while k < len(axis) - 2 and x >= axis[k + 1]:
        k += 1
    return k


def reference_1d(axis, values, x):
    """y = y0 + (x - x0) (y1 - y0) / (x1 - x0) ("Linear Interpolation (1D)")."""
    k = _surrounding(list(axis), x)
    x0, x1, y0, y1 = axis[k], axis[k + 1], values[k], values[k + 1]
    return y0 + (x - x0) * (y1 - y0) / (x1 - x0)


def reference_2d(i1, i2, v, slew, load):
    """"Bilinear Interpolation (2D)": in the transition direction for each of the two loads, then in the load
    direction."""
    j = _surrounding(list(i2), load)
    d1 = reference_1d(i1, [v[i][j] for i in range(len(i1))], slew)
    d2 = reference_1d(i1, [v[i][j + 1] for i in range(len(i1))], slew)
    return reference_1d([i2[j], i2[j + 1]], [d1, d2], load)


def test_reference_rule_reproduces_the_text_s_worked_extrapolation():
    """The rule as written here gives the text's own numbers ("Example of Extrapolation Error": 0.2 pF -> 0.152 ns,
    0.4 pF -> 0.272 ns, so 0.6 pF -> 0.392 ns), read from the text by piecegrid/proofs/reference.py."""
    from piecegrid.proofs import reference
    from conftest import SHARED
    src = reference.find_text(SHARED / "reference")
    text = src.read_text()
    sec = text[text.index("Example of Extrapolation Error"):text.index("How to Avoid Extrapolation")]
    import re
    (l0, d0), (l1, d1) = [(float(a), float(b)) for a, b in re.findall(r"Load (\d\.\d+)pF → Delay (\d\.\d+)ns", sec)]
    want = float(re.search(r"= (\d\.\d+)ns\n", sec).group(1))
    assert reference_1d([l0, l1], [d0, d1], 0.6) == pytest.approx(want, abs=5e-4)


# ------------------------------------------------------------------ bilinear (models/bilinear.lookup, placement.bilinear_tensor)

@pytest.mark.parametrize("name, slew, load", POINTS, ids=IDS)
def test_bilinear_follows_the_reference_rule(name, slew, load):
    want = reference_2d(I1, I2, V, slew, load)
    got = float(lookup(I1, I2, V, slew, load))                    # single precision, as OpenSTA
    assert got == pytest.approx(want, rel=2e-6, abs=1e-7)
    tensor = bilinear_tensor(I1, I2, V, np.array([slew]), np.array([load]))[0, 0]     # double precision
    assert tensor == pytest.approx(want, rel=1e-12)
    if name == "exactly on an index":
        assert got == np.float32(V[1, 2])


def _tiny_liberty(path, values):
    """One made-up cell (piecegrid_test_inv, input A, output Y) whose four tables are `values` x 1, 1.1, 1.2, 1.3."""
    def q(xs):
        return '"' + ", ".join(f"{x:.6g}" for x in xs) + '"'
    tables = []
    for k, name in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
        rows = ", \\\n".join(q(r) for r in values * (1 + 0.1 * k))
        tables.append(f"      {name} (t4x5) {{\n        index_1 ({q(I1)});\n        index_2 ({q(I2)});\n"
                      f"        values ( \\\n{rows} \\\n        );\n      }}")
    body = "\n".join(tables)
    path.write_text(f"""/* piecegrid test: a made-up table (tests/test_interpolation.py), no cell of any kit */
library (piecegrid_test_lookup) {{
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  lu_table_template (t4x5) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3, 4, 5");
  }}
  cell (piecegrid_test_inv) {{
    area : 1;
    pin (A) {{ direction : input; capacitance : 0.002; }}
    pin (Y) {{
      direction : output;
      function : "!A";
      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;
{body}
      }}
    }}
  }}
}}
""")
    return path


def test_bilinear_equals_opensta_off_the_grid_and_past_each_end(tmp_path, figures):
    """OpenSTA's Table2::findValue (report_dcalc, lumped_cap) on the same table, at every point above: equal to
    piecegrid's lookup within OpenSTA's printed digits and its single-precision rounding (dcalc.float_bound), and
    to the reference rule: past the ends OpenSTA continues the end interval, it does not clamp."""
    from piecegrid.proofs import dcalc
    lib = _tiny_liberty(tmp_path / "tiny.lib", V)
    queries = [(s, ld) for _, s, ld in POINTS]
    found = dcalc.opensta_lookups(lib, "piecegrid_test_inv", ["A"], ["Y"], "A", "Y", queries)
    rows = {(d.slew, d.load, d.out_edge): d for d in found}
    worst = 0.0
    for name, s, ld in POINTS:
        for edge, table, attr, k in (("^", "cell_rise", "delay", 0), ("v", "cell_fall", "delay", 1),
                                     ("^", "rise_transition", "out_slew", 2), ("v", "fall_transition", "out_slew", 3)):
            d = rows[(s, ld, edge)]
            vk = V * (1 + 0.1 * k)
            theirs = getattr(d, attr)
            ours = float(lookup(I1, I2, vk, s, ld))
            bound = float(dcalc.float_bound(I1, I2, vk, np.array(s), np.array(ld)))
            assert abs(ours - theirs) <= bound, (name, table, ours, theirs)
            assert theirs == pytest.approx(reference_2d(I1, I2, vk, s, ld), abs=bound + 1e-6), (name, table)
            worst = max(worst, abs(ours - theirs))
    clamped = float(lookup(I1, I2, V, 1.0, 0.12))
    assert rows[(1.5, 0.2, "^")].delay > clamped + 0.1          # past both ends: not the corner value
    figures.append(f"bilinear off the grid vs OpenSTA report_dcalc: {len(POINTS)} points x 4 tables of a made-up "
                   f"4x5 table (past each end included), worst |diff| {worst:.2g} ns")


# ------------------------------------------------------------------ spline on log and linear axes

def _cubic(u, v):
    """A bicubic (degree 3 in each axis) surface, not a plane: a cubic spline interpolating it is it."""
    return 0.3 + 0.05 * u + 0.02 * v + 0.004 * u * v + 0.002 * u * u * v + 0.001 * u ** 3 + 0.0006 * v ** 3


def _cubic_grad(u, v):
    return (0.05 + 0.004 * v + 0.004 * u * v + 0.003 * u * u,
            0.02 + 0.004 * u + 0.002 * u * u + 0.0018 * v * v)


@pytest.mark.parametrize("axes", ["log", "linear"])
@pytest.mark.parametrize("name, slew, load", POINTS, ids=IDS)
def test_spline(axes, name, slew, load):
    """models/spline.Spline: inside the table it reproduces a bicubic surface exactly (the tensor-product cubic
    spline through every point is unique and holds it), and past an end it continues linearly with its edge
    slope in the same axes, as its docstring says: the reference text's linear continuation, in its axes."""
    t = np.log if axes == "log" else (lambda x: np.asarray(x, float))
    U, W = np.meshgrid(t(I1), t(I2), indexing="ij")
    values = _cubic(U, W)
    corners = [values[0, 0], values[0, -1], values[-1, 0], values[-1, -1]]
    assert len(set(np.round(corners, 9))) == 4
    f = Spline(I1, I2, values, axes)
    u, w = float(t(slew)), float(t(load))
    uc, wc = np.clip(u, t(I1[0]), t(I1[-1])), np.clip(w, t(I2[0]), t(I2[-1]))
    gu, gw = _cubic_grad(uc, wc)
    want = _cubic(uc, wc) + gu * (u - uc) + gw * (w - wc)
    assert float(f(slew, load)) == pytest.approx(want, rel=1e-9, abs=1e-12)
    if name == "exactly on an index":
        assert float(f(slew, load)) == pytest.approx(values[1, 2], rel=1e-12)


# ------------------------------------------------------------------ linear (K1 + K2 x Load) and piecewise linear

def _least_squares(x, y):
    """The line through (x, y) that minimises the squared residuals, by its normal equations."""
    x, y = np.asarray(x, float).ravel(), np.asarray(y, float).ravel()
    k2 = np.sum((x - x.mean()) * (y - y.mean())) / np.sum((x - x.mean()) ** 2)
    return y.mean() - k2 * x.mean(), k2


@pytest.mark.parametrize("name, slew, load", POINTS, ids=IDS)
def test_linear_k1_plus_k2_load(name, slew, load):
    """models/linear.Linear: "Delay = K1 + K2 x Load" ("Linear Delay Model (Ancient History)"), K1 and K2 by least
    squares over every table point, slew ignored; the same line everywhere, past the ends too."""
    k1, k2 = _least_squares(np.broadcast_to(I2, V.shape), V)
    f = Linear(I1, I2, V)
    assert float(f(slew, load)) == pytest.approx(k1 + k2 * load, rel=1e-9)
    assert float(f(I1[0], load)) == float(f(I1[-1] * 3, load))          # slew plays no part


@pytest.mark.parametrize("name, slew, load", POINTS, ids=IDS)
def test_piecewise_linear(name, slew, load):
    """models/piecewise.Piecewise (piecewise_cmos): load pieces [0.001, 0.004], [0.004, 0.05], [0.05, 0.12] here,
    each its own least-squares line over the columns it holds, slew ignored; the piece whose lower bound is the
    largest not above the load (an index on a bound belongs to the piece that starts there), the first piece
    below the table, the last past it."""
    f = Piecewise(I1, I2, V)
    np.testing.assert_array_equal(f.bounds, [0.001, 0.004, 0.05])
    pieces = [(0, 1), (1, 3), (3, 4)]
    piece = 0 if load < 0.004 else (1 if load < 0.05 else 2)
    a, b = pieces[piece]
    k1, k2 = _least_squares(np.broadcast_to(I2[a:b + 1], V[:, a:b + 1].shape), V[:, a:b + 1])
    assert float(f(slew, load)) == pytest.approx(k1 + k2 * load, rel=1e-9)
    assert float(f(I1[0], load)) == float(f(I1[-1] * 3, load))


def test_piecewise_on_a_piece_bound_takes_the_piece_that_starts_there():
    f = Piecewise(I1, I2, V)
    k1, k2 = _least_squares(np.broadcast_to(I2[1:4], V[:, 1:4].shape), V[:, 1:4])
    assert float(f(0.03, 0.004)) == pytest.approx(k1 + k2 * 0.004, rel=1e-9)


# ------------------------------------------------------------------ the surrogate (a Gaussian process on samples)

def _smooth(s, ld):
    """A made-up delay surface, not a plane: grows with slew and load, bent in both (log axes)."""
    return 0.02 + 0.08 * s + 3.0 * ld + 2.0 * s * ld + 0.01 * np.log(s / 0.01) ** 2


def test_surrogate_inside_and_past_each_end():
    """models/surrogate.Surrogate fitted to the 49 samples of its own design (the range's corners and Sobol):
    at a sample point (its 'index') it returns the sample; off the samples in both axes and in the last stretch
    of each axis it stays near the surface; past each end it continues its edge linearly (the reference text's
    rule, in its scaled log axes), not clamped and not back to its mean."""
    from piecegrid.models.surrogate import sample_points
    sr, lr = (0.01, 1.5), (0.0005, 0.12)
    pts = sample_points(sr, lr, 49)
    s = np.array([p[0] for p in pts])
    ld = np.array([p[1] for p in pts])
    f = Surrogate(s, ld, _smooth(s, ld), sr, lr)
    # on a sample (the corner (1.5, 0.12) and an inner one)
    for k in (3, 10):
        assert float(f(s[k], ld[k])) == pytest.approx(_smooth(s[k], ld[k]), rel=1e-3)
    for slew, load in ((0.03, 0.008), (1.2, 0.008), (0.03, 0.1), (1.2, 0.1)):
        assert float(f(slew, load)) == pytest.approx(_smooth(slew, load), rel=0.02), (slew, load)
    lo = np.log([sr[0], lr[0]])
    span = np.log([sr[1], lr[1]]) - lo

    def scaled(slew, load):
        return (np.log([slew, load]) - lo) / span
    for slew, load, axis in ((3.0, 0.008, 0), (0.005, 0.008, 0), (0.03, 0.24, 1), (0.03, 0.00025, 1)):
        x = scaled(slew, load)
        edge = np.clip(x, 0, 1)
        e_s, e_l = np.exp(lo + span * edge)
        h = 1e-3 * np.sign(x[axis] - edge[axis])
        inner = edge.copy()
        inner[axis] -= h
        i_s, i_l = np.exp(lo + span * inner)
        v_edge, v_in = float(f(e_s, e_l)), float(f(i_s, i_l))
        want = v_edge + (v_edge - v_in) / h * (x[axis] - edge[axis])
        got = float(f(slew, load))
        assert got == pytest.approx(want, rel=1e-6), (slew, load)
        assert abs(got - v_edge) > 1e-4                      # it moves past the end: not clamped
    # both axes past at once: each axis' slope taken at the edge point, their sum
    both = float(f(3.0, 0.24))
    corner = float(f(1.5, 0.12))
    assert both > corner


# ------------------------------------------------------------------ the dense surface (placement.Dense)

def test_dense_surface_on_and_between_its_points():
    """placement.Dense (tensor PCHIP on log axes, shape-preserving): its points exactly; off them in both axes and in
    the last interval of each axis, within the four values around (no overshoot) and, this table rising with slew
    and load, rising too. The placement reads it only inside its axes (the lattice spans them, ends exactly)."""
    from piecegrid.models.placement import Placer
    d = Dense(I1, I2, {"cell_rise": V})
    np.testing.assert_allclose(d.at("cell_rise", I1, I2), V, rtol=1e-12)
    for _, s, ld in POINTS[:4]:
        i, j = np.searchsorted(I1, s) - 1, np.searchsorted(I2, ld) - 1
        around = V[i:i + 2, j:j + 2]
        got = float(d.at("cell_rise", [s], [ld])[0, 0])
        assert around.min() < got < around.max(), (s, ld)
    line = np.geomspace(I1[0], I1[-1], 200)
    assert np.all(np.diff(d.at("cell_rise", line, [0.09])[:, 0]) > 0)
    line = np.geomspace(I2[0], I2[-1], 200)
    assert np.all(np.diff(d.at("cell_rise", [0.6], line)[0]) > 0)
    p = Placer([d], (I1[0], I1[-1]), (I2[0], I2[-1]), 0.01, lattice=16)
    assert p.s[0] == I1[0] and p.s[-1] == I1[-1] and p.ld[0] == I2[0] and p.ld[-1] == I2[-1]
    assert np.all((p.s >= I1[0]) & (p.s <= I1[-1]) & (p.ld >= I2[0]) & (p.ld <= I2[-1]))


# ------------------------------------------------------------------ tables of one variable

S1 = np.array([0.01, 0.06, 0.3, 1.5])
Y1 = np.array([0.110, 0.128, 0.171, 0.362])          # not a line: every interval its own slope
POINTS_1D = [("between indices", 0.1), ("last interval", 0.9), ("below", 0.004), ("past", 2.5), ("on an index", 0.3)]


@pytest.mark.parametrize("name, x", POINTS_1D, ids=[p[0] for p in POINTS_1D])
def test_one_variable_lookups(name, x):
    """models/bilinear.lookup_1d (OpenSTA's Table1::findValue, read in liberty/TableModel.cc: linear, the end segment
    extended, never clamped), which power/sta.py, sequential/power.py and sequential/evidence.py read 1-D tables
    with (min_pulse_width over slew, an input pin's energy over input_transition_time), and PinPower.at, the same
    rule for piecegrid's own input-pin energy: both the reference text's 1-D rule, past the ends included."""
    from piecegrid.power.internal import PinPower
    from piecegrid.sequential.evidence import _lookup_1d
    want = reference_1d(S1, Y1, x)
    assert float(lookup_1d(S1, Y1, x)) == pytest.approx(want, rel=2e-6)
    assert float(_lookup_1d(S1, Y1, np.array([x]))[0]) == pytest.approx(want, rel=2e-6)
    pp = PinPower(S1, Y1, Y1 * 1.5)
    assert pp.at(x, True) == pytest.approx(want, rel=1e-12)
    assert pp.at(x, False) == pytest.approx(reference_1d(S1, Y1 * 1.5, x), rel=1e-12)
    if name in ("below", "past"):
        assert float(lookup_1d(S1, Y1, x)) != pytest.approx(float(np.interp(x, S1, Y1)))     # np.interp clamps
    if name == "on an index":
        assert float(lookup_1d(S1, Y1, x)) == np.float32(Y1[2])


@pytest.mark.parametrize("name, x", POINTS_1D, ids=[p[0] for p in POINTS_1D])
def test_bilinear_lookup_of_a_single_row_or_column(name, x):
    """models/bilinear.lookup on a table with one index on an axis (a 1 x n or n x 1 table): the 1-D rule on the
    other axis, past its ends too."""
    want = reference_1d(S1, Y1, x)
    assert float(lookup(S1, [0.01], Y1[:, None], x, 0.5)) == pytest.approx(want, rel=2e-6)
    assert float(lookup([0.01], S1, Y1[None, :], 0.5, x)) == pytest.approx(want, rel=2e-6)


# ------------------------------------------------------------------ the minimum spacing of optimised indices

def test_minimum_spacing_rule():
    """placement.spaced: neighbours apart by 5 % of the range or by a factor 1.25; the regular grids of 5 to 17
    points pass; 0.01 beside 0.0110987 ns (issue 23's inv_1 11x11) fails; spread() pushes a start apart."""
    from piecegrid.grid import index
    from piecegrid.models.placement import MIN_GAP_FRACTION, MIN_GAP_RATIO, spaced, spread
    assert (MIN_GAP_FRACTION, MIN_GAP_RATIO) == (0.05, 1.25)
    for n in (5, 7, 9, 11, 13, 15, 17):
        for sp in ("uniform", "log"):
            assert spaced(index(0.01, 1.5, n, sp)) and spaced(index(0.0005, 0.2, n, sp)), (n, sp)
    assert not spaced([0.01, 0.0110987, 0.1, 1.5])
    assert spaced([0.01, 0.0125, 0.1, 1.5]) and not spaced([0.01, 0.0124, 0.1, 1.5])        # the ratio
    assert spaced([0.01, 0.9, 0.9 + 0.0745, 1.5]) and not spaced([0.01, 0.9, 0.9 + 0.07, 1.5])   # 5 % of 1.49
    x = spread([0.01, 0.0100001, 0.0100002, 1.5])
    assert x[0] == 0.01 and x[-1] == 1.5 and spaced(x)
    with pytest.raises(ValueError, match="cannot keep the minimum spacing"):
        spread(np.linspace(1.0, 1.2, 25))      # 24 gaps of 4.2 % of the range, each a factor 1.008


def test_optimised_indices_keep_the_minimum_spacing(monkeypatch):
    """A surface bent sharply at its low-slew end draws the optimiser's indices together there; with the
    constraint every neighbour pair keeps the spacing, and without it (both limits off) the same search puts
    two closer: the constraint is what holds them apart. Its cost here is the worst error it gives up."""
    from piecegrid.models import placement
    s, ld = np.geomspace(0.01, 1.5, 40), np.geomspace(0.0005, 0.2, 40)
    S, L = np.meshgrid(s, ld, indexing="ij")
    v = 0.02 + 0.5 * L + 0.3 * S + 0.05 * np.exp(-S / 0.004) + 0.2 * np.sqrt(L * 0.01)
    d = Dense(s, ld, {"cell_rise": v})
    kept = placement.place([d], (0.01, 1.5), (0.0005, 0.2), 7, 0.01)
    assert placement.spaced(kept.index_1) and placement.spaced(kept.index_2)
    monkeypatch.setattr(placement, "MIN_GAP_FRACTION", 0.0)
    monkeypatch.setattr(placement, "MIN_GAP_RATIO", 1.0)
    free = placement.place([d], (0.01, 1.5), (0.0005, 0.2), 7, 0.01)
    monkeypatch.undo()
    assert not (placement.spaced(free.index_1) and placement.spaced(free.index_2)), (free.index_1, free.index_2)
    assert free.worst <= kept.worst
