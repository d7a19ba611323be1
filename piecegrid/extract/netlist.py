"""Magic's ext2spice output, read and rewritten for the characteriser.

What is done to a netlist Magic wrote (see the package docstring for why):
  * the .subckt line is rewritten to the kit's plain port order (the same names, checked);
  * device model names are mapped to the ones the plain netlist uses;
  * with R (method "rc"), each resistor net's capacitance to substrate is scaled so that the
    net's total capacitance equals the C-only extraction of the same layout (Magic's R flow
    keeps the coupling capacitors and also puts the net's whole capacitance to substrate);
  * checks that need no LVS tool: the R flow's devices, with every resistor-split node
    folded back to its net, are the C-only devices, and every net's resistor network is
    connected and touches no other net.

Magic writes W/L/AD/PD in microns with no unit (`w=1 l=0.15`, because the kit's
magicrc sets `ext2spice scale off`); the deck's `.option scale=1e-6` makes that 1 um,
the same as the plain netlist's `w=1e+06u`. Capacitors are absolute values (`0.0379f`)
and resistors ohms: `.option scale` does not touch either.
"""

from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass, field

from ..errors import PiecegridError

# names Magic's other extraction styles give to the devices the plain netlist calls otherwise
MODEL_ALIASES = {
    "nshort": "sky130_fd_pr__nfet_01v8",
    "pshort": "sky130_fd_pr__pfet_01v8",
    "phighvt": "sky130_fd_pr__pfet_01v8_hvt",
    "nlowvt": "sky130_fd_pr__nfet_01v8_lvt",
    "plowvt": "sky130_fd_pr__pfet_01v8_lvt",
}

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
_SPLIT_NODE = re.compile(r"^(.*)\.([tn])(\d+)$")      # a node of a resistor network: NET.t3, NET.n0


def number(text: str) -> float:
    """A SPICE number with its scale suffix (0.0379f, 650000u, 1e+06u, 1.2meg)."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


@dataclass
class Element:
    kind: str                    # "x" (device or subckt), "c", "r"
    name: str
    nodes: list
    model: str = ""              # x: model or subckt name
    value: float = 0.0           # c: farads, r: ohms
    params: dict = field(default_factory=dict)    # x: name -> text, in the file's order
    comment: str = ""

    def line(self) -> str:
        if self.kind == "x":
            ps = " ".join(f"{k}={v}" for k, v in self.params.items())
            return f"{self.name} {' '.join(self.nodes)} {self.model}" + (f" {ps}" if ps else "")
        if self.kind == "c":
            return f"{self.name} {self.nodes[0]} {self.nodes[1]} {self.value * 1e15:.6g}f"
        # Magic's `$ **FLOATING` remarks are not written: netgen reads `$` as an element
        return f"{self.name} {self.nodes[0]} {self.nodes[1]} {self.value:.6g}"


@dataclass
class Netlist:
    cell: str
    ports: list
    elements: list
    head: list = field(default_factory=list)     # comment lines before .subckt

    def devices(self) -> list:
        return [e for e in self.elements if e.kind == "x"]

    def canonical(self) -> "Netlist":
        """Capacitors in a fixed order with their ends sorted, renamed C0, C1, ... (Magic writes coupling
        capacitors in a different order each run; a fixed text keeps the result cache's keys stable)."""
        caps = [e for e in self.elements if e.kind == "c"]
        for e in caps:
            e.nodes = sorted(e.nodes)
        caps.sort(key=lambda e: (e.nodes, e.value))
        for i, e in enumerate(caps):
            e.name = f"C{i}"
        self.elements = [e for e in self.elements if e.kind != "c"] + caps
        return self

    def text(self) -> str:
        lines = list(self.head) + [f".subckt {self.cell} {' '.join(self.ports)}"]
        lines += [e.line() for e in self.elements]
        return "\n".join(lines + [".ends"]) + "\n"


def parse(text: str, cell: str) -> Netlist:
    """The .subckt `cell` of a flat SPICE text (Magic's, or the kit's plain one)."""
    joined: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:]
        else:
            joined.append(raw)
    head, ports, elements, inside, found = [], None, [], False, False
    for line in joined:
        s = line.strip()
        if not s:
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            words = s.split()
            if len(words) > 1 and words[1] == cell:
                ports, inside, found = [w for w in words[2:] if "=" not in w], True, True
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside:
            if not found and s.startswith("*"):
                head.append(s)
            continue
        if s.startswith("*"):
            continue
        body, _, comment = s.partition("$")
        words = body.split()
        kind = words[0][0].lower()
        try:
            if kind == "x":
                plain = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                elements.append(Element("x", words[0], plain[:-1], model=plain[-1], params=params))
            elif kind in ("c", "r"):
                elements.append(Element(kind, words[0], words[1:3], value=number(words[3]),
                                        comment=comment.strip()))
            else:
                raise ValueError(f"element kind {kind!r} not expected")
        except (ValueError, IndexError) as exc:
            raise PiecegridError(f"{cell}: cannot read netlist line {s!r} ({exc})") from None
    if ports is None:
        raise PiecegridError(f"{cell}: no .subckt {cell} in the netlist Magic wrote")
    return Netlist(cell, ports, elements, head)


