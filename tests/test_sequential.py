"""Sequential cells: dfxtp_1 from fresh ngspice runs (issue 11).

The flop is the Magic-extracted dfxtp_1 (the library's extraction method), characterised with
CLK->Q on a 3x3 log/log grid and setup, hold and min_pulse_width at the kit's shipped constraint
index points (so the same bisections serve the tables and the shipped comparison), in one library
with nand2_1, clkinv_8 and buf_1 (extracted, 3x3) for the counter's logic. The state element is
checked on the kit's plain netlist against the kit's Liberty and Verilog.
"""

from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from piecegrid import kit
from piecegrid.characterize import Characterizer
from piecegrid.grid import Grid
from piecegrid.liberty.reader import read_library, shipped_cell
from piecegrid.runner import Runner, cores

from conftest import CELLS, FLOP, GRID, REPO, shipped_constraint_index  # noqa: F401 (the flop fixture: conftest)


def test_state_element_from_the_runs_matches_the_kit(sample_cache):
    """The kit's plain netlist, one ngspice run: Q follows D on the rising CLK edge, as the kit's
    Liberty (ff group) and Verilog (udp_dff$P: positive edge, D) say."""
    from piecegrid.sequential.state import find_states
    ch = Characterizer(["dfxtp_1"], "tt", Runner(sample_cache, jobs=1, progress=False))
    st = find_states(ch.runner, [ch.flops[FLOP].bench])[FLOP]
    text = kit.shipped_liberty("tt").read_text()
    from piecegrid.liberty.reader import cut_cell
    group = re.search(r'ff\s*\("IQ","IQ_N"\)\s*\{([^}]*)\}', cut_cell(text, FLOP)).group(1)
    attrs = dict(re.findall(r'(\w+)\s*:\s*"([^"]*)"', group))
    assert (st.kind, st.clock, st.data) == ("ff", attrs["clocked_on"], attrs["next_state"])
    verilog = kit.verilog_file().read_text()
    body = verilog[verilog.index(f"module {FLOP} ("):]
    body = body[:body.index("endmodule")]
    m = re.search(r"udp_dff\$(\w)\S*\s+(?:`UNIT_DELAY\s+)?\w+\s*\(\s*\w+\s*,\s*(\w+)\s*,\s*(\w+)", body)
    edge, data, clock = m.groups()
    assert edge == "P" and not st.clock.startswith("!")           # P: positive edge
    assert (data, clock) == (st.data, st.clock)


def test_flop_tables(flop, figures):
    ch, f, _, _, runner = flop
    assert f.state.kind == "ff"
    for t, v in f.cq.items():
        assert v.shape == (3, 3) and np.all(np.isfinite(v)) and np.all(v > 0), t
        assert np.all(np.diff(v, axis=1) > 0), t          # CLK->Q grows with load
    for kind in ("setup", "hold"):
        for t, v in f.constraint[kind].items():
            assert v.shape == (3, 3) and np.all(np.isfinite(v)), (kind, t)
    # setup + hold is the window D must stay stable: positive where both are measured on the same edge
    for t in ("rise_constraint", "fall_constraint"):
        assert np.all(f.constraint["setup"][t] + f.constraint["hold"][t] > 0), t
    res = 1e-12 / f.bench.ts
    for s in f.searches:
        assert s.hi - s.lo <= res * 1.0000001 or s.at_floor, s.probe.label
        assert s.reference is not None
    assert np.all(f.mpw["rise_constraint"] > 0) and np.all(f.mpw["fall_constraint"] > 0)
    runs = sum(s.runs for s in f.searches)
    figures.append(f"dfxtp_1 (extracted): {len(f.searches)} bisections, {runs} ngspice runs, resolution 1 ps; "
                   f"setup rise_constraint {np.array2string(f.constraint['setup']['rise_constraint'], precision=4)} ns")
    figures.append(f"dfxtp_1 (extracted): max_capacitance {f.max_capacitance:.4f} pF, CLK {f.pin_caps['CLK']['capacitance']:.5f} pF, "
                   f"D {f.pin_caps['D']['capacitance']:.5f} pF; min_pulse_width high {f.mpw['rise_constraint']} ns, "
                   f"low {f.mpw['fall_constraint']} ns")


