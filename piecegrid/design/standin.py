"""Stand-ins for the cells of a design that piecegrid does not characterise yet (flip-flops).

A design cannot be timed with a cell missing, so those cells (only those) are cut out of the kit's
shipped Liberty into a library of their own, written in build/ beside the design's results and
named as what it is. Its numbers are the kit's, not piecegrid's: the comparison report lists every
stand-in cell, and both timing runs (shipped and piecegrid) read the same stand-ins, so the two
differ only in the cells piecegrid characterised. When piecegrid characterises a cell, it leaves
this list by itself: the stand-ins are whatever the design uses and piecegrid's library lacks.
"""

from __future__ import annotations

import re
from pathlib import Path

from .. import kit
from ..header import header_text
from ..liberty.reader import cut_cell
from ..liberty.writer import write_atomic

NAME = "kit_standin"


def missing_cells(used: set[str], liberty: Path) -> list[str]:
    """Cells of `used` that `liberty` (piecegrid's) does not hold, except cells without timing."""
    have = set(re.findall(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', Path(liberty).read_text(), re.M))
    return sorted(c for c in used if c not in have and not kit.is_untimed(kit.lef_macro(c)))


def write(cells: list[str], corner: str, path: Path) -> Path:
    """The kit's shipped Liberty groups of `cells`, behind its own header, as library kit_standin."""
    shipped = kit.shipped_liberty(corner)
    head = header_text(shipped).rstrip()
    head = re.sub(r'^(\s*library\s*\()\s*"?[^")]*"?\s*\)', rf'\1"{NAME}")', head, count=1, flags=re.M)
    body = "".join(cut_cell(shipped.read_text(), kit.full_name(c)) for c in cells)
    note = (f"/* {NAME}: the kit's shipped {shipped.name} groups of {len(cells)} cells piecegrid does not "
            f"characterise yet ({', '.join(kit.short_name(c) for c in cells)}); the kit's numbers, not piecegrid's */\n")
    return write_atomic(Path(path), note + head[:-1] + body + "\n}\n")
