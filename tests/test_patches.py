"""Bugs in the code: each deliberate test bug in tests/faults/<name>.patch (its first lines say what it does) is
applied to a COPY of the repository in tmp_path (never to the working tree), after `git apply --check` (a patch
that no longer applies fails its test). The copy characterises what the CI sample needs with its own (patched)
code, sharing this session's ngspice cache (PIECEGRID_TEST_CACHE, or the session's own): the cache is keyed by
the decks' content, so a deck the patch changes runs afresh in ngspice and a deck it leaves alone returns the
result it returned the first time. The library the copy writes is then checked by `piecegrid verify` of the
unpatched code (the session's Verifier, at the library's index points): the check must fail by value on exactly
the groups and tables that carry the fault, and the unpatched code's library passes the same check
(tests/conftest.py sample_verified, flop_verified).

A bug in code that verify shares with the characterisation (the netlist preparation, double_length) would not be
seen by a verify built from the same patched code: the check here is the unpatched one.

The list is fixed, written once below: the mission's faults (rise/fall swapped, a unit off by 1000, the wrong
timing sense, a transposed table, one transistor's length doubled) and setup/hold swapped.
"""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from piecegrid import kit
from piecegrid.compare import FLOOR, RELEASE_TOLERANCE
from piecegrid.liberty.reader import TABLES
from piecegrid.runner import cores
from piecegrid.verify import read_cells
from conftest import FLOP, REPO, SAMPLE_CELLS, SAMPLE_GRID
from test_faults import (PAIRS, POWER, POWER_LIMIT, failing, label, power_floor, power_label, relative,
                         sense_swap_expected)

FAULTS = REPO / "tests" / "faults"
# The fixed list, written once: patch -> what the copy characterises
PATCHES = {
    "swap_rise_fall": "sample",
    "unit_off_by_1000": "sample",
    "wrong_timing_sense": "sample",
    "transposed_table": "sample",
    "double_length": "sample",
    "swap_setup_hold": "flop",
}
REFUSED = {"wrong_timing_sense_logic": "sample"}     # stopped by the characterisation's own check, before a library


def test_the_list_is_every_patch_and_the_mission_s_faults():
    """Every .patch under tests/faults is in the list (none left unrun), each opens by saying it is a deliberate
    test bug, and the register's mission faults are all there."""
    from piecegrid import targets
    have = {p.stem for p in FAULTS.glob("*.patch")}
    assert have == set(PATCHES) | set(REFUSED)
    assert set(targets.mission()["faults"]) <= have
    for p in FAULTS.glob("*.patch"):
        head = p.read_text().split("diff --git", 1)[0]
        assert head.startswith("DELIBERATE TEST BUG"), p.name
        assert "What it does:" in head, p.name


