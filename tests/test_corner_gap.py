"""piecegrid/corner_gap.py without ngspice: the model file's sections, the ratio and error arithmetic, the
plan of settings, and bad input refused in one line before anything runs."""

from __future__ import annotations

import math
from types import SimpleNamespace

import numpy as np
import pytest

from piecegrid import corner_gap as cg
from piecegrid.characterize import TABLES
from piecegrid.compare import Block
from piecegrid.errors import PiecegridError

LIB = """* a made-up model library in the kit's layout
.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_fet.spice
.endl tt

.lib hl
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_high.spice
.include continuous/parameters_cap_low.spice
.endl hl

.lib ss_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include "continuous/parameters_fet_ss.spice"
.endl ss_mm

.lib mc
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=1
.include parameters/montecarlo.spice
.endl mc
"""


def test_sections_parsed_in_file_order_with_their_files_and_switches():
    s = cg.parse_sections(LIB)
    assert list(s) == ["tt", "hl", "ss_mm", "mc"]
    assert (s["tt"].fet, s["tt"].res, s["tt"].cap, s["tt"].random) == ("tt", "nom", "nom", "")
    assert (s["hl"].fet, s["hl"].res, s["hl"].cap) == ("tt", "high", "low")
    assert s["ss_mm"].fet == "ss" and s["ss_mm"].random == "MC_MM_SWITCH=1"
    assert s["mc"].fet == "-" and s["mc"].random == "MC_PR_SWITCH=1"


@pytest.mark.parametrize("text, where", [
    (".lib tt\n.param x=1\n", "no .endl"),
    (".lib tt\n.lib ss\n.endl ss\n", "inside section 'tt'"),
    (".endl tt\n", "outside any section"),
    (".lib tt\n.endl tt\n.lib tt\n.endl tt\n", "defined twice"),
])
def test_malformed_library_is_an_error_naming_the_line(text, where):
    with pytest.raises(PiecegridError, match=where):
        cg.parse_sections(text, "made-up.lib")


def test_the_kit_s_file_lists_every_corner_and_refuses_the_random_ones():
    s = cg.read_sections()
    for name in ("tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh"):
        assert name in s and not s[name].random
        assert name + "_mm" in s and s[name + "_mm"].random
    assert cg.check_sections(["ss", "sf"], s) == ["ss", "sf"]
    with pytest.raises(PiecegridError, match="'nokit' is not in"):
        cg.check_sections(["nokit"], s)
    with pytest.raises(PiecegridError, match="at random"):
        cg.check_sections(["ff_mm"], s)


def block(cell: str, table: str, ngspice, shipped) -> Block:
    arc = SimpleNamespace(cell=f"sky130_fd_sc_hd__{cell}")
    ref, pred = np.asarray(ngspice, float), np.asarray(shipped, float)
    return Block(arc, table, "shipped", 3, "shipped", "shipped", "shipped", ref, ref, ref, pred)


def test_ratio_is_shipped_over_ngspice_and_error_relative_to_ngspice_in_both_orders():
    slow = [block("nand2_1", t, [0.1, 0.2, 0.4], [0.2, 0.4, 0.8]) for t in TABLES]     # shipped 2x ngspice
    fast = [block("nand2_1", t, [0.2, 0.4, 0.8], [0.1, 0.2, 0.4]) for t in TABLES]     # shipped half of it
    a, b = cg.summary(slow), cg.summary(fast)
    for t in TABLES:
        assert a["ratio"][t] == pytest.approx(2.0) and b["ratio"][t] == pytest.approx(0.5)
        assert a["error"][t] == pytest.approx(1.0) and b["error"][t] == pytest.approx(0.5)
        assert a["n"][t] == 3


def test_near_zero_ngspice_values_give_no_ratio_but_an_error_on_the_floor():
    b = [block("inv", "cell_rise", [0.001, 0.1, 0.3], [0.011, 0.12, 0.3])]
    assert cg.table_ratios(b, "cell_rise").tolist() == pytest.approx([1.2, 1.0])
    # errors: (0.011 - 0.001) / 0.01 = 1.0, 0.2, 0.0 -> median 0.2
    assert cg._median(cg.table_errors(b, "cell_rise")) == pytest.approx(0.2)


def test_pooled_median_and_per_cell_sign():
    blocks = [block("a", "cell_fall", [1, 1, 1], [1.2, 1.3, 1.4]),
              block("b", "cell_fall", [1, 1, 1], [0.7, 0.8, 0.9]),
              block("c", "cell_fall", [1, 1, 1], [1.1, 1.1, 1.1])]
    s = cg.summary(blocks)
    assert s["ratio"]["cell_fall"] == pytest.approx(1.1)                # pooled over nine points
    assert s["cells"]["b"]["cell_fall"] == pytest.approx(0.8)
    assert cg.differing_sign(s["cells"], "cell_fall")
    assert not cg.differing_sign({"a": {"cell_fall": 1.2}, "c": {"cell_fall": 1.1}}, "cell_fall")
    assert s["ratio"]["cell_rise"] is None                              # no block: nothing, not a default


