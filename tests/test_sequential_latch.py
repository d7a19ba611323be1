"""A latch from fresh ngspice runs (issue 11): the Magic-extracted dlxtp_1 (the library's extraction
method), GATE->Q and D->Q on a 3x3 log/log grid, setup_falling, hold_falling and the enable's
min_pulse_width at the kit's shipped constraint index points; the state element on the kit's plain
netlist against the kit's Liberty and Verilog."""

from __future__ import annotations

import re

import numpy as np
import pytest

from piecegrid import kit
from piecegrid.characterize import Characterizer
from piecegrid.grid import Grid
from piecegrid.liberty.reader import cut_cell, read_library
from piecegrid.runner import Runner, cores

LATCH = "sky130_fd_sc_hd__dlxtp_1"
GRID = Grid(3, "log", "log")


def shipped_constraint_index() -> list[float]:
    from piecegrid.liberty.reader import shipped_cell
    cell = shipped_cell(kit.shipped_liberty("tt"), LATCH)
    tg = next(t for t in cell.timing if t.out == "D" and t.timing_type == "setup_falling")
    return [float(x) for x in tg.tables["rise_constraint"].index_1]


@pytest.fixture(scope="session")
def latch(sample_cache, tmp_path_factory):
    """(characterizer, FlopData, the Liberty written, runner), from fresh runs of the extracted dlxtp_1."""
    from piecegrid.extract import LIBRARY_METHOD, extract_library
    from piecegrid.library import write_grid
    from piecegrid.sequential.flop import characterize
    out = tmp_path_factory.mktemp("latch")
    netlist = extract_library(["dlxtp_1"], LIBRARY_METHOD, out / "extracted")
    runner = Runner(sample_cache, jobs=cores(), progress=True)
    ch = Characterizer(["dlxtp_1"], "tt", runner, netlist, kind="extracted")
    characterize(ch.flops, runner, GRID, constraint_index=shipped_constraint_index())
    return ch, ch.flops[LATCH], write_grid(ch, GRID, [], out), runner


def test_latch_state_element_from_the_runs_matches_the_kit(sample_cache):
    """The kit's plain netlist: Q follows D while GATE is high and holds it while GATE is low, as the kit's
    Liberty (latch group) and Verilog (udp_dlatch$P: positive enable, D) say."""
    from piecegrid.sequential.state import find_states
    ch = Characterizer(["dlxtp_1"], "tt", Runner(sample_cache, jobs=1, progress=False))
    st = find_states(ch.runner, [ch.flops[LATCH].bench])[LATCH]
    group = re.search(r'latch\s*\("IQ","IQ_N"\)\s*\{([^}]*)\}', cut_cell(kit.shipped_liberty("tt").read_text(), LATCH))
    attrs = dict(re.findall(r'(\w+)\s*:\s*"([^"]*)"', group.group(1)))
    assert (st.kind, st.clock, st.data) == ("latch", attrs["enable"], attrs["data_in"])
    verilog = kit.verilog_file().read_text()
    body = verilog[verilog.index(f"module {LATCH} ("):]
    body = body[:body.index("endmodule")]
    edge, data, enable = re.search(r"udp_dlatch\$(\w)\S*\s+\w+\s*\(\s*\w+\s*,\s*(\w+)\s*,\s*(\w+)", body).groups()
    assert edge == "P" and (data, enable) == (st.data, st.clock)


def test_latch_refusals_say_what_is_not_done_yet():
    from piecegrid.characterize import refuse
    from piecegrid.errors import PiecegridError
    for cell, why in (("dlxtn_1", "active-low enable"), ("dlrtp_1", "a latch with inputs"),
                      ("dlxbp_1", "a latch with inputs")):
        with pytest.raises(PiecegridError, match=why):
            refuse(cell, "tt")


