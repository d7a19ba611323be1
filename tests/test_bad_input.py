"""Bad input is refused in one line, with a non-zero exit, writing nothing, and before any simulation.

The corpus is tests/cases/bad_input.json. Every case runs `python -m piecegrid ...` with a counting
ngspice stand-in first on PATH (tests/cases/counting_ngspice): where the input is checkable up front,
the stand-in must never have been started. The kit's own Liberty must pass `piecegrid check` with
its true cell counts, and SIGTERM (like SIGINT) must leave no temporary folder and no ngspice behind.
"""

from __future__ import annotations

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
CORPUS = json.loads((CASES / "bad_input.json").read_text())["cases"]


def _fill(text: str, places: dict) -> str:
    return re.sub(r"\{(\w+)\}", lambda m: places[m.group(1)], text)


def _tree(folder: Path) -> dict:
    """Every file under folder with its bytes (and every folder), to prove nothing was written."""
    if not folder.exists():
        return {}
    return {str(p.relative_to(folder)): (p.read_bytes() if p.is_file() else None) for p in folder.rglob("*")}


@pytest.fixture
def places(tmp_path):
    (tmp_path / "afile").write_text("a file, not a folder\n")
    if os.geteuid() == 0:                  # root writes anywhere but where the filesystem itself refuses
        unwritable = "/proc/piecegrid-test"
    else:
        locked = tmp_path / "locked"
        locked.mkdir(mode=0o500)
        unwritable = str(locked)
    return {"out": str(tmp_path / "out"), "cache": str(tmp_path / "cache"), "file": str(tmp_path / "afile"),
            "unwritable": unwritable, "cases": str(CASES), "tmp": str(tmp_path)}


@pytest.mark.parametrize("case", CORPUS, ids=[c["id"] for c in CORPUS])
def test_bad_input_is_refused_in_one_line(case, places, tmp_path):
    calls = tmp_path / "ngspice_calls"
    out, cache = Path(places["out"]), Path(places["cache"])
    if "existing" in case:                  # a library of another cell set, already in --out
        out.mkdir()
        shutil.copy(CASES / "two_cells.lib", out / case["existing"])
    before = _tree(out)
    stand_in = CASES / case.get("path", "counting_ngspice")
    env = {**os.environ, "PATH": f"{stand_in}{os.pathsep}{os.environ['PATH']}",
           "PIECEGRID_NGSPICE_CALLS": str(calls), "TMPDIR": str(tmp_path)}
    for k, v in case.get("env", {}).items():
        if v is None:
            env.pop(k, None)
        else:
            env[k] = _fill(v, places)
    args = [_fill(a, places) for a in case["args"]]
    proc = subprocess.run([sys.executable, "-m", "piecegrid", *args], capture_output=True, text=True, env=env,
                          cwd=tmp_path, timeout=300)

    assert proc.returncode != 0, proc.stdout
    if "exit" in case:
        assert proc.returncode == case["exit"], proc.stderr
    assert "Traceback" not in proc.stderr, proc.stderr
    lines = proc.stderr.strip().splitlines()
    assert len(lines) == 1, proc.stderr
    assert lines[0].startswith("piecegrid: error: "), lines[0]
    for w in case["words"]:
        assert _fill(w, places) in lines[0], lines[0]
    assert _tree(out) == before, "something was written in --out"
    if case["up_front"]:
        assert not calls.exists(), f"ngspice was started: {calls.read_text()}"
        assert not cache.exists(), "the cache was created before the input was checked"
    assert not (tmp_path / "build").exists()


