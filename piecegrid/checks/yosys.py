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


def why_unmappable(liberty: Path, parsed=None) -> str | None:
    """ABC maps only with a buffer, an inverter and a 2-input gate (seen here); say what is missing, or None.

    parsed: (library group, cells) of `liberty` if already read.
    """
    from ..liberty.reader import read_library
    lib, cells = parsed or read_library(liberty)
    model = str(lib.get("delay_model", "table_lookup")).strip('"')
    if model != "table_lookup":
        return f"a table_lookup delay model (it is {model}; ABC reads delays only from tables)"
    from ..logic import evaluate
    found = {"a buffer": False, "an inverter": False, "a 2-input gate": False}
    for c in cells.values():
        ins = [p for p, a in c.pins.items() if a["direction"] == "input"]
        outs = [a for a in c.pins.values() if a["direction"] == "output"]
        if len(outs) != 1 or not outs[0]["function"]:
            continue
        if len(ins) == 1:
            col = [evaluate(outs[0]["function"], {ins[0]: v}) for v in (0, 1)]
            found["a buffer"] |= col == [0, 1]
            found["an inverter"] |= col == [1, 0]
        found["a 2-input gate"] |= len(ins) == 2
    missing = [w for w, ok in found.items() if not ok]
    return " and ".join(missing) if missing else None


def _yosys(template: str, what: str, **values) -> str:
    """Run a Yosys script template whose `stat` placeholder names its report; the report's text."""
    script = templates.fill(HERE / template, stat="report.txt", **values)
    code, out, folder = run_script("yosys", ["-q", "-s"], template, script)
    try:
        report = (folder / "report.txt").read_text() if (folder / "report.txt").exists() else ""
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    err = [ln for ln in out.splitlines() if "ERROR" in ln]
    if code != 0 or err:
        raise PiecegridError(f"Yosys {what}: {(err or out.strip().splitlines() or ['failed'])[0]}")
    return report


def read_only(liberty: Path) -> int:
    """Yosys reads the library (read_liberty -lib): the number of cell types it says it imported."""
    liberty = Path(liberty).resolve()
    log = _yosys("read.ys", f"reading {liberty.name}", liberty=liberty)
    m = re.search(r"Imported (\d+) cell types", log)
    if not m:
        first = (log.strip().splitlines() or ["nothing"])[-1]
        raise PiecegridError(f"Yosys reading {liberty.name}: no 'Imported N cell types' in its log ({first})")
    return int(m.group(1))


def map_design(liberty: Path, top: str) -> dict[str, int]:
    """Cells used by the mapped design; raises on a Yosys error or an unmapped generic gate."""
    liberty = Path(liberty).resolve()
    stat = _yosys("map.ys", f"mapping {top} with {liberty.name}", design=DESIGNS[top], liberty=liberty, top=top)
    cells = {m.group(2): int(m.group(1)) for m in re.finditer(r"^\s+(\d+)\s+[\d.]*\s*(\S+)\s*$", stat, re.M)}
    cells.pop("cells", None)     # the total line
    generic = [c for c in cells if c.startswith("$_")]
    if generic:
        raise PiecegridError(f"Yosys mapping {top} with {liberty.name}: unmapped generic gates {generic}")
    if not cells:
        raise PiecegridError(f"Yosys mapping {top} with {liberty.name}: no cells in the statistics:\n{stat}")
    return cells
