"""The default job (`make study`): the cell set at one corner on every grid, checked and reported."""

from __future__ import annotations

import time
from pathlib import Path

from .characterize import Characterizer
from .library import measured_record, write_grid, write_record
from .report import characterization_report


def run_study(cells, corner, grids, runner, out: Path, netlist=None, header_liberty=None, log=print):
    t0 = time.monotonic()
    out = Path(out)
    ch = Characterizer(cells, corner, runner, netlist, header_liberty)
    ch.characterize()
    tables = ch.tables(grids)
    paths = [write_grid(ch, g, tables[g], out / "liberty") for g in grids]
    for p in paths:
        log(f"wrote {p}")
    from .cli import check_libraries
    check_libraries(paths, log)
    record = measured_record(ch, tables)
    record["wall_time_s"] = round(time.monotonic() - t0, 1)
    write_record(out / "measured.json", record)
    report = characterization_report(record, ch)
    from .liberty.writer import write_atomic
    write_atomic(out / "characterization.md", report)
    log(f"wrote {out / 'characterization.md'}")
    return ch, tables, paths