def _with_stand_in(tmp_path, size: str, *more: str):
    """characterize nand2_1 at --size with the counting ngspice stand-in first on PATH."""
    calls = tmp_path / "ngspice_calls"
    env = {**os.environ, "PATH": f"{CASES / 'counting_ngspice'}{os.pathsep}{os.environ['PATH']}",
           "PIECEGRID_NGSPICE_CALLS": str(calls), "TMPDIR": str(tmp_path)}
    proc = subprocess.run([sys.executable, "-m", "piecegrid", "characterize", "--netlist-kind", "plain", "--cells", "nand2_1", "--size", size,
                           "--out", str(tmp_path / "out"), "--no-cache", "--quiet", "-j", "1", *more],
                          capture_output=True, text=True, env=env, cwd=tmp_path, timeout=300)
    return calls, proc


def test_the_counting_stand_in_would_have_seen_a_simulation(tmp_path):
    """The stub proves something only if it is found and called when a simulation does start."""
    calls, proc = _with_stand_in(tmp_path, "5")
    assert proc.returncode == 1
    assert proc.stderr.strip().splitlines() == [proc.stderr.strip()]
    assert "ngspice failed" in proc.stderr and "counting ngspice stand-in" in proc.stderr
    assert calls.is_file() and len(calls.read_text().splitlines()) >= 1
    assert not (tmp_path / "out").exists()


def test_a_big_size_is_taken_only_with_force(tmp_path):
    """--size above 15 is refused (the corpus: size 16, size 101); with --force it is taken and says what it
    costs, before any simulation."""
    calls, proc = _with_stand_in(tmp_path, "16", "--force")
    lines = proc.stderr.strip().splitlines()
    assert lines[0].startswith("piecegrid: warning: --size 16: 256 ngspice points"), proc.stderr
    assert lines[1].startswith("piecegrid: error: ngspice failed")   # the stand-in: no real simulation
    assert len(lines) == 2
    assert calls.is_file()


def test_check_counts_what_the_tools_read(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "piecegrid", "check", str(CASES / "two_cells.lib")],
                          capture_output=True, text=True, cwd=tmp_path, timeout=300)
    assert proc.returncode == 0, proc.stderr
    assert "OpenSTA read two_cells.lib: 2 of 2 cells, no error, no warning; Yosys imported 2" in proc.stdout


