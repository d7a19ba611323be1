"""The parts of a SPEF file (IEEE 1481) a path deck needs: each net's connections, capacitors, resistors.

Names come back as OpenSTA prints them: the name map applied, escapes removed
(`dpath\\.a_reg\\.out\\[0\\]` -> `dpath.a_reg.out[0]`), an instance pin as `inst/pin`,
an internal node as `net:3`. Values in pF and ohm (the file's *C_UNIT and *R_UNIT applied).
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import PiecegridError

_CAP = {"FF": 1e-3, "PF": 1.0, "NF": 1e3}
_RES = {"OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}


@dataclass
class Net:
    name: str
    total: float                                     # pF, as the file states it
    conns: list = field(default_factory=list)        # (node, direction I/O/B, cell from *D or "", is a port)
    caps: list = field(default_factory=list)         # (node, other node or None for ground, pF)
    res: list = field(default_factory=list)          # (node, node, ohm)

    @property
    def driver(self) -> str | None:
        """The pin that drives the net: an instance output, or an input port."""
        return next((n for n, d, _, port in self.conns if d == ("I" if port else "O")), None)


@dataclass
class Spef:
    nets: dict                                        # name -> Net
    divider: str = "/"
    delimiter: str = ":"

    def driven_by(self, pin: str) -> Net:
        for n in self.nets.values():
            if n.driver == pin:
                return n
        raise PiecegridError(f"SPEF: no net is driven by {pin}")


def unescape(name: str) -> str:
    return re.sub(r"\\(.)", r"\1", name)


def read(path: Path) -> Spef:
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise PiecegridError(f"cannot read SPEF {path}: {exc.strerror}") from None
    names: dict[str, str] = {}
    cunit, runit = 1.0, 1.0
    divider, delimiter = "/", ":"
    nets: dict[str, Net] = {}
    net, section = None, None

    def name(tok: str) -> str:
        # *12 (mapped), *12:A (a pin: inst/A), *1:44 (node 44 of net *1), or a plain name; \ escapes
        m = re.match(r"((?:[^\\" + re.escape(delimiter) + r"]|\\.)+)(?:" + re.escape(delimiter) + r"(\S+))?$", tok)
        if not m:
            raise ValueError(tok)
        head, tail = m.group(1), m.group(2)
        if head.startswith("*"):
            head = names[head]
        head = unescape(head)
        if tail is None:
            return head
        return f"{head}:{tail}" if tail.isdigit() else f"{head}/{tail}"

    for no, raw in enumerate(lines, 1):
        w = raw.split()
        if not w or raw.startswith("//"):
            continue
        key = w[0]
        try:
            if key == "*DIVIDER":
                divider = w[1]
            elif key == "*DELIMITER":
                delimiter = w[1]
            elif key == "*C_UNIT":
                cunit = float(w[1]) * _CAP[w[2].upper()]
            elif key == "*R_UNIT":
                runit = float(w[1]) * _RES[w[2].upper()]
            elif key == "*NAME_MAP":
                section = "map"
            elif key == "*PORTS":
                section = "ports"
            elif key == "*D_NET":
                net = Net(name(w[1]), float(w[2]) * cunit)
                nets[net.name] = net
                section = None
            elif key in ("*CONN", "*CAP", "*RES"):
                if net is None:
                    raise PiecegridError(f"SPEF {path}:{no}: {key} outside a *D_NET")
                section = key
            elif key == "*END":
                net, section = None, None
            elif section == "map" and key.startswith("*") and len(w) == 2:
                names[key] = w[1]
            elif section == "*CONN" and key in ("*I", "*P"):
                cell = w[w.index("*D") + 1] if "*D" in w else ""
                net.conns.append((name(w[1]), w[2], cell, key == "*P"))
            elif section == "*CAP" and len(w) == 3:
                net.caps.append((name(w[1]), None, float(w[2]) * cunit))
            elif section == "*CAP" and len(w) == 4:
                net.caps.append((name(w[1]), name(w[2]), float(w[3]) * cunit))
            elif section == "*RES" and len(w) == 4:
                net.res.append((name(w[1]), name(w[2]), float(w[3]) * runit))
            elif key.startswith("*") and section in ("*CONN", "*CAP", "*RES"):
                raise PiecegridError(f"SPEF {path}:{no}: unexpected '{key}' in {section}")
        except (IndexError, ValueError, KeyError):
            raise PiecegridError(f"SPEF {path}:{no}: cannot read '{raw.strip()}'") from None
    if not nets:
        raise PiecegridError(f"SPEF {path}: no *D_NET")
    return Spef(nets, divider, delimiter)
