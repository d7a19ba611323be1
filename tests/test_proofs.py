"""Proofs against OpenSTA: its table lookup is ours, the reference text recomputes, paths match ngspice."""

import warnings
from pathlib import Path

import numpy as np
import pytest

from piecegrid.liberty.reader import read_library
from piecegrid.errors import PiecegridError
from piecegrid.proofs import dcalc, reference
from piecegrid.models.bilinear import outside
from piecegrid.proofs.paths import TOLERANCE
from piecegrid.proofs.run import dcalc_proof

from conftest import SHARED

FIXTURE = Path(__file__).parent / "fixtures" / "reference_inv_x2.lib"


def test_bilinear_equals_report_dcalc(sample, figures):
    """Every timing group of the file, `when` groups included (fa_1 has many), proven against report_dcalc."""
    _, _, lib = sample
    found = dcalc_proof(lib)
    _, cells = read_library(lib)
    groups = {(c, t.related_pin, t.out, t.sense, t.when) for c, cell in cells.items() for t in cell.timing}
    proven = {(c, p, o, s, w) for c, p, o, s, w, _ in found}
    assert proven == groups
    assert any(w for *_, w, _ in found), "no `when` group was proven"
    for cell, pin, out, sense, when, a in found:
        assert a.n >= 100, (cell, a)
        assert a.beyond > 0
        assert a.agrees, (cell, pin, when, a)
    n = sum(a.n for *_, a in found)
    eq = sum(a.equal for *_, a in found)
    worst = max(a.worst_diff for *_, a in found)
    whens = len({k for k in groups if k[4]})
    figures.append(f"report_dcalc vs piecegrid lookup: {len(groups)} timing groups ({whens} `when` groups, each "
                   f"by itself), {n} table values, {eq} equal in all 6 printed decimals, "
                   f"all within the printed digit plus OpenSTA's float rounding, worst |diff| {worst:.2g} ns")


def test_the_proof_tells_when_groups_apart(sample, tmp_path):
    """The proof can tell `when` groups apart: one group's cell_rise doubled in the file disagrees with
    OpenSTA on that group alone."""
    import re
    _, _, lib = sample
    text = lib.read_text()
    cell = "sky130_fd_sc_hd__fa_1"
    _, cells = read_library(lib)
    # a `when` group other than the first of its pin pair (the default group is their envelope)
    seen: dict = {}
    target = None
    for t in cells[cell].timing:
        if t.when:
            k = (t.related_pin, t.out, t.sense)
            seen[k] = seen.get(k, 0) + 1
            if seen[k] == 2:
                target = t
                break
    assert target is not None
    from piecegrid.liberty.text import find_group
    c0, c1 = find_group(text, r'cell \("' + cell + r'"\)')
    p0, p1 = find_group(text, r'pin \("' + target.out + r'"\)', c0, c1)
    pos = p0
    while True:
        g0, g1 = find_group(text, r"timing \(\)", pos, p1)
        body = text[g0:g1]
        if (f'related_pin : "{target.related_pin}";' in body and f'when : "{target.when}";' in body
                and f"timing_sense : {target.sense};" in body):
            break
        pos = g1
    t0, t1 = find_group(text, r"cell_rise \(", g0, g1)
    body = re.sub(r"-?\d+\.?\d*(?:e[-+]?\d+)?", lambda x: f"{2 * float(x.group()):.6g}",
                  text[t0:t1].split("values", 1)[1])
    planted = tmp_path / "planted.lib"
    planted.write_text(text[:t0] + text[t0:t1].split("values", 1)[0] + "values" + body + text[t1:])
    # OpenSTA reads the planted file; each printed block is compared with the group it is labelled
    # with in the original file: only the planted group's cell_rise may disagree
    ins = [p for p, a in cells[cell].pins.items() if a["direction"] == "input"]
    outs = [p for p, a in cells[cell].pins.items() if a["direction"] == "output"]
    tab = target.tables["cell_rise"]
    dc = dcalc.opensta_lookups(planted, cell, ins, outs, target.related_pin, target.out,
                               dcalc.query_points(tab.index_1, tab.index_2))
    bad = set()
    for t in cells[cell].arcs(target.out, target.related_pin):
        for a in dcalc.compare(dc, t):
            assert a.n >= 100
            if not a.agrees:
                bad.add((t.related_pin, t.out, t.sense, t.when, a.table))
    assert bad == {(target.related_pin, target.out, target.sense, target.when, "cell_rise")}, bad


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


