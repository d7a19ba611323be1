"""The register of targets (targets.toml beside this file): every limit piecegrid is held to, stated once.

The code takes its limits from here (compare.RELEASE_TOLERANCE, proofs.paths.TOLERANCE, the shipped-median
bounds, the power tolerance), so a limit cannot differ between the gate, its report and its test.
"""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .errors import PiecegridError

REGISTER = Path(__file__).resolve().parent / "targets.toml"


@dataclass(frozen=True)
class Limit:
    name: str
    source: str            # "mission" or "project (issue N)"
    text: str              # the words that set it
    value: float
    unit: str              # "fraction" or "min"
    what: str


def _line_of(text: str, needle: str) -> int:
    for k, ln in enumerate(text.splitlines(), 1):
        if needle in ln:
            return k
    return 1


def read(path: Path = REGISTER) -> dict:
    """The register as data, checked: one line naming the file (and line) on anything missing or garbled."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PiecegridError(f"{path}: the register of targets is missing") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise PiecegridError(f"{path}: cannot read the register of targets ({exc})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as exc:
        raise PiecegridError(f"{path}: {exc}") from None
    limits = data.get("limit")
    if not isinstance(limits, dict) or not limits:
        raise PiecegridError(f"{path}:1: no [limit.*] table")
    for name, d in limits.items():
        where = f"{path}:{_line_of(text, f'[limit.{name}]')}"
        if not isinstance(d, dict):
            raise PiecegridError(f"{where}: limit.{name} is not a table")
        for k in ("source", "text", "unit", "what"):
            if not isinstance(d.get(k), str) or not d[k].strip():
                raise PiecegridError(f"{where}: limit.{name} wants '{k}' (text)")
        v = d.get("value")
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
            raise PiecegridError(f"{where}: limit.{name} 'value' must be a positive number")
    m = data.get("mission")
    if not isinstance(m, dict):
        raise PiecegridError(f"{path}:1: no [mission] table")
    for k in ("cells", "corners", "netlists", "kits", "faults"):
        if not isinstance(m.get(k), list) or not all(isinstance(x, str) and x for x in m[k]):
            raise PiecegridError(f"{path}:{_line_of(text, '[mission]')}: mission.{k} wants a list of names")
    for kind, keys in (("feature", ("what", "measured", "run")), ("miss", ("id", "test", "what", "limit", "measured", "run")),
                       ("change", ("commit", "date", "what")), ("legacy", ("file", "commit", "date", "command"))):
        rows = data.get(kind, [])
        if not isinstance(rows, list):
            raise PiecegridError(f"{path}: '{kind}' must be an array of tables ([[{kind}]])")
        for k, row in enumerate(rows):
            line = _nth_line(text, f"[[{kind}]]", k)
            for key in keys:
                if not isinstance(row.get(key), str) or not row[key].strip():
                    raise PiecegridError(f"{path}:{line}: [[{kind}]] wants '{key}' (text)")
    for k, row in enumerate(data.get("change", [])):
        globs = row.get("reports", ["*"])
        if not isinstance(globs, list) or not globs or not all(isinstance(g, str) and g for g in globs):
            raise PiecegridError(f"{path}:{_nth_line(text, '[[change]]', k)}: [[change]] 'reports' wants a list of "
                                 f"report names or patterns (default: every report)")
    for row in data.get("miss", []):
        if row["limit"] not in limits:
            raise PiecegridError(f"{path}:{_line_of(text, row['id'])}: miss {row['id']} names limit "
                                 f"'{row['limit']}', not in [limit.*]")
    return data


def _nth_line(text: str, needle: str, n: int) -> int:
    seen = -1
    for k, ln in enumerate(text.splitlines(), 1):
        if ln.strip() == needle:
            seen += 1
            if seen == n:
                return k
    return 1


@lru_cache(maxsize=None)
def _register() -> dict:
    return read(REGISTER)


def limits() -> dict[str, Limit]:
    return {name: Limit(name, d["source"], d["text"], float(d["value"]), d["unit"], d["what"])
            for name, d in _register()["limit"].items()}


def limit(name: str) -> float:
    try:
        return limits()[name].value
    except KeyError:
        raise PiecegridError(f"{REGISTER}: no limit '{name}'") from None


def shipped_median(kind: str) -> float:
    """The mission's bound on the shipped tables' median for a netlist kind (plain or extracted)."""
    return limit(f"shipped_median_{kind}")


def mission() -> dict:
    return _register()["mission"]