def test_liberty_read_by_opensta_and_yosys(flop):
    from piecegrid.cli import check_libraries
    _, f, _, path, _ = flop
    text = path.read_text()
    assert 'ff ("IQ","IQ_N") {' in text and 'clocked_on : "CLK";' in text and 'next_state : "D";' in text
    assert "clock : true;" in text and 'function : "IQ";' in text
    assert "variable_1 : related_pin_transition;" in text and "variable_2 : constrained_pin_transition;" in text
    assert "10 % above" in text                    # the criterion in the header comment
    lines = []
    check_libraries([path], log=lines.append)       # OpenSTA: no error, no warning; Yosys imports it
    assert any("no warning" in ln for ln in lines)
    cell = read_library(path)[1][FLOP]
    types = sorted(t.timing_type for t in cell.timing)
    assert types == ["hold_rising", "min_pulse_width", "rising_edge", "setup_rising"]
    assert any("Yosys mapped" in ln for ln in lines)         # and ABC maps with the combinational cells


def test_counter_report_checks_use_the_project_tables(flop, tmp_path, figures):
    """The counter mapped and timed with the library of the flop and the three combinational cells."""
    from piecegrid.sequential import sta
    _, f, _, counter_library, _ = flop
    netlist, cells = sta.map_counter(counter_library, tmp_path)
    assert cells.get(FLOP) == 4, cells                          # dfflibmap put the four bits on dfxtp_1
    checks, _ = sta.time_counter(counter_library, netlist)
    worst = 0.0
    for c in checks:
        assert c.cell == FLOP
        want = sta.expected(c, f)
        worst = max(worst, abs(c.value - want))
        assert abs(c.value - want) <= 2e-6, (c, want)
    setup = [c for c in checks if c.kind == "setup"]
    hold = [c for c in checks if c.kind == "hold"]
    assert setup and hold and {c.data_rise for c in checks} == {True, False}
    figures.append(f"counter4 (Yosys dfflibmap + abc, {sum(cells.values())} cells): OpenSTA report_checks {len(setup)} "
                   f"setup and {len(hold)} hold checks, library setup/hold time = piecegrid's table lookup "
                   f"within {worst:.1e} ns; worst setup slack {min(c.slack for c in setup):.4f} ns, hold "
                   f"{min(c.slack for c in hold):.4f} ns")


def test_extracted_flop_against_the_shipped_tables(flop, figures):
    """CLK->Q of the extracted dfxtp_1 at the shipped 7x7 points (delay, transition) and setup, hold and
    min_pulse_width in ps beside the 1 ps resolution, printed per table. The mission's 10 % median for
    extracted netlists is a bound on the library per table: tests/test_extract.py holds it with this flop's
    CLK->Q tables pooled with the rest of the extracted library."""
    from piecegrid.sequential.evidence import compare, summary
    ch, f, _, _, runner = flop
    rows = compare(ch.flops, runner)
    stats = {arc: (n, med, worst, unit) for _, arc, n, med, worst, unit in summary(rows)}
    for arc, (n, med, worst, unit) in stats.items():
        figures.append(f"dfxtp_1 extracted vs shipped tt, {arc}: median {med:.1f} {unit}, worst {worst:.1f} {unit} "
                       f"over {n} points" + (" (bisection resolution 1 ps)" if unit == "ps" else ""))
    for r in rows:
        if r.relative:
            figures.append(f"dfxtp_1 extracted vs shipped tt, CLK->Q {r.table}: median {100 * np.median(np.abs(r.err)):.1f} %")
    assert stats["delay"][0] == 98 and stats["transition"][0] == 98
    assert stats["setup"][0] == 18 and stats["hold"][0] == 18
    assert all(np.all(np.isfinite(r.err)) for r in rows)