def test_reference_fixture_cites_title_and_section_not_file_name():
    src = reference.find_text(SHARED / "reference")
    head = FIXTURE.read_text().split("*/")[0]
    assert src.read_text().splitlines()[0] in head            # the title, the text's first line
    assert 'section "A Complete Timing Arc Example"' in head  # the section that holds cell (INV_X2)
    assert src.name not in head and src.stem not in head and ".txt" not in head


def test_reference_citation_without_its_index_fails(tmp_path):
    src = reference.find_text(SHARED / "reference")
    (tmp_path / "text.txt").write_bytes(src.read_bytes())
    with pytest.raises(PiecegridError, match="INDEX.md: missing"):
        reference.fixture_liberty(tmp_path / "text.txt")
    (tmp_path / "INDEX.md").write_text("# Reference documents\n\n## Another title\n\n- 1:Another\n")
    with pytest.raises(PiecegridError, match="no entry titled"):
        reference.fixture_liberty(tmp_path / "text.txt")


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


def test_opensta_cond_text_matches_when():
    """OpenSTA prints a `when` back as its own expression: B*!CIN, or (A2_N*B1)*!B2 for three pins."""
    assert dcalc.same_when("(A2_N*B1)*!B2", "A2_N&B1&!B2")
    assert dcalc.same_when("B*!CIN", "!CIN&B")
    assert dcalc.same_when("", "")
    assert not dcalc.same_when("(A2_N*B1)*B2", "A2_N&B1&!B2")
    assert not dcalc.same_when("B", "")


# ------------------------------------------------------------------ one port past its limit among several (issue 22)

LIMITS_TCL = """# piecegrid test (tests/test_proofs.py): every input port its own slew, one load
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
set_input_transition {{slew_a}} [get_ports A]
set_input_transition {{slew_b}} [get_ports B]
set_load {{load}} [get_ports Y]
report_check_types -max_slew -max_capacitance -violators
puts "PIECEGRID_LIMITS_PORTS_DONE"
"""


def _limits_library(path, max_cap):
    arc = """
      timing () {{ related_pin : "{p}"; timing_sense : negative_unate;
        cell_rise (t2x2) {{ index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.02, 0.3", "0.1, 0.4"); }}
        cell_fall (t2x2) {{ index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.03, 0.2", "0.09, 0.35"); }}
        rise_transition (t2x2) {{ index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.02, 0.9", "0.1, 1.0"); }}
        fall_transition (t2x2) {{ index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.03, 0.7", "0.08, 0.8"); }}
      }}"""
    head = FIXTURE.read_text().split("cell (INV_X2)")[0].split("*/", 1)[1]
    head = head.replace('library ("reference_text_inv_x2")', 'library ("piecegrid_test_limits")')
    path.write_text(f"""/* piecegrid test: a made-up cell (tests/test_proofs.py), no cell of any kit */{head}
  lu_table_template (t2x2) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }}
cell (piecegrid_test_nand) {{
  area : 1;
  pin (A) {{ direction : input; capacitance : 0.002; max_transition : 0.5; }}
  pin (B) {{ direction : input; capacitance : 0.002; max_transition : 0.8; }}
  pin (Y) {{ direction : output; function : "!(A&B)"; max_capacitance : {max_cap:g}; max_transition : 1.5;
{arc.format(p="A")}{arc.format(p="B")}
  }}
}}
}}
""")
    return path


@pytest.mark.parametrize("case, slew_a, slew_b, load, flagged", [
    ("all just inside", 0.4995, 0.7995, 0.0999, {}),
    ("A just past", 0.5005, 0.7995, 0.0999, {"u1/A": {"max_slew"}}),
    ("B just past", 0.4995, 0.8008, 0.0999, {"u1/B": {"max_slew"}}),
    ("Y 1 fF past", 0.4995, 0.7995, 0.101, {"u1/Y": {"max_capacitance"}}),
])
def test_one_port_past_its_limit_among_three_is_flagged_alone(tmp_path, case, slew_a, slew_b, load, flagged):
    """proofs/limits.parse on OpenSTA's report_check_types of a made-up two-input cell (max_transition 0.5 ns on A,
    0.8 ns on B, max_capacitance 0.1 pF on Y): one port just past its own limit, the other two inside; that
    pin alone is flagged, with its check."""
    from piecegrid.proofs.limits import parse
    from piecegrid.proofs.one_cell import run_sta
    lib = _limits_library(tmp_path / "limits.lib", 0.1)
    tcl = tmp_path / "limits_ports.tcl"
    tcl.write_text(LIMITS_TCL)
    text = run_sta(str(tcl), lib, "piecegrid_test_nand", ["A", "B"], ["Y"], "report_check_types",
                   slew_a=slew_a, slew_b=slew_b, load=load)
    assert parse(text) == flagged