def copy_of_repo(dest: Path) -> Path:
    """The repository's files (tracked and new, not ignored; as in the working tree now) copied to dest, made a git
    repository of its own so that `git apply` works on it and nothing else."""
    files = subprocess.run(["git", "-C", str(REPO), "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                           capture_output=True, check=True).stdout.decode().split("\0")
    for f in files:
        src = REPO / f
        if f and src.is_file() and not src.is_symlink():
            (dest / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dest / f)
    subprocess.run(["git", "init", "-q", str(dest)], check=True)
    return dest


def patched_copy(name: str, tmp_path: Path) -> Path:
    copy = copy_of_repo(tmp_path / "repo")
    patch = FAULTS / f"{name}.patch"
    check = subprocess.run(["git", "apply", "--check", str(patch)], cwd=copy, capture_output=True, text=True)
    assert check.returncode == 0, f"{patch.name} no longer applies: {check.stderr.strip()}"
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True, capture_output=True)
    assert (REPO / "piecegrid").resolve() != (copy / "piecegrid").resolve()
    return copy


def run_in(copy: Path, args: list[str]) -> subprocess.CompletedProcess:
    """`python -m piecegrid ARGS` with the copy's own code (its folder first on the path)."""
    env = {**os.environ, "PYTHONPATH": str(copy)}
    which = subprocess.run([sys.executable, "-c", "import piecegrid; print(piecegrid.__file__)"], cwd=copy, env=env,
                           capture_output=True, text=True, check=True).stdout.strip()
    assert Path(which).resolve().is_relative_to(copy.resolve()), which
    return subprocess.run([sys.executable, "-m", "piecegrid", *args], cwd=copy, env=env, capture_output=True,
                          text=True)


def characterize_sample(copy: Path, out: Path, cache: Path) -> subprocess.CompletedProcess:
    return run_in(copy, ["characterize", "--netlist-kind", "plain", "--cells", ",".join(kit.short_name(c) for c in SAMPLE_CELLS), "--size",
                         str(SAMPLE_GRID.size), "--spacing", f"{SAMPLE_GRID.spacing_1},{SAMPLE_GRID.spacing_2}",
                         "--out", str(out), "--name", "patched", "--cache", str(cache), "--quiet", "-j", str(cores())])


def cache_dir(sample_cache) -> Path:
    return Path(sample_cache.path).parent


def swapped(cells, fault: str) -> set:
    """(cell, group, table) the library's own values say a swap or a transpose must move past its limit."""
    want = set()
    for c in cells.values():
        short = kit.short_name(c.name)
        for t in c.timing:
            for name in TABLES:
                v = t.tables[name].values
                moved = t.tables[PAIRS[name]].values if fault == "swap" else v.T
                if relative(moved, v, FLOOR) > RELEASE_TOLERANCE:
                    want.add((short, label(t), name))
    return want


@pytest.mark.parametrize("name", [n for n, what in PATCHES.items() if what == "sample"])
def test_a_bug_in_the_code_is_caught_by_value_on_its_arcs(name, sample, sample_cache, sample_verifier,
                                                           sample_verified, tmp_path, figures):
    ch, _, path = sample
    assert not sample_verified.failed                   # the unpatched code's library passes the same check
    copy = patched_copy(name, tmp_path)
    proc = characterize_sample(copy, tmp_path / "out", cache_dir(sample_cache))
    assert proc.returncode == 0, proc.stderr[-2000:]
    lib = tmp_path / "out" / "patched.lib"
    report = sample_verifier.check(lib, "index")
    got = failing(report)
    _, cells = read_cells(path, list(ch.cells))         # the unpatched library: the sample's runs as written
    if name == "swap_rise_fall":
        want = swapped(cells, "swap")
    elif name == "transposed_table":
        want = swapped(cells, "transpose")
        fl = power_floor(ch)
        for c in cells.values():
            for p in c.power:
                if p.related_pin:
                    want |= {(kit.short_name(c.name), power_label(p), n) for n in POWER
                             if relative(p.tables[n].values.T, p.tables[n].values, fl) > POWER_LIMIT}
    elif name == "unit_off_by_1000":
        want = {(f.cell, f.arc, f.table) for f in sample_verified.findings if f.table in TABLES}
        got = {g for g in got if g[2] in TABLES}        # power tables: printed below, not asserted
    elif name == "wrong_timing_sense":
        want = set()
        for c in cells.values():
            want |= sense_swap_expected(c, kit.short_name(c.name))[0]
    elif name == "double_length":
        # X1 of nand2_1: the pfet whose gate is B, between VPWR and Y: it pulls Y up when B falls
        assert all(f.cell == "nand2_1" for f in report.failed), [f.line() for f in report.failed]
        arcs = {f.arc for f in report.failed}
        assert "B->Y negative_unate" in arcs and arcs <= {"B->Y negative_unate", "B->Y"}, arcs   # timing, power
        want = got
        assert {(f.arc, f.table) for f in report.failed} >= {("B->Y negative_unate", "cell_rise"),
                                                             ("B->Y negative_unate", "rise_transition")}
        figures.append("patch double_length: failing tables: " + "; ".join(f.line() for f in report.failed))
    assert want and got == want, (sorted(got - want)[:10], sorted(want - got)[:10])
    if name != "wrong_timing_sense":
        assert all(f.worst is not None for f in report.failed if f.table in TABLES)
    worst = max((f for f in report.failed if f.worst is not None), key=lambda f: f.worst, default=report.failed[0])
    figures.append(f"patch {name}: verify fails on {len(want)} tables of {len({(c, a) for c, a, _ in want})} groups "
                   f"in {len({c for c, _, _ in want})} cells, e.g. {worst.line()}"
                   + (f"; power tables over their limit: {sum(f.failed for f in report.findings if f.table in POWER)}"
                      if name == "unit_off_by_1000" else ""))


def test_setup_and_hold_swapped_in_the_writer(flop, sample_cache, flop_verifier, flop_verified, tmp_path, figures):
    _, f, netlist, path, _ = flop
    assert flop_verified.findings and not flop_verified.failed
    copy = patched_copy("swap_setup_hold", tmp_path)
    idx = ",".join(f"{x:g}" for x in f.constraint_index[0])
    proc = run_in(copy, ["characterize", "--netlist-kind", "plain", "--cells", "dfxtp_1", "--size", "3", "--netlist", str(netlist),
                         "--constraint-index", idx, "--out", str(tmp_path / "out"), "--name", "patched",
                         "--cache", str(cache_dir(sample_cache)), "--quiet", "-j", str(cores())])
    assert proc.returncode == 0, proc.stderr[-2000:]
    report = flop_verifier.check(tmp_path / "out" / "patched.lib", "index")
    _, cells = read_cells(path, [FLOP])
    groups = {t.timing_type: t for t in cells[FLOP].timing if t.timing_type in ("setup_rising", "hold_rising")}
    want = {("dfxtp_1", f"CLK->D {tt}", n) for tt, other in (("setup_rising", "hold_rising"),
                                                              ("hold_rising", "setup_rising"))
            for n in ("rise_constraint", "fall_constraint")
            if relative(groups[other].tables[n].values, groups[tt].tables[n].values, FLOOR) > RELEASE_TOLERANCE}
    assert want and failing(report) == want
    assert all(x.worst is not None for x in report.failed)
    figures.append(f"patch swap_setup_hold: verify fails on {len(want)} tables of dfxtp_1, e.g. "
                   f"{max(report.failed, key=lambda x: x.worst).line()}")


def test_the_wrong_sense_from_the_logic_step_is_refused_by_the_runs(sample_cache, tmp_path, figures):
    """The logic step's sense decides which way the runs expect the output to move: flipped, the first point of
    each arc is refused by the measured direction (measure.py read_tran), naming the arc; nothing is written."""
    copy = patched_copy("wrong_timing_sense_logic", tmp_path)
    proc = characterize_sample(copy, tmp_path / "out", cache_dir(sample_cache))
    assert proc.returncode == 1, (proc.returncode, proc.stderr[-2000:])
    line = proc.stderr.strip().splitlines()[-1]
    assert line.startswith("piecegrid: error: wrong output direction: sky130_fd_sc_hd__"), line
    assert "expected output" in line and "->" in line
    assert not (tmp_path / "out" / "patched.lib").exists()
    figures.append(f"patch wrong_timing_sense_logic: the copy's characterisation refuses: {line}")
