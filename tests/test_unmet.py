"""`piecegrid unmet`: the one list, read from run records and the register; a missing or garbled input fails."""

from __future__ import annotations

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from piecegrid import targets, unmet
from piecegrid.errors import PiecegridError
from piecegrid.provenance import Run, with_header

REPO = Path(__file__).resolve().parent.parent
RUN = Run("make study", "1234567", False, "2026-12-17T20:00Z")
SETS = [f"{c}{'' if k == 'plain' else '_' + k}" for k in ("plain", "extracted") for c in ("tt", "ss", "ff")]

QUIET_REGISTER = """
[limit.release_worst]
source = "mission"
text = "worst ≤ 5 % at points no fit saw"
value = 0.05
unit = "fraction"
what = "x"
[limit.shipped_median_plain]
source = "mission"
text = "median ≤ 25 % (plain netlists)"
value = 0.25
unit = "fraction"
what = "x"
[limit.shipped_median_extracted]
source = "mission"
text = "≤ 10 % (Magic-extracted)"
value = 0.10
unit = "fraction"
what = "x"
[limit.timed_path]
source = "mission"
text = "≤ 10 % over timed paths"
value = 0.10
unit = "fraction"
what = "x"
[limit.study_wall]
source = "project"
text = "60 min on 8 cores"
value = 60
unit = "min"
what = "x"
[mission]
cells = ["nand2_1"]
corners = ["tt", "ss", "ff"]
netlists = ["plain", "extracted"]
every_shipped_corner = false
kits = ["sky130_fd_sc_hd"]
faults = []
"""


def _gates(corner, kind, verdicts=()):
    return {"run": RUN.record(), "corner": corner, "netlists": kind, "tag": corner, "cells": ["nand2_1"],
            "verdicts": [{"gate": "release_worst", "where": "nand2_1", "measured": 0.03, "limit": 0.05, "met": True,
                          "detail": "", "cell": "sky130_fd_sc_hd__nand2_1"}] + list(verdicts),
            "release": {"written": True, "file": "x.lib", "kept": ["nand2_1"], "left_out": {}, "set_misses": []},
            "cost": {}}


def _folder(tmp_path, register=QUIET_REGISTER, wall_s=50 * 60.0) -> tuple[Path, Path]:
    reports = tmp_path / "reports"
    reports.mkdir()
    for tag in SETS:
        corner, _, kind = tag.partition("_")
        (reports / f"gates-{tag}.json").write_text(json.dumps(_gates(corner, kind or "plain")))
    (reports / "release.json").write_text(json.dumps({
        "run": RUN.record(), "wall_time_s": wall_s, "jobs": 8, "cores": 8, "sets": SETS, "failed": [],
        "ngspice_points_used": 100, "ngspice_points_simulated": 100, "scenes": []}))
    (reports / "study-tt.md").write_text(with_header("# a report\n", RUN))
    reg = tmp_path / "targets.toml"
    reg.write_text(register)
    return reports, reg


def _run_cli(*args):
    return subprocess.run([sys.executable, "-m", "piecegrid", "unmet", *map(str, args)], capture_output=True,
                          text=True, cwd=REPO)


def test_everything_met_is_an_empty_list_and_a_release_may_be_cut(tmp_path):
    reports, reg = _folder(tmp_path)
    assert unmet.collect(reports, reg) == []
    p = _run_cli("--reports", reports, "--register", reg, "--release")
    assert p.returncode == 0 and p.stdout.startswith("piecegrid unmet: 0 rows"), p.stdout + p.stderr


def test_one_gate_missed_in_one_set_is_one_row_with_its_measure_and_run(tmp_path):
    reports, reg = _folder(tmp_path)
    miss = {"gate": "shipped_median", "where": "cell_fall", "measured": 0.52, "limit": 0.25, "met": False,
            "detail": "490 points of 10 arcs", "cell": None}
    (reports / "gates-ss.json").write_text(json.dumps(_gates("ss", "plain", [miss])))
    rows = unmet.collect(reports, reg)
    assert len(rows) == 1
    r = rows[0]
    assert r.measured == "52.00 %" and r.target == "≤ 25 %" and "ss / plain / cell_fall" in r.where
    assert "1234567" in r.run and "not released" in r.reason
    p = _run_cli("--reports", reports, "--register", reg, "--release")
    assert p.returncode == 1 and "no release while the list holds 1 rows" in p.stderr