def test_score_band_and_relative():
    r = {"cell_rise": 1.04, "cell_fall": 0.96, "rise_transition": 1.0, "fall_transition": 1.05}
    assert cg.within(r)
    assert not cg.within({**r, "cell_fall": 0.94})
    assert not cg.within({**r, "cell_fall": None})
    assert cg.score(r) == pytest.approx(max(abs(math.log(v)) for v in r.values()))
    assert cg.score({**r, "cell_rise": 1 / 1.5}) == pytest.approx(math.log(1.5))     # below 1 weighs as above
    assert math.isnan(cg.score({**r, "cell_rise": None}))
    assert cg.relative({t: 1.2 for t in TABLES}, {t: 1.1 for t in TABLES})["cell_rise"] == pytest.approx(1.2 / 1.1)


def test_one_factor_plan_and_greedy_combinations():
    base = cg.Setting("ss", "ss", 1.6, 100.0)
    plan = cg.one_factor(base, ["tt", "ss", "sf"], [25.0, 100.0], [1.4, 1.6], ["extracted"])
    assert [(s.step, s.section, s.vdd, s.temperature, s.kind) for s in plan] == [
        ("header", "ss", 1.6, 100.0, "plain"), ("section", "tt", 1.6, 100.0, "plain"),
        ("section", "sf", 1.6, 100.0, "plain"), ("temperature", "ss", 1.6, 25.0, "plain"),
        ("supply", "ss", 1.4, 100.0, "plain"), ("netlist", "ss", 1.6, 100.0, "extracted")]
    scores = {"header": 0.3, "section": 0.5, "temperature": 0.2, "supply": 0.25, "netlist": 0.1}
    scored = [(s, scores[s.step]) for s in plan]
    combos = cg.combinations(base, scored, limit=5)
    # the factors that beat the header (0.3): netlist 0.1, temperature 0.2, supply 0.25; section 0.5 does not
    assert [(c.kind, c.temperature, c.vdd, c.section) for c in combos] == [
        ("extracted", 25.0, 1.6, "ss"), ("extracted", 25.0, 1.4, "ss")]
    assert len(cg.combinations(base, scored, limit=1)) == 1
    assert cg.combinations(base, [(s, 0.3 if s.step == "header" else 0.4) for s in plan]) == []


def test_conclusion_says_none_or_which():
    def outcome(n, ratio):
        blocks = [block("x", t, [1.0], [ratio]) for t in TABLES]
        return cg.Outcome(cg.Setting("ss", "ss", 1.6, 100.0 + n), blocks)
    text = cg.conclusion("ss", [outcome(0, 1.3), outcome(1, 1.2)])
    assert "none of the 2 settings" in text and "#2" in text
    text = cg.conclusion("ss", [outcome(0, 1.3), outcome(1, 1.02), cg.Outcome(cg.Setting("ss", "tt", 1.6, 1.0),
                                                                             error="unmeasurable point: x")])
    assert "1 bring all four" in text and "#2" in text and "failed: #3" in text


def test_report_written_atomically(tmp_path):
    target = tmp_path / "r.md"
    target.write_text("old\n")
    cg.write_atomic(target, "new\n")
    assert target.read_text() == "new\n"
    assert [p.name for p in tmp_path.iterdir()] == ["r.md"]


@pytest.mark.parametrize("argv, message", [
    (["-j", "0"], "piecegrid: error: -j must be at least 1 (got 0)"),
    (["--every", "0"], "piecegrid: error: --every must be at least 1 (got 0)"),
    (["--corners", "ss,nokit"], "piecegrid: error: unknown corner 'nokit' (known: tt, ss, ff)"),
    (["--sections", "tt,nokit"], "piecegrid: error: model section 'nokit' is not in sky130.lib.spice"),
    (["--sections", "ss_mm"], "piecegrid: error: model section 'ss_mm' draws parameters at random"),
    (["--kinds", "plain,nokit"], "piecegrid: error: --kinds: unknown netlist kind 'nokit'"),
    (["--cells", "nokit_1"], "piecegrid: error: unknown cell sky130_fd_sc_hd__nokit_1"),
])
def test_bad_input_is_one_line_and_nothing_runs(argv, message, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cg, "measure", lambda *a, **k: pytest.fail("a setting was measured"))
    out = tmp_path / "r.md"
    code = cg.main(argv + ["--out", str(out), "--cache", str(tmp_path / "c.sqlite")])
    err = capsys.readouterr().err
    assert code != 0
    assert err.count("\n") == 1 and err.startswith(message), err
    assert not out.exists() and not (tmp_path / "c.sqlite").exists()


def test_wrong_kit_is_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code = cg.main(["--out", str(tmp_path / "r.md"), "--cache", str(tmp_path / "c.sqlite")])
    err = capsys.readouterr().err
    assert code == 1 and err.count("\n") == 1 and err.startswith("piecegrid: error: sky130A not found under PDK_ROOT")