def test_extracted_flop_clock_to_q_per_flop(flop, figures):
    """The mission's 10 % median for Magic-extracted netlists, per flop and arc type: dfxtp_1's CLK->Q delay
    and transition against the shipped tt tables at the shipped 7x7 points."""
    from piecegrid import targets
    from piecegrid.sequential.evidence import compare
    ch, f, _, _, runner = flop
    rows = compare(ch.flops, runner)
    lim = targets.shipped_median("extracted")
    for kind in ("delay", "transition"):
        e = np.abs(np.concatenate([r.err for r in rows if r.arc_type == kind]))
        assert e.size == 98, (kind, e.size)
        figures.append(f"dfxtp_1 extracted CLK->Q {kind}: shipped median {100 * np.median(e):.1f} % "
                       f"(per-flop limit {100 * lim:g} %)")
        assert np.median(e) <= lim, (kind, np.median(e))


def test_constraint_semantics_at_transistor_level(flop, figures):
    """D moved at the library's setup (hold) value + 5 ps is captured within the criterion; at the value
    - 5 ps it is not (wrong value, or CLK->Q pushed out by more than 10 %): rise and fall data, at the
    three diagonal index points (clock slew = data slew)."""
    from piecegrid.sequential.semantics import MARGIN_PS, check
    ch, f, _, path, runner = flop
    i1, i2 = f.constraint_index
    rows = check(runner, f, path, [(float(a), float(b)) for a, b in zip(i1, i2)])
    assert len(rows) == 4 * len(i1)
    for r in rows:
        def cq(d):
            return "no capture" if d is None else f"CLK->Q {d:.4f} ns"
        figures.append(f"semantics {r.kind} {r.table} at ({r.clk_slew:g}, {r.data_slew:g}) ns: library {r.library:.4f} ns; "
                       f"+{MARGIN_PS:g} ps: {cq(r.early[1])} (passes: {r.early[0]}), -{MARGIN_PS:g} ps: "
                       f"{cq(r.late[1])} (passes: {r.late[0]}); D far: {r.reference:.4f} ns, limit "
                       f"{1.1 * r.reference:.4f} ns")
        assert r.holds, r


def test_swapped_setup_and_hold_caught_by_value(flop, tmp_path, figures):
    from piecegrid.checks.sta import read_liberties
    from piecegrid.sequential.check import check
    from tests.faults.data import swap_setup_hold
    _, f, _, path, _ = flop
    assert check(path, f) == []                             # the unplanted library passes
    planted = tmp_path / "swapped.lib"
    planted.write_text(swap_setup_hold(path.read_text(), FLOP))
    read_liberties([planted])                               # OpenSTA reads it without complaint
    caught = check(planted, f)
    assert caught
    assert {c.split()[2] for c in caught} == {"setup_rising", "hold_rising"}, caught
    figures.append(f"setup/hold swapped on dfxtp_1: caught on {len(caught)} tables, e.g. {caught[0]}")


def test_characterize_command_writes_the_flop(flop, sample_cache, tmp_path):
    """`piecegrid characterize --cells dfxtp_1,...`: the same points as the fixture, served by its cache."""
    _, f, netlist, _, _ = flop
    out = tmp_path / "out"
    idx = ",".join(f"{x:g}" for x in f.constraint_index[0])
    proc = subprocess.run([sys.executable, "-m", "piecegrid", "characterize", "--netlist-kind", "plain", "--cells", ",".join(CELLS), "--size", "3",
                           "--netlist", str(netlist), "--constraint-index", idx, "--out", str(out),
                           "--cache", str(Path(sample_cache.path).parent), "--quiet", "--check"],
                          capture_output=True, text=True, cwd=REPO, timeout=900)
    assert proc.returncode == 0, proc.stderr
    assert "no warning" in proc.stdout
    lib = read_library(out / "piecegrid_tt_3x3_log_log.lib")[1][FLOP]
    setup = next(t for t in lib.timing if t.timing_type == "setup_rising")
    assert np.allclose(setup.tables["rise_constraint"].values, f.constraint["setup"]["rise_constraint"], atol=1e-5)


