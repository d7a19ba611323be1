"""The enable flop edfxtp_1 (issue 12: ORFS's gcd uses it) from fresh ngspice runs of the kit's plain netlist.

The state runs find the loopback enable (DE, active high) and next_state "(D&DE) | (IQ&!DE)", checked
against the kit's Liberty and against its Verilog (udp_mux_2to1 feeding udp_dff$P, the mux's own
table read from the kit's primitives). The flop is characterised with CLK->Q on the 3x3 log/log grid
of tests/test_sequential.py and setup, hold (D with DE=1; DE with D != Q) and min_pulse_width at the
shipped index points 0.01 and 0.5 ns (two of the kit's three: the DE searches double the bisections),
written, read by OpenSTA with no warning and by Yosys, whose dfflibmap puts a 4-bit enable register on
it with the enable on DE; OpenSTA's setup and hold checks at D and DE equal the tables' lookups.
"""

from __future__ import annotations

import re
from itertools import product

import numpy as np
import pytest

from piecegrid import kit
from piecegrid.characterize import Characterizer
from piecegrid.grid import Grid
from piecegrid.liberty.reader import cut_cell, read_library, shipped_cell
from piecegrid.runner import Runner, cores

FLOP = "sky130_fd_sc_hd__edfxtp_1"
GRID = Grid(3, "log", "log")
CONSTRAINT_INDEX = [0.01, 0.5]


def test_two_input_state_candidates_are_told_apart():
    """No two of the 48 candidates with two inputs besides the clock (32 clear/preset, 16 enable) agree
    wherever both are known: whichever the cell is, the runs can match it alone."""
    from piecegrid.sequential.state import candidates
    found = candidates("CLK", ("D", "DE"))
    assert len(found) == 48 and sum(bool(s.enable) for s in found) == 16
    for (a, pa), (b, pb) in product(found.items(), repeat=2):
        if a != b:
            assert any(x is not None and y is not None and x != y for x, y in zip(pa, pb)), (a, b)


def _evaluate(expr: str, values: dict[str, int]) -> int:
    """A Liberty function (&, |, !, parentheses) at these pin values."""
    py = re.sub(r"\b(\w+)\b", lambda m: str(values[m.group(1)]), expr).replace("!", " not ")
    return int(eval(py.replace("&", " and ").replace("|", " or ")))


def _udp_table(name: str) -> list[tuple[str, ...]]:
    """Rows of a Verilog primitive's table in the kit's primitives.v (inputs..., output)."""
    text = (kit.verilog_file().parent / "primitives.v").read_text()
    body = text[text.index(f"primitive {name} ("):]
    table = body[body.index("table") + len("table"):body.index("endtable")]
    rows = []
    for line in table.splitlines():
        line = line.split("//")[0].strip().rstrip(";")
        if ":" in line:
            ins, out = line.split(":")
            rows.append((*ins.split(), out.strip()))
    return rows


def test_enable_from_the_runs_matches_the_kit(sample_cache):
    """Five ngspice runs: an ff clocked on CLK, next_state D when DE is 1 and its own state otherwise,
    the kit's Liberty's form; the same function as the kit's Verilog at all eight (D, DE, IQ)."""
    from piecegrid.sequential.state import find_states
    ch = Characterizer(["edfxtp_1"], "tt", Runner(sample_cache, jobs=cores(), progress=False))
    st = find_states(ch.runner, [ch.flops[FLOP].bench])[FLOP]
    head, attrs = st.group()
    group = re.search(r'ff\s*\("IQ","IQ_N"\)\s*\{([^}]*)\}', cut_cell(kit.shipped_liberty("tt").read_text(), FLOP))
    shipped = dict(re.findall(r'(\w+)\s*:\s*"([^"]*)"', group.group(1)))
    assert (st.kind, st.enable, st.asynchronous) == ("ff", "DE", "")
    assert attrs == {"clocked_on": shipped["clocked_on"], "next_state": shipped["next_state"]}, (attrs, shipped)
    verilog = kit.verilog_file().read_text()
    body = verilog[verilog.index(f"module {FLOP} ("):]
    body = body[:body.index("endmodule")]
    mux = re.search(r"(sky130_fd_sc_hd__udp_mux_2to1)\s+\w+\s*\(\s*(\w+)\s*,\s*(\w+)\s*,\s*(\w+)\s*,\s*(\w+)\s*\)", body)
    dff = re.search(r"udp_dff\$(\w)\S*\s+(?:`UNIT_DELAY\s+)?\w+\s*\(\s*(\w+)\s*,\s*(\w+)\s*,\s*(\w+)", body)
    name, mux_out, a0, a1, sel = mux.groups()
    edge, state, data, clock = dff.groups()
    assert edge == "P" and clock == st.clock and data == mux_out           # the mux feeds a rising-edge dff
    rows = _udp_table(name)
    for d, de, iq in product((0, 1), repeat=3):
        pins = {"D": d, "DE": de, state: iq}
        want = [r[-1] for r in rows if all(x in ("?", str(pins[p])) for x, p in zip(r, (a0, a1, sel)))]
        assert want and int(want[0]) == _evaluate(attrs["next_state"], {"D": d, "DE": de, "IQ": iq}), (d, de, iq)