def test_opensta_leaves_a_load_under_1_ff_past_max_capacitance_unflagged(tmp_path, figures):
    """Measured, not a property piecegrid chose: OpenSTA's report_check_types flags a load past max_capacitance only
    from about 0.001 pF past it (0.02 pF limit: 0.0209 not flagged, 0.021 flagged; 0.1 pF: 0.1008 not, 0.101
    flagged), while a slew 0.0005 ns past max_transition is flagged. So a release's max_capacitance stops a load
    1 % past it only where max_capacitance is 0.1 pF or more. This test keeps the measurement current."""
    from piecegrid.proofs.limits import parse
    from piecegrid.proofs.one_cell import run_sta
    tcl = tmp_path / "limits_ports.tcl"
    tcl.write_text(LIMITS_TCL)
    seen = {}
    for cap, loads in ((0.02, (0.0209, 0.021)), (0.1, (0.1008, 0.101))):
        lib = _limits_library(tmp_path / f"limits_{cap:g}.lib", cap)
        for load in loads:
            text = run_sta(str(tcl), lib, "piecegrid_test_nand", ["A", "B"], ["Y"], "report_check_types",
                           slew_a=0.1, slew_b=0.1, load=load)
            seen[(cap, load)] = "u1/Y" in parse(text)
    assert seen == {(0.02, 0.0209): False, (0.02, 0.021): True, (0.1, 0.1008): False, (0.1, 0.101): True}
    figures.append("OpenSTA report_check_types: a load 0.0009 pF past max_capacitance is not flagged "
                   "(limits 0.02 and 0.1 pF), 0.001 pF past is")


@pytest.mark.parametrize("missing_in", ["tt", "ss", "ff"])
def test_three_corner_read_with_one_library_missing_a_cell_names_that_corner_alone(tmp_path, missing_in):
    """The scenes proof over three corners' libraries (cuts of the kit's shipped tt, ss and ff Liberty holding
    buf_1 and clkinv_1), one corner's without buf_1, which the path uses: refused before OpenSTA runs, naming
    that corner's library alone."""
    from types import SimpleNamespace
    from piecegrid import kit
    from piecegrid.liberty.reader import cut_cell, header_text
    from piecegrid.logic import Arc
    from piecegrid.proofs.paths import PathSpec, Stage
    from piecegrid.proofs.scenes import scenes_proof
    libs = {}
    for corner in ("tt", "ss", "ff"):
        path = kit.shipped_liberty(corner)
        keep = ["sky130_fd_sc_hd__clkinv_1"] + ([] if corner == missing_in else ["sky130_fd_sc_hd__buf_1"])
        text = path.read_text()
        out = tmp_path / f"{corner}.lib"
        out.write_text(header_text(path).rstrip()[:-1] + "".join(cut_cell(text, c) for c in keep) + "\n}\n")
        libs[corner] = out
    cd = SimpleNamespace(name="sky130_fd_sc_hd__buf_1", circ=SimpleNamespace(outputs=["X"], inputs=["A"]),
                         arcs=[Arc("sky130_fd_sc_hd__buf_1", "A", "X", "positive_unate", ())])
    spec = PathSpec("two_buffers", (Stage("buf_1", "A"), Stage("buf_1", "A")), slew=0.1, load=0.01)
    with pytest.raises(PiecegridError) as exc:
        scenes_proof(libs, spec, {cd.name: cd})
    message = str(exc.value)
    assert f"the {missing_in} library ({missing_in}.lib) lacks sky130_fd_sc_hd__buf_1" in message
    assert all(f"the {c} library" not in message for c in libs if c != missing_in)
