"""Flip-flops with an asynchronous clear or preset (issue 11): dfrtp_1 (RESET_B) and dfstp_2 (SET_B).

The state element (which pin is the clear or preset, and its polarity) is found from the kit's
plain netlists and checked against the kit's Liberty and Verilog. dfrtp_1, Magic-extracted, is
characterised from fresh runs on a 2x2 grid (CLK->Q) with its constraint tables at 0.01 and 1.5 ns
(the first and last shipped index values), written and read by OpenSTA and Yosys; its clear arc,
recovery, removal and RESET_B pulse width are compared with the shipped tt tables at their index points.
"""

from __future__ import annotations

import re

import numpy as np
import pytest

from piecegrid import kit
from piecegrid.characterize import Characterizer
from piecegrid.grid import Grid
from piecegrid.liberty.reader import cut_cell, read_library
from piecegrid.runner import Runner, cores

from conftest import CELL_ASYNC as CELL, CONSTRAINT_INDEX, GRID_ASYNC as GRID  # noqa: F401 (clear_flop: conftest)


def test_clear_and_preset_from_the_runs_match_the_kit(sample_cache):
    """dfrtp_1: clear "!RESET_B"; dfstp_2: preset "!SET_B" (two ngspice runs each), as the kit's Liberty
    says, and its Verilog (udp_dff$PR with RESET = not RESET_B, udp_dff$PS with SET = not SET_B)."""
    from piecegrid.sequential.state import find_states
    ch = Characterizer(["dfrtp_1", "dfstp_2"], "tt", Runner(sample_cache, jobs=cores(), progress=False))
    states = find_states(ch.runner, [f.bench for f in ch.flops.values()])
    text = kit.shipped_liberty("tt").read_text()
    verilog = kit.verilog_file().read_text()
    for cell, udp, net in (("sky130_fd_sc_hd__dfrtp_1", "PR", "RESET"), ("sky130_fd_sc_hd__dfstp_2", "PS", "SET")):
        st = states[cell]
        group = re.search(r'ff\s*\("IQ","IQ_N"\)\s*\{([^}]*)\}', cut_cell(text, cell)).group(1)
        attrs = dict(re.findall(r'(\w+)\s*:\s*"([^"]*)"', group))
        want = {k: v for k, v in attrs.items() if k in ("clocked_on", "next_state", "clear", "preset")}
        assert st.group()[1] == want, (cell, st, attrs)
        body = verilog[verilog.index(f"module {cell} ("):]
        body = body[:body.index("endmodule")]
        assert f"udp_dff${udp}_" in body
        pin, active_high = st.pin(st.async_pin)
        assert not active_high and re.search(rf"not\s+not0\s*\(\s*{net}\s*,\s*{pin}\s*\)", body), (cell, st)


def test_clear_flop_liberty(clear_flop, figures):
    from piecegrid.cli import check_libraries
    _, f, path, _ = clear_flop
    text = path.read_text()
    assert 'clear : "!RESET_B";' in text
    lines = []
    check_libraries([path], log=lines.append)             # OpenSTA: no error, no warning; Yosys imports it
    assert any("no warning" in ln for ln in lines)
    cell = read_library(path)[1][CELL]
    on_reset = sorted(t.timing_type for t in cell.timing if t.out == "RESET_B")
    assert on_reset == ["min_pulse_width", "recovery_rising", "removal_rising"]
    clear = [t for t in cell.timing if t.out == "Q" and t.timing_type == "clear"]
    assert len(clear) == 1 and clear[0].related_pin == "RESET_B" and clear[0].sense == "positive_unate"
    assert sorted(clear[0].tables) == ["cell_fall", "fall_transition"]
    for t, v in f.async_arc.items():
        assert np.all(np.isfinite(v)) and np.all(v > 0), t
        assert np.all(np.diff(v, axis=1) > 0), t         # grows with load
    rec, rem = f.async_constraint["recovery"]["rise_constraint"], f.async_constraint["removal"]["rise_constraint"]
    assert np.all(rec + rem > 0)                         # the window the release must avoid around the edge
    figures.append(f"dfrtp_1 (extracted): RESET_B {f.pin_caps['RESET_B']['capacitance']:.5f} pF, clear cell_fall "
                   f"{np.array2string(f.async_arc['cell_fall'], precision=4)} ns, recovery "
                   f"{np.array2string(rec, precision=4)} ns, removal {np.array2string(rem, precision=4)} ns, "
                   f"RESET_B min_pulse_width {f.async_constraint['min_pulse_width']['fall_constraint']} ns")


def test_clear_flop_against_the_shipped_tables(clear_flop, figures):
    """The clear arc and CLK->Q at the shipped 7x7 points (the clear arc held to the extracted bound, a
    median within 10 % per arc type; CLK->Q held with the library, tests/test_extract.py); recovery, removal
    and the RESET_B pulse width at the shipped points, in ps."""
    from piecegrid.sequential.evidence import compare_async, compare_clock_to_q, summary
    from piecegrid.liberty.reader import shipped_cell
    ch, f, _, runner = clear_flop
    ref = {CELL: shipped_cell(kit.shipped_liberty("tt"), CELL)}
    rows = compare_async(ch.flops, ref, runner, {CELL: f.constraint_load}, {CELL: f.est(f.constraint_load)})
    rows += compare_clock_to_q(ch.flops, ref, runner)
    stats = {arc: (n, med, worst, unit) for _, arc, n, med, worst, unit in summary(rows)}
    for arc, (n, med, worst, unit) in stats.items():
        figures.append(f"dfrtp_1 extracted vs shipped tt, {arc}: median {med:.1f} {unit}, worst {worst:.1f} {unit} "
                       f"over {n} points" + (" (bisection resolution 1 ps)" if unit == "ps" else ""))
    assert stats["async delay"][0] == 49 and stats["recovery"][0] == 9 and stats["removal"][0] == 9
    missed = [(arc, round(stats[arc][1], 1)) for arc in ("async delay", "async transition") if stats[arc][1] > 10.0]
    assert not missed, f"median above the 10 % bound for extracted netlists: {missed}"


def _clock_to_q_medians(rows) -> dict:
    """arc type (delay, transition) -> median |error| (fraction) over the CLK->Q tables of that type."""
    out = {}
    for kind in ("delay", "transition"):
        e = np.abs(np.concatenate([r.err for r in rows if r.arc_type == kind]))
        out[kind] = float(np.median(e))
    return out


@pytest.mark.listed_miss("dfrtp_1-clk-q-transition")
def test_clear_flop_clock_to_q_per_flop(clear_flop, figures):
    """The mission's 10 % median for Magic-extracted netlists, per flop and arc type: dfrtp_1's CLK->Q
    against the shipped tt tables at the shipped 7x7 points. Removed once after it failed (55354ba); it stays
    in as a listed miss (piecegrid/targets.toml) until it passes."""
    from piecegrid import targets
    from piecegrid.liberty.reader import shipped_cell
    from piecegrid.sequential.evidence import compare_clock_to_q
    ch, f, _, runner = clear_flop
    rows = compare_clock_to_q(ch.flops, {CELL: shipped_cell(kit.shipped_liberty("tt"), CELL)}, runner)
    med = _clock_to_q_medians(rows)
    lim = targets.shipped_median("extracted")
    for kind, m in med.items():
        figures.append(f"dfrtp_1 extracted CLK->Q {kind}: shipped median {100 * m:.1f} % (per-flop limit {100 * lim:g} %)")
    assert all(m <= lim for m in med.values()), {k: round(100 * m, 1) for k, m in med.items()}