# ------------------------------------------------------------------ ports and models

def conform(net: Netlist, plain_ports, plain_models) -> Netlist:
    """Ports in the plain subckt's order (the same names, or refused), model names as the plain netlist's."""
    if sorted(net.ports) != sorted(plain_ports):
        raise PiecegridError(f"{net.cell}: extracted ports {' '.join(net.ports)} are not the plain netlist's "
                             f"{' '.join(plain_ports)}")
    for e in net.devices():
        model = MODEL_ALIASES.get(e.model, e.model)
        if model not in plain_models:
            raise PiecegridError(f"{net.cell}: extracted device {e.name} is a {e.model}, which the plain netlist "
                                 f"does not use ({', '.join(sorted(plain_models))})")
        e.model = model
    net.ports = list(plain_ports)
    return net


# ------------------------------------------------------------------ nets and capacitance

def nets_of(net: Netlist) -> set:
    return {n for e in net.elements for n in e.nodes} | set(net.ports)


def net_map(rc: Netlist, c_nets: set) -> dict:
    """Every node of the R netlist -> its net in the C-only netlist (A.t1 -> A, a_113_47.t0 -> a_113_47#)."""
    out = {}
    for node in nets_of(rc):
        if node in c_nets:
            out[node] = node
            continue
        m = _SPLIT_NODE.match(node)
        base = m.group(1) if m else node
        for cand in (base, base + "#"):
            if cand in c_nets:
                out[node] = cand
                break
        else:
            raise PiecegridError(f"{rc.cell}: node {node} of the R extraction has no net in the C-only extraction")
    return out


def cap_totals(net: Netlist, nmap: dict | None = None) -> dict:
    """Net -> total capacitance on it (F); a capacitor inside one net (both ends on it) is not counted."""
    nmap = nmap or {}
    tot: dict = {}
    for e in net.elements:
        if e.kind != "c":
            continue
        a, b = (nmap.get(n, n) for n in e.nodes)
        if a == b:
            continue
        tot[a] = tot.get(a, 0.0) + e.value
        tot[b] = tot.get(b, 0.0) + e.value
    return tot


def substrate_of(rc: Netlist, nmap: dict) -> str | None:
    """The net Magic hangs the resistor networks' capacitance on (its `**FLOATING` capacitors' other end)."""
    ends = Counter()
    for e in rc.elements:
        if e.kind == "c" and "FLOATING" in e.comment:
            ends[nmap[e.nodes[1]]] += 1
    return ends.most_common(1)[0][0] if ends else None


