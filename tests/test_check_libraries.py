"""`piecegrid check` over several libraries (piecegrid.cli.check_libraries), one of them bad among good ones: the
error names that file alone (issue 22: one item failing among many)."""

from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from piecegrid.cli import check_libraries
from piecegrid.errors import PiecegridError

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("bad_at", [0, 1, 2])
@pytest.mark.parametrize("fault", ["a cell given twice", "a timing group of an unknown pin"])
def test_one_library_of_three_failing_is_named_alone(tmp_path, bad_at, fault):
    """Three libraries (tt, ss, ff copies of tests/cases/two_cells.lib); one of them holds a cell twice
    (tests/cases/duplicate_cell.lib: OpenSTA reads 2 cells of 3 groups) or times inv's Y from a pin it does not
    have (related_pin "Z": OpenSTA complains); the check stops on that file and names it, and every file before it
    passed."""
    names = ["piecegrid_tt.lib", "piecegrid_ss.lib", "piecegrid_ff.lib"]
    paths = []
    for k, name in enumerate(names):
        p = tmp_path / name
        if k == bad_at:
            if fault == "a cell given twice":
                shutil.copy(CASES / "duplicate_cell.lib", p)
            else:
                text = (CASES / "two_cells.lib").read_text()
                assert text.count('related_pin : "A";') >= 2
                p.write_text(text.replace('related_pin : "A";', 'related_pin : "Z";', 1))
        else:
            shutil.copy(CASES / "two_cells.lib", p)
        paths.append(p)
    lines: list[str] = []
    with pytest.raises(PiecegridError) as exc:
        check_libraries(paths, log=lines.append)
    message = str(exc.value)
    assert names[bad_at] in message and not any(n in message for n in names if n != names[bad_at])
    read = [ln for ln in lines if ln.startswith("OpenSTA read")]
    assert [re.search(r"read (\S+):", ln).group(1) for ln in read] == names[:bad_at]