@pytest.mark.parametrize("wall, cores, simulated, rows", [(59.9, 8, 100, 0), (60.1, 8, 100, 1), (50, 4, 100, 1),
                                                          (50, 8, 90, 1)])
def test_study_time_goal_both_sides_and_its_conditions(tmp_path, wall, cores, simulated, rows):
    reports, reg = _folder(tmp_path, wall_s=wall * 60)
    rec = json.loads((reports / "release.json").read_text())
    rec.update(cores=cores, jobs=cores, ngspice_points_simulated=simulated)
    (reports / "release.json").write_text(json.dumps(rec))
    got = [r for r in unmet.collect(reports, reg) if r.what == "study wall time"]
    assert len(got) == rows


def test_a_report_older_than_a_change_is_stale(tmp_path):
    reports, reg = _folder(tmp_path, QUIET_REGISTER + '\n[[change]]\ncommit = "abcdef0"\ndate = "2026-12-17T21:00Z"\n'
                                                      'what = "a measurement fix"\n')
    rows = unmet.collect(reports, reg)
    assert {r.where for r in rows} == {f"reports/gates-{t}.json" for t in SETS} | {"reports/release.json",
                                                                                   "reports/study-tt.md"}
    assert all("abcdef0" in r.reason for r in rows)


def test_a_change_names_the_reports_it_moves(tmp_path):
    reports, reg = _folder(tmp_path, QUIET_REGISTER + '\n[[change]]\ncommit = "abcdef0"\ndate = "2026-12-17T21:00Z"\n'
                                                      'what = "a study-only fix"\nreports = ["study-*"]\n')
    rows = unmet.collect(reports, reg)
    assert {r.where for r in rows} == {"reports/study-tt.md"}


@pytest.mark.parametrize("value", ['[]', '"study-*"', '[""]', '[3]'])
def test_a_garbled_change_report_list_is_refused(tmp_path, value):
    reports, reg = _folder(tmp_path, QUIET_REGISTER + '\n[[change]]\ncommit = "abcdef0"\ndate = "2026-12-17T21:00Z"\n'
                                                      f'what = "a fix"\nreports = {value}\n')
    with pytest.raises(PiecegridError, match=r"\[\[change\]\] 'reports' wants a list"):
        unmet.collect(reports, reg)


def test_a_removed_record_fails(tmp_path):
    reports, reg = _folder(tmp_path)
    (reports / "gates-ff_extracted.json").unlink()
    with pytest.raises(PiecegridError, match="gates-ff_extracted.json: missing"):
        unmet.collect(reports, reg)
    p = _run_cli("--reports", reports, "--register", reg)
    assert p.returncode == 1 and p.stderr.count("\n") == 1 and "gates-ff_extracted.json" in p.stderr


@pytest.mark.parametrize("name, text, match", [
    ("gates-ss.json", '{"run": {"command": "x",', r"gates-ss.json:1: not JSON"),
    ("gates-ss.json", json.dumps({"corner": "ss"}), r"gates-ss.json:1: .*wants 'run'"),
    ("release.json", json.dumps({"run": RUN.record()}), r"release.json:1: .*wants 'wall_time_s'"),
    ("study-tt.md", "# a report without its run\n", r"study-tt.md:1: the first line names no run"),
    ("study-tt.md", b"\xff\xfe\x00binary", r"study-tt.md:1: cannot read"),
])
def test_a_garbled_record_fails_naming_file_and_line(tmp_path, name, text, match):
    reports, reg = _folder(tmp_path)
    (reports / name).write_bytes(text if isinstance(text, bytes) else text.encode())
    with pytest.raises(PiecegridError, match=match):
        unmet.collect(reports, reg)


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace("value = 0.05", "value = "), r"targets.toml: .*line 5"),
    (lambda t: t.replace('text = "worst ≤ 5 % at points no fit saw"\n', ""), r"targets.toml:\d+: limit.release_worst wants 'text'"),
    (lambda t: t.replace("value = 0.10\nunit", "value = -1\nunit", 1), r"targets.toml:\d+: limit.\w+ 'value' must be"),
    (lambda t: t.replace("[mission]", "[nomission]"), r"targets.toml:1: no \[mission\]"),
])
def test_a_garbled_register_fails_naming_file_and_line(tmp_path, edit, match):
    reports, reg = _folder(tmp_path)
    reg.write_text(edit(QUIET_REGISTER))
    with pytest.raises(PiecegridError, match=match):
        unmet.collect(reports, reg)