def test_latch_tables(latch, figures):
    _, f, _, _ = latch
    assert f.state.kind == "latch" and f.bench.latch
    for tables, name in ((f.cq, "GATE->Q"), (f.transparent, "D->Q")):
        for t, v in tables.items():
            assert v.shape == (3, 3) and np.all(np.isfinite(v)) and np.all(v > 0), (name, t)
            assert np.all(np.diff(v, axis=1) > 0), (name, t)          # grows with load
    for kind in ("latch_setup", "latch_hold"):
        for t, v in f.constraint[kind].items():
            assert v.shape == (3, 3) and np.all(np.isfinite(v)), (kind, t)
    # the window D must stay still around the closing edge is positive on each of D's edges
    for t in ("rise_constraint", "fall_constraint"):
        assert np.all(f.constraint["latch_setup"][t] + f.constraint["latch_hold"][t] > 0), t
    res = 1e-12 / f.bench.ts
    for s in f.searches:
        assert s.hi - s.lo <= res * 1.0000001 or s.at_floor, s.probe.label
    assert set(f.mpw) == {"rise_constraint"} and np.all(f.mpw["rise_constraint"] > 0)
    figures.append(f"dlxtp_1 (extracted): {len(f.searches)} bisections, {sum(s.runs for s in f.searches)} ngspice "
                   f"runs; setup_falling rise_constraint {np.array2string(f.constraint['latch_setup']['rise_constraint'], precision=4)} ns; "
                   f"GATE min_pulse_width {np.array2string(f.mpw['rise_constraint'], precision=4)} ns")


def test_latch_liberty_read_by_opensta_and_yosys(latch):
    from piecegrid.cli import check_libraries
    _, _, path, _ = latch
    text = path.read_text()
    cell = text[text.index(f'cell ("{LATCH}")'):]
    for want in ('latch ("IQ","IQ_N") {', 'enable : "GATE";', 'data_in : "D";', "timing_type : setup_falling;",
                 "timing_type : hold_falling;", "timing_type : combinational;", "timing_type : rising_edge;",
                 "clock : true;"):
        assert want in cell, want
    assert "setup_rising" not in cell and "hold_rising" not in cell
    check_libraries([path])                # OpenSTA: no error, no warning, the cell found; Yosys imports it
    lib = read_library(path)[1][LATCH]
    assert {(t.out, t.related_pin, t.timing_type) for t in lib.timing} >= {
        ("Q", "GATE", "rising_edge"), ("Q", "D", "combinational"), ("D", "GATE", "setup_falling"),
        ("D", "GATE", "hold_falling"), ("GATE", "GATE", "min_pulse_width")}


def test_latch_register_timed_by_opensta_with_the_tables(latch, tmp_path, figures):
    """Yosys dfflibmap puts a 4-bit latch register onto four dlxtp_1; every setup (the time-borrowing
    section's library setup time) and hold check OpenSTA reports equals the table at the printed slews."""
    from piecegrid.sequential import sta
    _, f, path, _ = latch
    netlist, cells = sta.map_counter(path, tmp_path, sta.LATCH_REGISTER)
    assert cells == {LATCH: 4}
    checks, _ = sta.time_counter(path, netlist, sta.LATCH_REGISTER)
    kinds = {(c.kind, c.data_rise) for c in checks}
    assert kinds == {("setup", True), ("setup", False), ("hold", True), ("hold", False)}
    worst = max(abs(c.value - sta.expected(c, f)) for c in checks)
    figures.append(f"latch register: {len(checks)} OpenSTA checks equal the dlxtp_1 tables within {worst:.1e} ns")
    assert worst < 1e-5


def test_latch_constraint_semantics_at_transistor_level(latch, figures):
    """At the library's setup_falling / hold_falling + 5 ps the capture passes, at - 5 ps it fails."""
    from piecegrid.sequential.semantics import check
    _, f, path, runner = latch
    i1, i2 = f.constraint_index
    got = check(runner, f, path, [(float(i1[k]), float(i2[k])) for k in range(len(i1))])
    bad = [s for s in got if not s.holds]
    figures.append(f"dlxtp_1 semantics: {len(got) - len(bad)} of {len(got)} setup/hold values hold at +-5 ps")
    assert not bad, [(s.kind, s.table, s.clk_slew, s.data_slew, s.library, s.early, s.late) for s in bad]


