"""OpenSTA (`sta`) must read every Liberty piecegrid writes with no error and no warning."""

from __future__ import annotations

import re
import shutil
from pathlib import Path

from .. import templates
from ..errors import PiecegridError
from .tools import run_script

HERE = Path(__file__).parent


def complaints(output: str) -> list[str]:
    return [ln.strip() for ln in output.splitlines()
            if ln.lstrip().startswith(("Warning", "Error")) or " Warning:" in ln or " Error:" in ln]


def cell_counts(output: str) -> dict[str, int]:
    """Library name -> cells OpenSTA holds in it, from read_liberty.tcl's PIECEGRID_CELLS lines."""
    return {m.group(2): int(m.group(1)) for m in re.finditer(r"^PIECEGRID_CELLS (\d+) (.*)$", output, re.M)}


def read_liberties(paths: list[Path]) -> str:
    """Raises naming the file and the first complaint; returns sta's output when clean.

    One OpenSTA process a file: read together, OpenSTA compares the cells of different
    libraries as corners of one another (Warning 1111 where their timing groups differ),
    which says nothing about each file on its own.
    """
    outs = []
    for p in [Path(p).resolve() for p in paths]:
        script = templates.fill(HERE / "read_liberty.tcl", libraries="{" + str(p) + "}")
        code, out, folder = run_script("sta", ["-no_init", "-no_splash", "-exit"], "read_liberty.tcl", script)
        shutil.rmtree(folder, ignore_errors=True)
        bad = complaints(out)
        if code != 0 or bad or "PIECEGRID_STA_DONE" not in out:
            first = bad[0] if bad else (out.strip().splitlines() or ["no output"])[-1]
            raise PiecegridError(f"OpenSTA on {p.name}: {first}")
        outs.append(out)
    return "".join(outs)