def test_a_missing_register_fails(tmp_path):
    reports, reg = _folder(tmp_path)
    reg.unlink()
    p = _run_cli("--reports", reports, "--register", reg)
    assert p.returncode == 1 and "register of targets is missing" in p.stderr


def test_an_unknown_report_kind_and_a_vanished_legacy_report_fail(tmp_path):
    reports, reg = _folder(tmp_path)
    (reports / "notes.txt").write_text("x")
    with pytest.raises(PiecegridError, match="notes.txt: a report piecegrid does not know"):
        unmet.collect(reports, reg)
    (reports / "notes.txt").unlink()
    reg.write_text(QUIET_REGISTER + '\n[[legacy]]\nfile = "gone.md"\ncommit = "a"\ndate = "2026-12-17T00:00Z"\n'
                                    'command = "x"\n')
    with pytest.raises(PiecegridError, match=r"\[\[legacy\]\] gone.md: no such report"):
        unmet.collect(reports, reg)


# ------------------------------------------------------------------ the register against the spec and the code

def test_each_limit_is_the_number_its_quoted_text_states():
    for name, lim in targets.limits().items():
        nums = [float(x) for x in re.findall(r"(\d+(?:\.\d+)?)\s*(?:%|min)", lim.text)]
        assert nums, (name, lim.text)
        want = nums[0] / 100 if lim.unit == "fraction" else nums[0]
        assert lim.value == pytest.approx(want), (name, lim.value, lim.text)


def test_the_mission_s_bounds_are_the_register_s():
    """The mission's words, as the guide states them, against the register's values."""
    lims = targets.limits()
    assert lims["release_worst"].value == 0.05 and "worst ≤ 5 %" in lims["release_worst"].text
    assert lims["timed_path"].value == 0.10 and "timed paths" in lims["timed_path"].text
    assert lims["shipped_median_plain"].value == 0.25 and "plain" in lims["shipped_median_plain"].text
    assert lims["shipped_median_extracted"].value == 0.10 and "extracted" in lims["shipped_median_extracted"].text
    for name in ("release_worst", "timed_path", "shipped_median_plain", "shipped_median_extracted"):
        assert lims[name].source == "mission"


def test_the_code_uses_the_register_s_limits():
    from piecegrid import compare
    from piecegrid.power import report as power_report
    from piecegrid.proofs import paths
    assert compare.RELEASE_TOLERANCE == targets.limit("release_worst")
    assert paths.TOLERANCE == targets.limit("timed_path")
    assert power_report.TOLERANCE == targets.limit("internal_power")
    assert targets.shipped_median("plain") == 0.25 and targets.shipped_median("extracted") == 0.10
    # no other copy of these numbers as a named limit in the product
    for p in (REPO / "piecegrid").rglob("*.py"):
        text = p.read_text()
        assert not re.search(r"^(RELEASE_TOLERANCE|TOLERANCE|SHIPPED_MEDIAN_BOUND)\s*=\s*[\d{]", text, re.M), p


def test_every_listed_miss_has_its_marked_test_and_every_marker_its_row():
    register = targets.read()
    rows = {m["id"]: m for m in register.get("miss", [])}
    marked = {}
    for p in (REPO / "tests").glob("test_*.py"):
        for m in re.finditer(r'@pytest\.mark\.listed_miss\("([^"]+)"\)\s*\ndef (\w+)', p.read_text()):
            marked[m.group(1)] = f"tests/{p.name}::{m.group(2)}"
    assert marked == {k: v["test"] for k, v in rows.items()}


def test_the_mission_s_cells_corners_and_netlist_kinds_are_the_code_s():
    from piecegrid import kit
    from piecegrid.cli import CELLS, NETLISTS
    m = targets.mission()
    assert list(m["cells"]) == list(CELLS)
    assert set(m["corners"]) <= set(kit.CORNERS) and set(m["netlists"]) <= set(NETLISTS)


# ------------------------------------------------------------------ the committed list