def test_latch_setup_hold_swap_is_caught_by_value(latch, tmp_path):
    from piecegrid.sequential.check import check
    from tests.faults.data import swap_setup_hold
    _, f, path, _ = latch
    assert check(path, f) == []
    planted = tmp_path / "swapped.lib"
    planted.write_text(swap_setup_hold(path.read_text(), LATCH, "falling"))
    bad = check(planted, f)
    assert any("setup_falling" in b for b in bad) and any("hold_falling" in b for b in bad), bad


def test_latch_power_states_tables_and_opensta(latch, figures):
    """dlxtp_1's power: leakage in the kit's six reachable (D, GATE, Q) states (GATE high: Q = D), internal
    power on GATE and D and on Q related to both; OpenSTA's report_power with only GATE toggling equals
    GATE's table x density, its leakage the states' mean."""
    from piecegrid.liberty.reader import shipped_cell
    from piecegrid.sequential.power import report_power_clock
    _, f, path, _ = latch
    cell = read_library(path)[1][LATCH]
    ref = shipped_cell(kit.shipped_liberty("tt"), LATCH)
    assert {frozenset(w.split("&")) for w in cell.leakage} == {frozenset(w.split("&")) for w in ref.leakage}
    assert len(cell.leakage) == 6
    assert {(g.pin, g.related_pin) for g in cell.power} == {("GATE", ""), ("D", ""), ("Q", "GATE"), ("Q", "D")}
    got, want = report_power_clock(path, f.bench, 0.1, 0.005, 0.1)
    assert got["internal"] == pytest.approx(want["internal"], rel=1e-4)
    assert got["leakage"] == pytest.approx(want["leakage"], rel=1e-4)
    figures.append(f"dlxtp_1 (extracted) power: report_power with GATE toggling {got['internal']:.4e} W against "
                   f"{want['internal']:.4e}; cell_leakage_power {cell.cell_leakage:.4g} nW, shipped {ref.cell_leakage:.4g} nW")


def test_latch_offgrid_covers_every_arc_type(latch, figures):
    """The written tables against fresh runs at off-grid points, for every arc type the latch's library
    carries: GATE->Q, D->Q, setup/hold, the enable's pulse width and Q's internal power. The 3x3 grid
    is not a release grid, so the bound here (25 % on the relative arc types) is a check on the lookup
    (a wrong table, transposed axes or a wrong unit lands far past it), not the release rule."""
    from piecegrid.sequential.evidence import offgrid, summary
    ch, _, _, runner = latch
    rows = offgrid(ch.flops, runner)
    stats = {arc: (n, med, worst, unit) for _, arc, n, med, worst, unit in summary(rows)}
    assert set(stats) == {"delay", "transition", "D->Q delay", "D->Q transition", "setup", "hold",
                          "min_pulse_width", "Q internal power"}, stats
    for r in rows:
        assert np.all(np.isfinite(r.err)) and r.points == len(r.ours) == len(r.other), (r.arc_type, r.table)
    loose = {a: round(s[2], 1) for a, s in stats.items() if s[3] == "%" and s[2] > 25.0}
    assert not loose, loose
    figures.append("dlxtp_1 (extracted, 3x3) off-grid: " + "; ".join(
        f"{a} median {m:.1f} worst {w:.1f} {u} ({n})" for a, (n, m, w, u) in stats.items()))


def test_latch_enable_pulse_searched_letting_0_and_1_through(latch, figures):
    """GATE's min_pulse_width: at every slew the high pulse was searched letting a 1 through and letting a 0
    through (each from the other value stored), and the table holds the wider of the two (issue 19: until
    2026-12-17 only a 1 was searched)."""
    _, f, _, _ = latch
    got = []
    for k, cs in enumerate(f.mpw_index):
        both = {int(s.probe.data_rise): s for s in f.searches if s.probe.kind == "high" and s.probe.clk_slew == cs}
        assert set(both) == {0, 1}, cs
        assert f.mpw["rise_constraint"][k] == max(s.value for s in both.values())
        got.append(f"{cs:g}: {both[1].value:.4f}, {both[0].value:.4f}")
    figures.append("dlxtp_1 (extracted) GATE min_pulse_width letting (1, 0) through, ns: " + "; ".join(got))
