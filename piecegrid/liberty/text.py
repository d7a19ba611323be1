"""Groups in Liberty text found by brace matching (for cutting cells out of a library)."""

from __future__ import annotations

import re

from ..errors import PiecegridError


def group_end(text: str, open_brace: int) -> int:
    """Index just past the brace that closes the one at open_brace."""
    depth = 0
    for i in range(open_brace, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return i + 1
    raise PiecegridError("unbalanced braces")


def find_group(text: str, head: str, start: int = 0, end: int | None = None) -> tuple[int, int]:
    """(start, end) of the first group whose head matches the regular expression `head`."""
    m = re.compile(head).search(text, start, len(text) if end is None else end)
    if not m:
        raise PiecegridError(f"no group matching {head}")
    return m.start(), group_end(text, text.index("{", m.start()))


CELL_HEAD = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.M)


def cell_heads(text: str) -> list[tuple[int, str]]:
    """(position, name) of every cell group head, in file order."""
    return [(m.start(), m.group(1)) for m in CELL_HEAD.finditer(text)]


def cell_names(text: str) -> list[str]:
    """Names of the cell groups, in file order."""
    return [n for _, n in cell_heads(text)]


def owner(heads: list[tuple[int, str]], at: int) -> str | None:
    """The name of the last head before position `at` (the group a flat attribute belongs to)."""
    return next((n for pos, n in reversed(heads) if pos < at), None)