def test_the_committed_list_reads_and_names_what_the_study_missed(figures):
    """The repository's own reports and register read without error; what they hold is listed."""
    rows = unmet.collect()
    text = unmet.render(rows)
    figures.append(f"piecegrid unmet on the committed reports: {len(rows)} rows")
    assert rows, "the list is empty while the register holds unbuilt features"
    ids = {m["id"] for m in targets.read().get("miss", [])}
    for i in ids:
        assert f"'{i}'" in text
    p = _run_cli("--release")
    assert p.returncode == 1


def test_release_records_are_committed_for_every_set():
    for tag in SETS:
        assert (REPO / "reports" / f"gates-{tag}.json").is_file(), tag
    assert (REPO / "reports" / "release.json").is_file()


def test_a_copy_of_the_committed_reports_with_one_record_removed_fails(tmp_path):
    copy = tmp_path / "reports"
    shutil.copytree(REPO / "reports", copy)
    (copy / "gates-tt.json").unlink()
    with pytest.raises(PiecegridError, match="gates-tt.json: missing"):
        unmet.collect(copy)


# ------------------------------------------------------------------ one item failing among many (issue 22)

@pytest.mark.parametrize("sign", [+1, -1], ids=["later together", "earlier together"])
def test_one_scene_edge_off_by_just_past_the_limit_is_the_one_row(tmp_path, sign):
    """The scenes proof over three corners x two edges: one scene's arrival together off its arrival alone by just
    past AGREE (later, then earlier), the five others by just inside it: that scene and edge alone disagree, and
    `piecegrid unmet` lists it alone."""
    from piecegrid.proofs.scenes import AGREE, SceneRow
    rows = []
    for k, scene in enumerate(("tt", "ss", "ff")):
        for j, edge in enumerate(("rise", "fall")):
            off = AGREE * (1.001 if (scene, edge) == ("ss", "fall") else 0.999) * (sign if k + j else -sign)
            rows.append(SceneRow(scene, edge, 0.5 + 0.1 * k + off, 0.5 + 0.1 * k))
    assert [(r.scene, r.edge) for r in rows if not r.agrees] == [("ss", "fall")]
    reports, reg = _folder(tmp_path)
    rec = json.loads((reports / "release.json").read_text())
    rec["scenes"] = [{"scene": r.scene, "edge": r.edge, "together": r.together, "alone": r.alone, "agrees": r.agrees}
                     for r in rows]
    (reports / "release.json").write_text(json.dumps(rec))
    got = unmet.collect(reports, reg)
    assert [r.where for r in got] == ["scene ss fall"] and got[0].what == "OpenSTA scenes"


def test_one_corner_s_record_missing_a_cell_is_the_one_row(tmp_path):
    """Three corners x two netlist kinds of three cells; the ss extracted set's record lacks buf_1: one row, naming
    that cell and set alone."""
    register = QUIET_REGISTER.replace('cells = ["nand2_1"]', 'cells = ["nand2_1", "buf_1", "clkinv_8"]')
    reports, reg = _folder(tmp_path, register)
    for tag in SETS:
        corner, _, kind = tag.partition("_")
        rec = _gates(corner, kind or "plain")
        rec["cells"] = ["nand2_1", "clkinv_8"] if tag == "ss_extracted" else ["nand2_1", "buf_1", "clkinv_8"]
        (reports / f"gates-{tag}.json").write_text(json.dumps(rec))
    got = unmet.collect(reports, reg)
    assert [(r.what, r.where) for r in got] == [("cell buf_1 at ss extracted", "ss / extracted")]


@pytest.mark.parametrize("gate", ["release_worst", "shipped_median", "timed_path", "dcalc"])
def test_one_gate_missed_in_one_of_six_sets_names_that_set_and_item_alone(tmp_path, gate):
    reports, reg = _folder(tmp_path)
    miss = {"gate": gate, "where": "x", "measured": 0.0505 if gate != "dcalc" else 1.0,
            "limit": 0.05 if gate != "dcalc" else 0.0, "met": False, "detail": "planted",
            "cell": "sky130_fd_sc_hd__nand2_1" if gate == "release_worst" else None}
    (reports / "gates-ff_extracted.json").write_text(json.dumps(_gates("ff", "extracted", [miss])))
    got = unmet.collect(reports, reg)
    assert [(r.what, r.where) for r in got] == [(f"{gate} (ff extracted)", "ff / extracted / x")]
