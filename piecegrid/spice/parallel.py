"""Parallel identical transistors of a cell's subckt merged into one instance with a multiplier m.

The kit draws a strong cell as fingers: clkinv_8 is 12 pfets and 8 nfets, each pair of rails and
nodes the same, xnor2_4 is 40 devices of 10 kinds. ngspice evaluates every instance at every time
step, so a transient costs about in proportion to the device count; `m=N` on one instance gives
the same currents and charges as N instances side by side (BSIM4 scales by its multiplier), and
the step's cost falls with the count (clkinv_8, one 5 ns transient: 1.81 s -> 0.33 s user time,
every printed digit the same).

Identical means: the same gate, bulk and model, the same {drain, source} pair of nodes (either
orientation: the device is symmetric, so the drain-side parameters swap with the source-side
ones when the orientation does: ad/as, pd/ps, nrd/nrs, sa/sb) and every other parameter the same
text. A Magic extraction gives an end finger its own junction area: it stays apart from the
interior fingers. A device that already carries m or mult is left alone.

Only decks read the merged text; extraction, LVS and the netlists' own checks see the kit's.
"""

from __future__ import annotations

import re

SWAPPED = (("ad", "as"), ("pd", "ps"), ("nrd", "nrs"), ("sa", "sb"))
_MULTIPLIER = {"m", "mult"}
_DEVICE = re.compile(r"^\s*x", re.IGNORECASE)


def _split(line: str):
    """(name, d, g, s, b, model, params) of a 4-terminal subckt device line, or None for anything else."""
    words = line.split()
    if len(words) < 6 or not _DEVICE.match(line) or any("=" in w for w in words[1:6]):
        return None
    params = [w.split("=", 1) for w in words[6:]]
    if any(len(p) != 2 for p in params):
        return None
    return words[0], words[1], words[2], words[3], words[4], words[5], dict((k.lower(), v) for k, v in params)


def _key(d, g, s, b, model, params):
    """The same for every orientation of the same device: nodes with their side's parameters, sorted."""
    side_d = (d,) + tuple(params.get(a) for a, _ in SWAPPED)
    side_s = (s,) + tuple(params.get(b_) for _, b_ in SWAPPED)
    paired = {k for pair in SWAPPED for k in pair}
    rest = tuple(sorted((k, v) for k, v in params.items() if k not in paired))
    return (g, b, model.lower(), tuple(sorted((side_d, side_s), key=str)), rest)


def merge(text: str) -> tuple[str, int, int]:
    """(the subckt text with parallel identical devices merged, devices before, devices after).

    The first instance of each kind keeps its line and gains m=<count>; the others are dropped.
    Lines that are not 4-terminal devices (capacitors, resistors, .subckt/.ends) are kept as they are.
    """
    lines = text.splitlines()
    first: dict = {}          # key -> index of the line that stays
    count: dict = {}
    drop: set = set()
    devices = 0
    for i, line in enumerate(lines):
        parts = _split(line)
        if parts is None:
            continue
        devices += 1
        name, d, g, s, b, model, params = parts
        if _MULTIPLIER & set(params):
            continue
        k = _key(d, g, s, b, model, params)
        if k in first:
            count[k] += 1
            drop.add(i)
        else:
            first[k], count[k] = i, 1
    for k, i in first.items():
        if count[k] > 1:
            lines[i] = f"{lines[i].rstrip()} m={count[k]}"
    out = [line for i, line in enumerate(lines) if i not in drop]
    return "\n".join(out) + ("\n" if text.endswith("\n") else ""), devices, devices - len(drop)


def deck_text(text: str) -> str:
    """The subckt text the decks include (and their cache keys hold): merged."""
    return merge(text)[0]