@pytest.mark.parametrize("cell,words", [("sdfxtp_1", "SCE"), ("dlxtn_1", "active-low enable"), ("dfbbp_1", "SET_B"),
                                        ("dfxbp_1", "Q_N")])
def test_sequential_cells_not_done_are_refused(cell, words, tmp_path):
    proc = subprocess.run([sys.executable, "-m", "piecegrid", "characterize", "--cells", cell, "--out",
                           str(tmp_path / "o"), "--cache", str(tmp_path / "c")],
                          capture_output=True, text=True, cwd=REPO, timeout=300)
    assert proc.returncode == 1
    lines = proc.stderr.strip().splitlines()
    assert len(lines) == 1 and kit.full_name(cell) in lines[0] and "is sequential" in lines[0], proc.stderr
    assert words in lines[0] and "not supported yet" in lines[0]


def _literals(when: str) -> frozenset:
    return frozenset(when.split("&"))


def test_flop_power_states_tables_and_opensta(flop, figures):
    """dfxtp_1's power from its own runs: leakage in the kit's eight (CLK, D, Q) states and their mean,
    internal_power on CLK and D (their own energy per toggle) and on Q related to CLK; OpenSTA's
    report_power with only CLK toggling equals CLK's table x density, and its leakage the states' mean."""
    from piecegrid.liberty.reader import shipped_cell
    from piecegrid.sequential.power import report_power_clock
    _, f, _, path, _ = flop
    cell = read_library(path)[1][FLOP]
    ref = shipped_cell(kit.shipped_liberty("tt"), FLOP)
    assert {_literals(w) for w in cell.leakage} == {_literals(w) for w in ref.leakage}
    assert cell.cell_leakage == pytest.approx(np.mean(list(cell.leakage.values())), rel=1e-5)
    own = {g.pin: g for g in cell.power if not g.related_pin}
    assert set(own) == {"CLK", "D"}
    for t in own["CLK"].tables.values():
        assert np.all(t.values > 0)                   # the clock's own buffers draw from VPWR on both edges
    arc = [g for g in cell.power if g.pin == "Q" and g.related_pin == "CLK"]
    assert len(arc) == 1 and set(arc[0].tables) == {"rise_power", "fall_power"}
    assert all(np.all(np.isfinite(t.values)) for t in arc[0].tables.values())
    got, want = report_power_clock(path, f.bench, 0.1, 0.005, 0.1)
    assert got["internal"] == pytest.approx(want["internal"], rel=1e-4)
    assert got["leakage"] == pytest.approx(want["leakage"], rel=1e-4)
    kit_clk = next(g for g in ref.power if g.pin == "CLK" and not g.related_pin)
    ratio = {k: np.interp(kit_clk.tables[k].index_1, own["CLK"].tables[k].index_1, own["CLK"].tables[k].values.ravel())
             / kit_clk.tables[k].values.ravel() for k in ("rise_power", "fall_power")}
    figures.append(f"dfxtp_1 (extracted) power: report_power with CLK toggling {got['internal']:.4e} W against "
                   f"{want['internal']:.4e} from the CLK table; leakage {got['leakage']:.4e} W (8 states); CLK pin "
                   f"energy / shipped: rise median {np.median(ratio['rise_power']):.2f}, fall "
                   f"{np.median(ratio['fall_power']):.2f}; cell_leakage_power {cell.cell_leakage:.4g} nW, shipped "
                   f"{ref.cell_leakage:.4g} nW")


# ------------------------------------------------------------------ issue 19: the clock edge in Q's power, both
# captured values in the pulse widths