@pytest.fixture(scope="module")
def edf_flop(sample_cache, tmp_path_factory):
    """(characterizer, FlopData, the written Liberty, runner), from fresh runs of the plain netlist."""
    from piecegrid.library import write_grid
    from piecegrid.sequential.flop import characterize
    out = tmp_path_factory.mktemp("sequential_edf")
    runner = Runner(sample_cache, jobs=cores(), progress=True)
    ch = Characterizer(["edfxtp_1"], "tt", runner)
    characterize(ch.flops, runner, GRID, constraint_index=CONSTRAINT_INDEX)
    return ch, ch.flops[FLOP], write_grid(ch, GRID, [], out), runner


def test_enable_flop_tables(edf_flop, figures):
    _, f, _, _ = edf_flop
    assert f.bench.enable == "DE" and f.bench.data == "D"
    for t, v in f.cq.items():
        assert v.shape == (3, 3) and np.all(np.isfinite(v)) and np.all(v > 0), t
        assert np.all(np.diff(v, axis=1) > 0), t          # CLK->Q grows with load
    for pin, tables in (("D", f.constraint), ("DE", f.enable_constraint)):
        for t in ("rise_constraint", "fall_constraint"):
            for kind in ("setup", "hold"):
                assert tables[kind][t].shape == (2, 2) and np.all(np.isfinite(tables[kind][t])), (pin, kind, t)
            # the window the pin must stay stable around the edge
            assert np.all(tables["setup"][t] + tables["hold"][t] > 0), (pin, t)
    res = 1e-12 / f.bench.ts
    for s in f.searches:
        assert s.hi - s.lo <= res * 1.0000001 or s.at_floor, s.probe.label
    de = [s for s in f.searches if s.probe.pin == "DE"]
    assert len(de) == 32 and sum(s.probe.keeps for s in de) == 16  # DE falling before / rising after: Q kept
    assert {s.probe.stored for s in de} == {0, 1}                   # both sides, the table the larger
    sides = []
    for kind in ("setup", "hold"):
        for rise, t in ((True, "rise_constraint"), (False, "fall_constraint")):
            by = {}
            for s in de:
                if s.probe.kind == kind and s.probe.data_rise == rise:
                    by.setdefault((s.probe.clk_slew, s.probe.data_slew), {})[s.probe.stored] = s.value
            assert np.allclose(f.enable_constraint[kind][t].ravel(), [max(v.values()) for v in by.values()])
            sides += [1e3 * (v[1] - v[0]) for v in by.values()]
    figures.append(f"edfxtp_1 (plain) DE: Q=1, D=0 minus Q=0, D=1 over {len(sides)} points: median "
                   f"{np.median(np.abs(sides)):.1f} ps, from {min(sides):+.1f} to {max(sides):+.1f} ps")
    assert np.all(f.mpw["rise_constraint"] > 0) and np.all(f.mpw["fall_constraint"] > 0)
    caps = {p: f.pin_caps[p]["capacitance"] for p in ("CLK", "D", "DE")}
    assert all(c > 0 for c in caps.values())
    ref = shipped_cell(kit.shipped_liberty("tt"), FLOP)
    figures.append(f"edfxtp_1 (plain): {len(f.searches)} bisections, {sum(s.runs for s in f.searches)} ngspice runs; "
                   f"pin capacitance " + ", ".join(f"{p} {c:.5f} pF (shipped {ref.pins[p]['capacitance']:.5f})"
                                                   for p, c in caps.items())
                   + f"; max_capacitance {f.max_capacitance:.4f} pF")
    for pin, tables in (("D", f.constraint), ("DE", f.enable_constraint)):
        for kind, ttype in (("setup", "setup_rising"), ("hold", "hold_rising")):
            tg = next(t for t in ref.timing if t.out == pin and t.timing_type == ttype)
            diff = []
            for t in ("rise_constraint", "fall_constraint"):
                sh = tg.tables[t]
                keep = [i for i, x in enumerate(sh.index_1) if any(np.isclose(x, CONSTRAINT_INDEX))]
                diff += list(np.abs(sh.values[np.ix_(keep, keep)] - tables[kind][t]).ravel() * 1e3)
            figures.append(f"edfxtp_1 (plain) {pin} {ttype} vs shipped tt at (0.01, 0.5)^2: median {np.median(diff):.1f} ps, "
                           f"worst {np.max(diff):.1f} ps over {len(diff)} points")


