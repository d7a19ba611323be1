"""Yosys/ABC must map small designs with every Liberty piecegrid writes."""

from __future__ import annotations

import re
import shutil
from pathlib import Path

from .. import templates
from ..errors import PiecegridError
from .tools import run_script

HERE = Path(__file__).parent
DESIGNS = {"adder4": HERE / "designs" / "adder4.v", "muxtree": HERE / "designs" / "muxtree.v"}


def map_design(liberty: Path, top: str) -> dict[str, int]:
    """Cells used by the mapped design; raises on a Yosys error or an unmapped generic gate."""
    liberty = Path(liberty).resolve()
    script = templates.fill(HERE / "map.ys", design=DESIGNS[top], liberty=liberty, top=top, stat="stat.txt")
    code, out, folder = run_script("yosys", ["-q", "-s"], "map.ys", script)
    stat = (folder / "stat.txt").read_text() if (folder / "stat.txt").exists() else ""
    shutil.rmtree(folder, ignore_errors=True)
    err = [ln for ln in out.splitlines() if "ERROR" in ln]
    if code != 0 or err:
        raise PiecegridError(f"Yosys mapping {top} with {liberty.name}: {(err or out.strip().splitlines() or ['failed'])[0]}")
    cells = {m.group(2): int(m.group(1)) for m in re.finditer(r"^\s+(\d+)\s+[\d.]*\s*(\S+)\s*$", stat, re.M)}
    cells.pop("cells", None)     # the total line
    generic = [c for c in cells if c.startswith("$_")]
    if generic:
        raise PiecegridError(f"Yosys mapping {top} with {liberty.name}: unmapped generic gates {generic}")
    if not cells:
        raise PiecegridError(f"Yosys mapping {top} with {liberty.name}: no cells in the statistics:\n{stat}")
    return cells