def test_check_reads_the_kits_own_liberty(tmp_path):
    """Scalar tables, templates without index values, 1-D templates: the kit's tt Liberty is read whole."""
    from piecegrid import kit
    from piecegrid.liberty.reader import read_library
    lib = kit.shipped_liberty("tt")
    group, cells = read_library(lib)
    n = len(group.get_groups("cell"))
    assert n == len(cells) > 400
    tri = cells["sky130_fd_sc_hd__ebufn_1"]
    scalar = [t for t in tri.timing for tb in t.tables.values() if tb.values.shape == (1, 1)]
    assert scalar and all(len(tb.index_1) == 0 for t in scalar for tb in t.tables.values() if tb.values.shape == (1, 1))
    proc = subprocess.run([sys.executable, "-m", "piecegrid", "check", str(lib)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=600)
    assert proc.returncode == 0, proc.stderr
    assert f"OpenSTA read {lib.name}: {n} of {n} cells, no error, no warning; Yosys imported {n}" in proc.stdout


def _ngspice_of(tmp: Path) -> list[int]:
    """Pids of live processes whose command line names a path under tmp (our ngspice decks)."""
    pids = []
    for d in Path("/proc").iterdir():
        if d.name.isdigit():
            try:
                cmd = (d / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
            except OSError:
                continue
            if str(tmp) in cmd and "ngspice" in cmd:
                pids.append(int(d.name))
    return pids


@pytest.mark.skipif(not Path("/proc").is_dir(), reason="finds child processes through /proc")
@pytest.mark.parametrize("signum", [signal.SIGTERM, signal.SIGINT], ids=["SIGTERM", "SIGINT"])
def test_a_signal_leaves_no_folder_and_no_ngspice(signum, tmp_path):
    tmp = tmp_path / "tmp"
    tmp.mkdir()
    out = tmp_path / "out"
    env = {**os.environ, "TMPDIR": str(tmp)}
    proc = subprocess.Popen([sys.executable, "-m", "piecegrid", "characterize", "--netlist-kind", "plain", "--cells", "nand2_1", "--size", "5",
                             "--out", str(out), "--no-cache", "--quiet", "-j", "2"],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=env, cwd=tmp_path)
    try:
        deadline = time.monotonic() + 120
        while not _ngspice_of(tmp):                 # wait until ngspice runs
            assert proc.poll() is None, proc.communicate()
            assert time.monotonic() < deadline, "no ngspice started"
            time.sleep(0.05)
        proc.send_signal(signum)
        _, err = proc.communicate(timeout=60)
    finally:
        if proc.poll() is None:
            proc.kill()
    assert proc.returncode == 128 + signum, err
    assert err.strip().splitlines() == [f"piecegrid: interrupted ({signal.Signals(signum).name}); "
                                        f"finished batches are cached, rerun to resume"], err
    time.sleep(0.2)
    assert _ngspice_of(tmp) == []
    left = sorted(p.name for p in tmp.iterdir())    # the run's folder (netlist copies, model lists) went too
    assert left == []
    assert not out.exists()


def test_netlists_and_models_live_in_the_runs_folder_and_go_with_it(tmp_path):
    """The netlist copies and trimmed model lists a deck loads are in the run's own folder under the system's
    temporary folder (not a shared piecegrid-netlists / piecegrid-models), and the folder is gone when the
    run ends, here on the stand-in's failure; two runs use two folders."""
    tmp = tmp_path / "tmp"
    tmp.mkdir()
    loaded = []
    for k in range(2):
        calls = tmp_path / f"loaded{k}"
        env = {**os.environ, "PATH": f"{CASES / 'including_ngspice'}{os.pathsep}{os.environ['PATH']}",
               "PIECEGRID_NGSPICE_CALLS": str(calls), "TMPDIR": str(tmp)}
        proc = subprocess.run([sys.executable, "-m", "piecegrid", "characterize", "--netlist-kind", "plain", "--cells", "nand2_1", "--size", "5",
                               "--out", str(tmp_path / "out"), "--no-cache", "--quiet", "-j", "1"],
                              capture_output=True, text=True, env=env, cwd=tmp_path, timeout=300)
        assert proc.returncode == 1 and "including ngspice stand-in" in proc.stderr, proc.stderr
        paths = [Path(ln.split('"')[1]) for ln in calls.read_text().splitlines()]
        assert len(paths) >= 2, paths
        for p in paths:
            rel = p.relative_to(tmp)                    # under the run's TMPDIR ...
            assert rel.parts[0].startswith("piecegrid-run-") and rel.parts[1] in ("piecegrid-netlists",
                                                                                   "piecegrid-models"), p
            assert not p.exists()                       # ... and removed with the run
        loaded.append({p.relative_to(tmp).parts[0] for p in paths})
        assert sorted(x.name for x in tmp.iterdir()) == []
    assert len(loaded[0]) == len(loaded[1]) == 1 and loaded[0] != loaded[1]


def test_run_folder_is_removed_by_its_maker_only(tmp_path, monkeypatch):
    """kit.run_scope(): a folder made inside is removed as the block ends, even on an error; one made before the
    block is left to its maker."""
    import tempfile
    from piecegrid import kit
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    monkeypatch.setattr(kit, "_run", {"path": None, "owner": None})
    with pytest.raises(RuntimeError):
        with kit.run_scope():
            f = kit.content_file("piecegrid-netlists", "x", ".sp", "* x\n")
            assert f.read_text() == "* x\n" and f.parent.parent == kit.run_folder()
            raise RuntimeError("stop")
    assert not f.exists() and list(tmp_path.iterdir()) == []
    outer = kit.run_folder()
    with kit.run_scope():
        kit.content_file("piecegrid-models", "m", ".lib", "* m\n")
    assert outer.is_dir()
    kit.end_run()
    assert not outer.exists()