def test_q_power_takes_out_the_related_pins_own_edge():
    """arc_power on made-up energies with the related pin's rise and fall energies unequal, in both orders:
    Q related to the clock takes out the clock's RISING energy on both of Q's edges (Q rises and falls on the
    clock's rising edge); Q related to a latch's D takes out D's rising energy from rise_power and its falling
    energy from fall_power. Until 2026-12-17 fall_power took out the clock's falling energy."""
    from types import SimpleNamespace
    from piecegrid.power.internal import PinPower
    from piecegrid.sequential.power import CLOCK_EDGES, DATA_EDGES, arc_power
    b = SimpleNamespace(vdd=1.0)
    slews, loads = [0.1, 1.0], [0.0, 0.002]
    e_rise, e_fall, end = np.full((2, 2), 10.0), np.full((2, 2), 20.0), np.full((2, 2), 1.0)
    half = 0.5 * np.array(loads)[None, :]
    for up, down in ((1.0, 5.0), (5.0, 1.0)):
        own = PinPower(np.array(slews), np.full(2, up), np.full(2, down))
        clock = arc_power(b, e_rise, e_fall, end, slews, loads, own, CLOCK_EDGES)
        np.testing.assert_allclose(clock["rise_power"], np.broadcast_to(10.0 - half - up, (2, 2)))
        np.testing.assert_allclose(clock["fall_power"], np.broadcast_to(20.0 - half - up, (2, 2)))
        data = arc_power(b, e_rise, e_fall, end, slews, loads, own, DATA_EDGES)
        np.testing.assert_allclose(data["rise_power"], np.broadcast_to(10.0 - half - up, (2, 2)))
        np.testing.assert_allclose(data["fall_power"], np.broadcast_to(20.0 - half - down, (2, 2)))


def test_q_power_against_the_same_clock_edges_with_q_still(flop, figures):
    """Q's internal_power related to CLK in the written library, at the middle point of its grid, against a
    measurement that does not go through the clock pin's table: the CLK->Q run's energy from VPWR over each
    of Q's windows, less the energy of the very same clock waveform, load and windows with D held at the
    stored value (so Q does not move; mean over 0 and 1 stored), less 1/2 C VDD^2 (a rising Q: plus the rest
    of its swing). Two runs. The clock's energy with Q still is its table's RISING value, not its falling
    one: within a quarter of the gap between the two (seen: 0.01796 pJ against 0.01797 rising and 0.02330
    falling), the written tables as close to the direct figures, and the falling energy in fall_power (the
    code until 2026-12-17) more than three quarters of the gap away. (With the clock table's rise measured
    0.3 ns after the storing pulse, as until the same day, it was 0.01862 pJ: docs/sequential-and-power.md, "Power of flip-flops
    and latches".)"""
    from piecegrid.sequential import clock_to_q as cq
    from piecegrid.sequential.bench import Wave
    from piecegrid.spice.deck import num
    _, f, _, path, runner = flop
    b = f.bench
    (i1, i2), i, j = f.cq_index, 1, 1
    s, ld = float(i1[i]), float(i2[j])
    res = cq.run(runner, {FLOP: b}, [cq.CqPoint(FLOP, s, ld, f.est(ld))], "CLK->Q (the table's point)")[0]
    p = res.point
    tl = cq._timeline(b, p)
    tasks = [b.task("pin_power.sp", "issue19_q_still", {b.clock: tl["waves"][b.clock], b.data: Wave(b.vdd * q)},
                    p.load, tl["tstop"], tl["tmax"], f"{p.label}, D held at {q}: Q still", pin=b.clock, out=b.out,
                    a1=num(tl["t1"]), b1=num(tl["t1end"]), a2=num(tl["t2"]), b2=num(tl["tend"])) for q in (0, 1)]
    raws = runner.run(tasks, "the CLK->Q point's clock edges with Q still")
    for q, raw in zip((0, 1), raws):
        assert abs(raw["q1"] - b.vdd * q) < 0.02 * b.vdd and abs(raw["q2"] - b.vdd * q) < 0.02 * b.vdd, (q, raw)
    still = {k: np.mean([-raw[k] * b.vdd / b.cf for raw in raws]) for k in ("e1", "e2")}
    half = 0.5 * ld * b.vdd ** 2
    v = res.values
    direct = {"rise_power": v["energy_rise"] + ld * b.vdd * (b.vdd - v["end_rise"]) - still["e1"] - half,
              "fall_power": v["energy_fall"] - still["e2"] - half}
    group = next(g for g in read_library(path)[1][FLOP].power if g.pin == "Q" and g.related_pin == "CLK")
    clock = f.power.pins[b.clock]
    up, down = clock.at(s, True), clock.at(s, False)
    gap = abs(down - up)
    for t, k in (("rise_power", "e1"), ("fall_power", "e2")):
        written = float(group.tables[t].values[i, j])
        figures.append(f"dfxtp_1 (extracted) Q {t} at CLK {s:g} ns, {ld:g} pF: written {written:.5f} pJ, direct "
                       f"{direct[t]:.5f} pJ; CLK energy with Q still in this window {still[k]:.5f}, CLK table rise "
                       f"{up:.5f}, fall {down:.5f}")
        assert abs(still[k] - up) < 0.25 * gap < 0.75 * gap < abs(still[k] - down), (t, still[k], up, down)
        assert abs(written - direct[t]) < 0.25 * gap, (t, written, direct[t])
    wrong = v["energy_fall"] - half - down
    figures.append(f"dfxtp_1 (extracted) Q fall_power with the clock's falling energy taken out: {wrong:.5f} pJ")
    assert abs(wrong - direct["fall_power"]) > 0.75 * gap


