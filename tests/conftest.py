"""Shared, session-wide fixtures: one fresh ngspice characterisation of the CI sample.

The sample (clkinv_8, nand2_1, fa_1 and buf_1 on a 5x5 log/log grid) is simulated
afresh in every test session, into a cache that starts empty, so CI always
checks ngspice results of this very commit.
"""

from __future__ import annotations

import os
from pathlib import Path

import pytest

from piecegrid.cache import Cache
from piecegrid.characterize import Characterizer
from piecegrid.grid import Grid
from piecegrid.library import write_grid
from piecegrid.runner import Runner

SAMPLE_CELLS = ["clkinv_8", "nand2_1", "fa_1", "buf_1"]
SAMPLE_GRID = Grid(5, "log", "log")
REPO = Path(__file__).resolve().parent.parent
SHARED = REPO.parent / "shared"


@pytest.fixture(scope="session")
def sample_cache(tmp_path_factory) -> Cache:
    return Cache(tmp_path_factory.mktemp("cache") / "results.sqlite")


@pytest.fixture(scope="session")
def sample(sample_cache, tmp_path_factory):
    """(characterizer, tables of SAMPLE_GRID, written Liberty path), from fresh ngspice runs."""
    runner = Runner(sample_cache, jobs=os.cpu_count(), progress=True)
    ch = Characterizer(SAMPLE_CELLS, "tt", runner)
    ch.characterize()
    tables = ch.tables([SAMPLE_GRID])[SAMPLE_GRID]
    out = tmp_path_factory.mktemp("liberty")
    path = write_grid(ch, SAMPLE_GRID, tables, out)
    return ch, tables, path
