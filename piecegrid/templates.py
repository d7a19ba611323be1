"""Fill a template file (*.sp, *.tcl, *.ys) whose placeholders are written {{name}}.

Double braces leave SPICE's {expr} and Tcl's {list} alone. A placeholder left
unfilled, or a value given for none, is a bug in the caller, so it raises.
"""

from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from .errors import PiecegridError

_PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


@lru_cache(maxsize=None)
def read(path: Path) -> str:
    return Path(path).read_text()


def fill(path: Path, **values) -> str:
    text = read(Path(path))
    wanted = set(_PLACEHOLDER.findall(text))
    missing = wanted - set(values)
    unused = set(values) - wanted
    if missing or unused:
        raise PiecegridError(f"template {Path(path).name}: missing {sorted(missing)}, unused {sorted(unused)}")
    return _PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text)