def test_enable_flop_liberty_read_by_opensta_and_yosys(edf_flop, tmp_path, figures):
    """OpenSTA reads the Liberty with no warning; Yosys imports it, dfflibmap maps a 4-bit enable register
    onto edfxtp_1 with the enable on DE (no mux left), and OpenSTA times it: every setup and hold check at D
    and DE uses the library's own tables."""
    from piecegrid.cli import check_libraries
    from piecegrid.sequential import sta
    _, f, path, _ = edf_flop
    text = path.read_text()
    assert 'next_state : "(D&DE) | (IQ&!DE)";' in text and 'clocked_on : "CLK";' in text
    lines = []
    check_libraries([path], log=lines.append)
    assert any("no warning" in ln for ln in lines) and any("Yosys imported 1" in ln for ln in lines), lines
    cell = read_library(path)[1][FLOP]
    on = {pin: sorted(t.timing_type for t in cell.timing if t.out == pin) for pin in ("CLK", "D", "DE", "Q")}
    assert on == {"CLK": ["min_pulse_width"], "D": ["hold_rising", "setup_rising"],
                  "DE": ["hold_rising", "setup_rising"], "Q": ["rising_edge"]}, on
    netlist, cells = sta.map_counter(path, tmp_path, sta.ENABLE_REGISTER)
    assert cells == {FLOP: 4}, cells
    mapped = netlist.read_text()
    assert len(re.findall(r"\.DE\(en\)", mapped)) == 4, mapped
    checks, _ = sta.time_counter(path, netlist, sta.ENABLE_REGISTER)
    assert {(c.pin, c.kind, c.data_rise) for c in checks} == set(product(("D", "DE"), ("setup", "hold"), (True, False)))
    worst = max(abs(c.value - sta.expected(c, f)) for c in checks)
    assert worst <= 2e-6, worst
    figures.append(f"enable_register4 (Yosys dfflibmap: 4 x edfxtp_1, en on DE): OpenSTA {len(checks)} setup/hold "
                   f"checks at D and DE, library value = piecegrid's table lookup within {worst:.1e} ns")


def test_scan_and_two_output_enable_flops_stay_refused():
    """sedfxtp_1 (scan and enable) and edfxbp_1 (a second output) are still refused before any run."""
    from piecegrid.characterize import refuse
    from piecegrid.errors import PiecegridError
    for cell, words in (("sedfxtp_1", "scan inputs"), ("edfxbp_1", "Q_N")):
        with pytest.raises(PiecegridError, match="is sequential") as exc:
            refuse(cell, "tt")
        assert words in str(exc.value) and "not supported yet" in str(exc.value)


def test_extracted_enable_flop_leakage_lands_in_every_state(sample_cache, tmp_path, figures):
    """The Magic-extracted edfxtp_1's 16 leakage states, each reached by the DC sweep: Q ends at the stored
    value in every one (a sweep that lands the held slave in its other value is swept again with a finer
    step; seen at !CLK&D&!DE&!Q, where `make gcd-extracted` first stopped with an error)."""
    from piecegrid.extract import LIBRARY_METHOD, extract_library
    from piecegrid.sequential import power
    from piecegrid.sequential.state import State, find_states
    netlist = extract_library(["edfxtp_1"], LIBRARY_METHOD, tmp_path / "extracted")
    runner = Runner(sample_cache, jobs=cores(), progress=False)
    b = Characterizer(["edfxtp_1"], "tt", runner, netlist, kind="extracted").flops[FLOP].bench
    st = find_states(runner, [b])[FLOP]
    b.data = State.pin(st.data)[0]
    b.enable = State.pin(st.enable)[0]
    b.static = {b.enable: b.vdd}
    found = power.leakage(runner, {FLOP: b})[FLOP]
    assert len(found) == 16 and len({x.when for x in found}) == 16
    assert all(x.value > 0 for x in found)
    # the check itself: the coarse sweep of that state does end in the wrong value, and is caught
    levels = {"CLK": 0, "D": 1, "DE": 0}
    raw = runner.run([power._leak_task(b, levels, 0, power.GMIN)], "leakage, coarse sweep")[0]
    figures.append(f"extracted edfxtp_1 leakage: 16 states, {min(x.value for x in found):.4g} to "
                   f"{max(x.value for x in found):.4g} (library power unit); the coarse sweep of !CLK&D&!DE&!Q "
                   f"ends with Q at {raw['q']:.3f} V")