@dataclass
class NetCaps:
    """One net's total capacitance (fF) in the C-only extraction, Magic's R extraction, and after correction."""
    c_only: float
    rc_raw: float
    rc_corrected: float
    scale: float                 # factor applied to the net's capacitors to substrate (1: untouched)


def correct_rc(rc: Netlist, c_only: Netlist) -> dict:
    """Undo the R flow's double count in place; return net -> NetCaps.

    For every net split by resistors (other than the substrate net): its capacitors to the
    substrate net are scaled by k = (C-only total - coupling kept by the R flow) / (to substrate),
    so that its total capacitance is the C-only extraction's. Coupling capacitors stay as Magic
    wrote them (on the net's top node). A net whose coupling alone exceeds its C-only total
    would need k < 0: refused, it would mean the correction's premise is wrong for that layout.
    """
    c_nets = nets_of(c_only)
    nmap = net_map(rc, c_nets)
    want = cap_totals(c_only)
    raw = cap_totals(rc, nmap)
    sub = substrate_of(rc, nmap)
    split = {nmap[n] for n in nets_of(rc) if nmap[n] != n}
    split |= {nmap[n] for e in rc.elements if e.kind == "r" for n in e.nodes}
    report = {}
    if sub is not None:
        for n in sorted(split - {sub}):
            grounded = [e for e in rc.elements if e.kind == "c" and sorted(nmap[x] == n for x in e.nodes) == [False, True]
                        and sub in (nmap[e.nodes[0]], nmap[e.nodes[1]])]
            g = sum(e.value for e in grounded)
            coupling = raw.get(n, 0.0) - g
            target = want.get(n, 0.0)
            if g <= 0:
                k = 1.0
            else:
                k = (target - coupling) / g
                if k < -1e-9:
                    raise PiecegridError(f"{rc.cell}: net {n} keeps {coupling * 1e15:.4g} fF of coupling in the R "
                                         f"extraction, more than its C-only total {target * 1e15:.4g} fF")
                k = max(k, 0.0)
                for e in grounded:
                    e.value *= k
            report[n] = NetCaps(target * 1e15, raw.get(n, 0.0) * 1e15, 0.0, k)
    fixed = cap_totals(rc, nmap)
    for n in set(want) | set(fixed):
        r = report.setdefault(n, NetCaps(want.get(n, 0.0) * 1e15, raw.get(n, 0.0) * 1e15, 0.0, 1.0))
        r.rc_corrected = fixed.get(n, 0.0) * 1e15
    return report


def check_rc_structure(rc: Netlist, c_only: Netlist) -> None:
    """The R netlist's devices are the C-only netlist's once split nodes are folded back to their nets, and
    each net's resistors connect only its own nodes, all of them together."""
    nmap = net_map(rc, nets_of(c_only))

    def sig(e, m):
        return (e.model, tuple(m.get(n, n) for n in e.nodes), tuple(sorted(e.params.items())))
    got = Counter(sig(e, nmap) for e in rc.devices())
    want = Counter(sig(e, {}) for e in c_only.devices())
    if got != want:
        diff = (got - want) + (want - got)
        raise PiecegridError(f"{rc.cell}: the R extraction's devices differ from the C-only extraction's "
                             f"({len(diff)} differ, e.g. {next(iter(diff))})")
    parent = {n: n for n in nmap}

    def find(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n
    for e in rc.elements:
        if e.kind != "r":
            continue
        a, b = e.nodes
        if nmap[a] != nmap[b]:
            raise PiecegridError(f"{rc.cell}: resistor {e.name} joins nets {nmap[a]} and {nmap[b]}")
        parent[find(a)] = find(b)
    groups: dict = {}
    for n in nmap:
        groups.setdefault(nmap[n], set()).add(find(n))
    broken = sorted(n for n, roots in groups.items() if len(roots) > 1)
    if broken:
        raise PiecegridError(f"{rc.cell}: the resistor network of net(s) {', '.join(broken)} falls apart")
