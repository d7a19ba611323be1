"""The README's quick start, driven as written: `make env`, one `piecegrid characterize` line for one cell (post-layout
by default: Magic extraction, LVS, ngspice), one `sta` line reading the result; and the README's size.

The lines are read from the README's "Quick start" block, not copied here. Only the places are moved: the output
folder into the test's own, the cache into the session's (PIECEGRID_TEST_CACHE or a fresh folder), and
`.venv/bin/piecegrid` to this interpreter running this checkout's package.
"""

from __future__ import annotations

import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
README = REPO / "README.md"


def quick_start() -> list[str]:
    text = README.read_text()
    m = re.search(r"^## Quick start.*?^```sh\n(.*?)^```", text, re.S | re.M)
    assert m, "README: no '## Quick start' section with a sh block"
    return [ln for ln in m.group(1).splitlines() if ln.strip()]


def test_readme_fits_in_200_lines():
    assert len(README.read_text().splitlines()) < 200


def test_quick_start_make_env_is_the_environment_this_runs_in():
    """`make env` is a target that makes the Python environment (.venv) and nothing else; after `make test` (CI) it
    is up to date, so `make env` has nothing to do."""
    lines = quick_start()
    assert lines[0] == "make env"
    dry = subprocess.run(["make", "-n", "env"], capture_output=True, text=True, cwd=REPO, timeout=60)
    assert dry.returncode == 0, dry.stderr
    q = subprocess.run(["make", "-q", "env"], capture_output=True, text=True, cwd=REPO, timeout=60)
    assert q.returncode == 0, f"`make env` is not up to date here: {dry.stdout}"


def test_quick_start_characterizes_one_cell_and_opensta_reads_it(sample_cache, tmp_path):
    lines = quick_start()
    assert len(lines) == 3 and lines[1].startswith(".venv/bin/piecegrid characterize ") and "| sta " in lines[2]
    out = tmp_path / "quick"
    cache = Path(sample_cache.path).parent
    run = [ln.replace("build/quick", str(out)) for ln in lines[1:]]
    argv = shlex.split(run[0])[1:] + ["--cache", str(cache), "--quiet"]
    env = {**os.environ, "PYTHONPATH": str(REPO)}
    proc = subprocess.run([sys.executable, "-m", "piecegrid", *argv], capture_output=True, text=True, cwd=tmp_path,
                          env=env, timeout=1800)
    assert proc.returncode == 0, proc.stderr
    lib = out / "piecegrid_tt_extracted_5x5_log_log.lib"
    assert lib.is_file() and f"wrote {lib}" in proc.stdout, proc.stdout
    assert "Magic-extracted (C only) and LVS-checked" in lib.read_text().split("cell (")[0]
    sta = subprocess.run(["bash", "-c", run[1]], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    text = sta.stdout + sta.stderr
    assert sta.returncode == 0, text
    assert "Warning" not in text and "Error" not in text, text
    assert "Cell sky130_fd_sc_hd__inv_1" in text and "Library piecegrid_tt_extracted_5x5_log_log" in text, text
    assert re.search(r"A -> Y\s+combinational", text), text
