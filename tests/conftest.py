"""Shared, session-wide fixtures: one fresh ngspice characterisation of the CI sample.

The sample (clkinv_8, nand2_1, fa_1 and buf_1 on a 5x5 log/log grid) is simulated
afresh in every test session, into a cache that starts empty, so CI always
checks ngspice results of this very commit.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np
import pytest

from piecegrid import kit
from piecegrid.cache import Cache
from piecegrid.characterize import Characterizer
from piecegrid.grid import Grid
from piecegrid.library import write_grid
from piecegrid.liberty.reader import shipped_cell
from piecegrid.runner import Runner, cores

SAMPLE_CELLS = ["clkinv_8", "nand2_1", "fa_1", "buf_1"]
SAMPLE_GRID = Grid(5, "log", "log")
REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:          # tests.faults and tests.reference: the tests' own modules
    sys.path.insert(0, str(REPO))
SHARED = REPO.parent / "shared"


@pytest.fixture(scope="session")
def sample_cache(tmp_path_factory) -> Cache:
    # PIECEGRID_TEST_CACHE (a folder) keeps results between local runs; CI leaves it unset: fresh runs
    keep = os.environ.get("PIECEGRID_TEST_CACHE")
    folder = Path(keep) if keep else tmp_path_factory.mktemp("cache")
    return Cache(folder / "results.sqlite")


@pytest.fixture(scope="session")
def sample(sample_cache, tmp_path_factory):
    """(characterizer, tables of SAMPLE_GRID, written Liberty path), from fresh ngspice runs."""
    runner = Runner(sample_cache, jobs=cores(), progress=True)
    ch = Characterizer(SAMPLE_CELLS, "tt", runner)
    ch.characterize()
    tables = ch.tables([SAMPLE_GRID])[SAMPLE_GRID]
    out = tmp_path_factory.mktemp("liberty")
    path = write_grid(ch, SAMPLE_GRID, tables, out)
    return ch, tables, path


# four arcs (nand2_1 both, so a planted fault can be shown to stay on its own arc); buf_1 and clkinv_8 are there also because ABC maps only with a buffer, an inverter and a 2-input gate
STUDY_CELLS = ["nand2_1", "buf_1", "clkinv_8"]
STUDY_ARCS = {("sky130_fd_sc_hd__nand2_1", "A"), ("sky130_fd_sc_hd__nand2_1", "B"), ("sky130_fd_sc_hd__buf_1", "A"),
              ("sky130_fd_sc_hd__clkinv_8", "A")}


def study_grids():
    # one grid per size, plus the four spacings of the largest size: together the dense run that
    # index placement starts from (the release certification runs it anyway; here the study shares it)
    return [Grid(5, "log", "log"), Grid(7, "log", "log")] + [
        Grid(9, a, b) for a in ("log", "uniform") for b in ("log", "uniform")]


@pytest.fixture(scope="session")
def study_sample(sample_cache, tmp_path_factory):
    """The interpolation-loss study and the certified release on the CI sample (four arcs), from fresh ngspice runs."""
    from piecegrid.study import run_study
    out = tmp_path_factory.mktemp("study")
    runner = Runner(sample_cache, jobs=cores(), progress=True)
    r = run_study(STUDY_CELLS, "tt", study_grids(), runner, out, keep=lambda a: (a.cell, a.pin) in STUDY_ARCS,
                  reference_dir=SHARED / "reference")
    return {"out": out, "ch": r.ch, "tables": r.tables, "blocks": r.blocks, "release": r.release, "paths": r.paths,
            "proofs": r.proofs, "certifier": r.certifier, "summary": r.summary, "result": r}


FIGURES: list[str] = []


@pytest.fixture(scope="session")
def figures() -> list[str]:
    """Lines a test wants printed at the end of the run (the figures a proof measured)."""
    return FIGURES


def pytest_terminal_summary(terminalreporter):
    if FIGURES:
        terminalreporter.section("piecegrid figures")
        for line in FIGURES:
            terminalreporter.write_line(line)


# ss and ff: one cell (buf_1, one arc), the study and its certified release at each corner
CORNER_CELLS = ["buf_1"]
_CORNERS: dict = {}


def corner_study(corner: str, cache: Cache, tmp_path_factory, path_specs) -> dict:
    """The study of CORNER_CELLS at `corner` from fresh ngspice runs, run once a session per corner."""
    if corner not in _CORNERS:
        from piecegrid.study import run_study
        out = tmp_path_factory.mktemp(f"study_{corner}")
        runner = Runner(cache, jobs=cores(), progress=True)
        r = run_study(CORNER_CELLS, corner, study_grids(), runner, out, reference_dir=None, path_specs=path_specs)
        _CORNERS[corner] = {"corner": corner, "out": out, "ch": r.ch, "blocks": r.blocks, "release": r.release,
                            "proofs": r.proofs, "record": r.record, "result": r}
    return _CORNERS[corner]


# ------------------------------------------------------------------ flip-flops (Magic-extracted), shared by
# tests/test_sequential*.py and the extracted library's shipped bound in tests/test_extract.py
FLOP = "sky130_fd_sc_hd__dfxtp_1"
GRID = Grid(3, "log", "log")             # CLK->Q of dfxtp_1


def shipped_constraint_index() -> list[float]:
    cell = shipped_cell(kit.shipped_liberty("tt"), FLOP)
    tg = next(t for t in cell.timing if t.out == "D" and t.timing_type == "setup_rising")
    tab = tg.tables["rise_constraint"]
    assert np.allclose(tab.index_1, tab.index_2)
    return [float(x) for x in tab.index_1]


# the flop, and the cells ABC needs to map the counter's logic (a buffer, an inverter, a 2-input gate)
CELLS = ["dfxtp_1", "nand2_1", "clkinv_8", "buf_1"]


@pytest.fixture(scope="session")
def flop(sample_cache, tmp_path_factory):
    """(characterizer, FlopData, extracted netlist, the library's Liberty, runner), from fresh runs."""
    from piecegrid.extract import LIBRARY_METHOD, extract_library
    from piecegrid.library import write_grid
    from piecegrid.sequential.flop import characterize
    out = tmp_path_factory.mktemp("sequential")
    netlist = extract_library(CELLS, LIBRARY_METHOD, out / "extracted")
    runner = Runner(sample_cache, jobs=cores(), progress=True)
    ch = Characterizer(CELLS, "tt", runner, netlist, kind="extracted")
    ch.characterize()
    tables = ch.tables([GRID])[GRID]
    characterize(ch.flops, runner, GRID, constraint_index=shipped_constraint_index())
    path = write_grid(ch, GRID, tables, out)
    return ch, ch.flops[FLOP], netlist, path, runner


CELL_ASYNC = "sky130_fd_sc_hd__dfrtp_1"
GRID_ASYNC = Grid(2, "log", "log")
CONSTRAINT_INDEX = [0.01, 1.5]


@pytest.fixture(scope="session")
def clear_flop(sample_cache, tmp_path_factory):
    from piecegrid.extract import LIBRARY_METHOD, extract_library
    from piecegrid.library import write_grid
    from piecegrid.sequential.flop import characterize
    out = tmp_path_factory.mktemp("sequential_async")
    netlist = extract_library(["dfrtp_1"], LIBRARY_METHOD, out / "extracted")
    runner = Runner(sample_cache, jobs=cores(), progress=True)
    ch = Characterizer(["dfrtp_1"], "tt", runner, netlist, kind="extracted")
    characterize(ch.flops, runner, GRID_ASYNC, constraint_index=CONSTRAINT_INDEX)
    return ch, ch.flops[CELL_ASYNC], write_grid(ch, GRID_ASYNC, [], out), runner




# ------------------------------------------------------------------ listed misses
# A self-made test case that fails stays in, marked @pytest.mark.listed_miss("<id>") with a [[miss]] row of that
# id in piecegrid/targets.toml (which `piecegrid unmet` prints). It runs every time; an assertion failure is
# reported as xfail and does not fail CI; any other exception (a crash, a tool that cannot run) fails it; and
# if it passes, strict xfail fails the run until the marker and its row go.

def pytest_configure(config):
    config.addinivalue_line("markers", "listed_miss(id): a failing self-made test case listed in "
                                       "piecegrid/targets.toml [[miss]]; runs, and its assertion failure does not fail CI")


def pytest_collection_modifyitems(config, items):
    from piecegrid import targets
    misses = {m["id"]: m for m in targets.read().get("miss", [])}
    for item in items:
        for mark in item.iter_markers("listed_miss"):
            if len(mark.args) != 1 or mark.args[0] not in misses:
                raise pytest.UsageError(f"{item.nodeid}: listed_miss {mark.args}: no [[miss]] row with that id in "
                                        f"piecegrid/targets.toml")
            m = misses[mark.args[0]]
            item.add_marker(pytest.mark.xfail(strict=True, raises=AssertionError,
                                              reason=f"listed miss '{m['id']}': {m['what']}; measured {m['measured']}"))


# ------------------------------------------------------------------ piecegrid verify on the CI sample and flop
# One Verifier a session for each: its runs are those of the fixtures above (the same decks, so the cache serves
# them), and each distinct point is run once however many libraries (planted copies) it checks.

@pytest.fixture(scope="session")
def sample_verifier(sample, sample_cache):
    from piecegrid.verify import Verifier
    return Verifier(SAMPLE_CELLS, "tt", Runner(sample_cache, jobs=cores(), progress=False))


@pytest.fixture(scope="session")
def sample_verified(sample, sample_verifier):
    """`piecegrid verify` of the sample's own library at its index points (the unplanted, unpatched library)."""
    return sample_verifier.check(sample[2], "index")


@pytest.fixture(scope="session")
def flop_verifier(flop, sample_cache):
    from piecegrid.verify import Verifier
    return Verifier([FLOP], "tt", Runner(sample_cache, jobs=cores(), progress=False), flop[2], kind="extracted")


@pytest.fixture(scope="session")
def flop_verified(flop, flop_verifier):
    return flop_verifier.check(flop[3], "index")