def test_pulse_width_keeps_the_wider_of_the_two_values():
    """pulse_width.widest on made-up searches, the larger value first and last: per clock slew, the max."""
    from piecegrid.sequential.constraints import Probe, Search
    from piecegrid.sequential.pulse_width import widest

    def search(kind, value, slew, width):
        s = Search(Probe("c", kind, bool(value), slew, 0.01, 0.0, 0.005, 0.05), 0.0, width)
        return s
    for order in ((1, 0), (0, 1)):
        found = [search("low", v, sl, {(1, 0.01): 0.09, (0, 0.01): 0.13, (1, 0.5): 0.7, (0, 0.5): 0.6}[(v, sl)])
                 for sl in (0.01, 0.5) for v in order]
        np.testing.assert_allclose(widest(found, "c", "low"), [0.13, 0.7])
        assert widest(found, "c", "high") is None


def test_clock_pulse_width_searched_capturing_0_and_1(flop, figures):
    """Every clock slew's high and low pulse was searched capturing a 1 and capturing a 0, and the table holds
    the wider: the narrowest pulse that captures either. On dfxtp_1 the low pulse that captures a 0 is the
    wider at the fastest clock (plain netlist, 0.01 ns: 0.128 against 0.093 ns; docs/sequential-and-power.md, "Sequential cells")."""
    from piecegrid.sequential.pulse_width import TABLES
    _, f, _, _, _ = flop
    got = {}
    for kind, table in TABLES.items():
        for k, cs in enumerate(f.mpw_index):
            both = {int(s.probe.data_rise): s for s in f.searches if s.probe.kind == kind and s.probe.clk_slew == cs}
            assert set(both) == {0, 1}, (kind, cs)
            for s in both.values():
                assert s.reference is not None and (s.at_floor or s.hi - s.lo <= 1e-12 / f.bench.ts * 1.0000001)
            assert f.mpw[table][k] == max(s.value for s in both.values()), (kind, cs)
            got[kind, float(cs)] = (both[1].value, both[0].value)
    figures.append("dfxtp_1 (extracted) min_pulse_width capturing (1, 0), ns: " + "; ".join(
        f"{k} {cs:g}: {a:.4f}, {b:.4f}" for (k, cs), (a, b) in got.items()))
    one, zero = got["low", float(f.mpw_index[0])]
    assert zero > one, (one, zero)
