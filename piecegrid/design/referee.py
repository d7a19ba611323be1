"""SPICE as referee: one timed path of a routed design, rebuilt at transistor level and run in ngspice.

The deck (referee.sp) holds, for the path OpenSTA reports:
  * every cell of the path as the kit's subckt, its side inputs tied to the vector that sensitises the
    path's edge (from piecegrid's DC runs; where several do, the one whose timing group OpenSTA takes:
    the slowest at the stage's slew and load for a setup path, the fastest for a hold path);
  * every net of the path as SPEF gives it: resistors, capacitors to ground, coupling capacitors
    grounded at this net's end (no aggressor switches);
  * every other pin on those nets (side fanout, the endpoint) as the kit's subckt of its cell, its
    other inputs tied low, its outputs open;
  * the launch pin driven by a ramp with the slew OpenSTA reports there. A path that starts at a
    flip-flop starts at its clock pin: the flop is simulated (the kit's subckt), its clock driven by a
    ramp of the slew OpenSTA reports at that pin, after a first fast pulse that stores the value the
    measured edge replaces (D moves to the new value between the two); its other inputs are held where
    they let D in (an enable high, an active-low clear or preset released).
The 50 % crossing at every pin of the path is measured after the launch pin's (the clock pin's); the
arrival at the endpoint is compared with OpenSTA's (arrival at the endpoint minus arrival there).
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, templates
from ..errors import MeasurementError, PiecegridError
from ..logic import NEGATIVE, POSITIVE
from ..spice import ngspice, parallel
from .spef import Spef
from .sta import Path_

HERE = Path(__file__).parent
SETTLE_NS = 0.5            # after the last expected crossing, before the run stops
STEPS_PER_SLEW = 50        # max time step = the fastest slew on the path / 50
MIN_RAMP_NS = 0.001        # the launch ramp where OpenSTA's slew is 0


@dataclass
class Tie:
    inst: str
    pin: str
    value: int


@dataclass
class Deck:
    text: str
    pins: list                 # path pins, launch first
    nodes: dict                # path pin -> SPICE node
    ties: list                 # Tie: the side inputs of the path's cells
    loads: list                # (instance, cell) simulated as loads only (side fanout, endpoint)
    notes: list = field(default_factory=list)
    launch_slew: float = 0.0   # ns, as OpenSTA reported it


@dataclass
class Verdict:
    """The endpoint arrival (after the launch pin) from ngspice and from OpenSTA under each library."""
    path: Path_
    spice: dict                # pin -> ns after the launch crossing
    sta: dict                  # library label -> {pin: ns after the launch pin}
    seen_edges: dict           # pin -> 'rise'/'fall' that ngspice saw
    deck: Deck

    @property
    def endpoint(self) -> str:
        return self.deck.pins[-1]

    def error(self, label: str, pin: str | None = None) -> float:
        pin = pin or self.endpoint
        return (self.sta[label][pin] - self.spice[pin]) / self.spice[pin]

    @property
    def edge_mismatches(self) -> list[str]:
        return [s.pin for s in self.path.stages if self.seen_edges.get(s.pin) not in (None, s.edge)]


class Nodes:
    """SPICE-safe node names for SPEF/OpenSTA names, one each, readable where possible."""

    def __init__(self):
        self.by_name: dict[str, str] = {}
        self.used: set[str] = {"0", "VPWR", "VGND", "VPB", "VNB"}

    def __call__(self, name: str) -> str:
        if name not in self.by_name:
            base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name)
            cand, k = base, 1
            while cand in self.used:
                k += 1
                cand = f"{base}_{k}"
            self.used.add(cand)
            self.by_name[name] = cand
        return self.by_name[name]


_SET_LOAD = re.compile(r"^\s*set_load\s+(?:-pin_load\s+)?(\S+)\s+\[get_ports\s+(\{[^}]*\}|\S+?)\]\s*$")


def port_loads(sdc: Path) -> dict[str, float]:
    """Output port -> the load (pF) the SDC's `set_load V [get_ports NAMES]` puts on it; the deck
    needs it where OpenSTA has it. Another form of set_load is refused rather than misread."""
    out = {}
    for no, line in enumerate(Path(sdc).read_text().splitlines(), 1):
        if not re.match(r"\s*set_load\b", line):
            continue
        m = _SET_LOAD.match(line)
        if not m:
            raise PiecegridError(f"{sdc}:{no}: set_load in a form the referee does not read: {line.strip()}")
        for name in m.group(2).strip("{}").split():
            out[name] = float(m.group(1))
    return out


def _split(pin: str) -> tuple[str, str]:
    inst, _, p = pin.rpartition("/")
    return inst, p


def _stages(path: Path_) -> list[tuple]:
    """(instance, cell, input pin, output pin, input edge, output edge) of each cell on the path."""
    out, st = [], path.stages
    for a, b in zip(st[1:], st[2:]):
        ia, pa = _split(a.pin)
        ib, pb = _split(b.pin)
        if ia == ib and ia and a.cell and a.load is None and b.load is not None:
            out.append((ia, b.cell, pa, pb, a.edge, b.edge))
    return out


def side_vector(cd, liberty_cell, pin: str, out: str, sense: str, rising: bool, slew: float, load: float,
                delay: str = "max") -> dict:
    """Side inputs that sensitise pin->out with this sense, as OpenSTA picks among the `when` groups of
    piecegrid's library: the group whose cell_rise/cell_fall at this stage's input slew and load is the
    largest for a setup (max) path, the smallest for a hold (min) path."""
    from ..models.bilinear import lookup
    arcs = [a for a in cd.arcs if a.pin == pin and a.out == out and a.sense == sense]
    if not arcs:
        raise PiecegridError(f"{cd.name}: no {sense} arc {pin}->{out} in the DC runs, but OpenSTA timed one")
    if len(arcs) == 1 or liberty_cell is None:
        return dict(arcs[0].side)
    table = "cell_rise" if rising else "cell_fall"
    by_when = {a.when: a for a in arcs}
    scored = []
    for g in liberty_cell.arcs(out, pin, sense):
        w = g.when.replace(" ", "")
        if w in by_when:
            t = g.tables[table]
            scored.append((float(lookup(t.index_1, t.index_2, t.values, slew, load)), w))
    if not scored:
        raise PiecegridError(f"{cd.name}: no `when` group {pin}->{out} {sense} in the library matches its DC arcs")
    pick = max(scored) if delay == "max" else min(scored)
    return dict(by_when[pick[1]].side)


def _subckt(cell: str, netlist: Path | None):
    sub = kit.subckt(cell, netlist)
    return sub, kit.lef_macro(cell), kit.content_file("piecegrid-netlists", sub.name, ".sp", parallel.deck_text(sub.text))


def build(path: Path_, spef: Spef, cells: dict, header, liberty_cells: dict | None = None,
          netlist: Path | None = None, title: str = "", corner: str = "tt", ports: dict | None = None,
          delay: str = "max") -> Deck:
    """cells: full name -> CellData (arcs from DC runs) of every cell on the path; ports: output port ->
    external load (pF, from the SDC: port_loads)."""
    nodes = Nodes()
    stages = _stages(path)
    launch = path.stages[0]
    pins = [s.pin for s in path.stages]
    stage_of = {inst: s for s in stages for inst in [s[0]]}
    notes = []
    # nets of the path: driven by the launch pin and by each stage's output
    drivers = [launch.pin] + [f"{s[0]}/{s[3]}" for s in stages]
    nets = [spef.driven_by(d) for d in drivers]
    on_path_net: dict[str, str] = {}            # instance pin -> node, for every pin of a path net
    par = []
    k = 0
    for net in nets:
        in_res = {n for a, b, _ in net.res for n in (a, b)}
        driver = net.driver
        own = {n for n, *_ in net.conns} | in_res | {a for a, _, _ in net.caps}
        alias = {}
        for n, *_ in net.conns:
            if n not in in_res and n != driver:
                alias[n] = driver            # a pin no resistor reaches sits on the driver's node
        name = lambda n: nodes(alias.get(n, n))            # noqa: E731
        for a, b, r in net.res:
            k += 1
            par.append(f"R{k} {name(a)} {name(b)} {r:.6g}")
        for a, b, c in net.caps:
            if c <= 0:
                continue
            k += 1
            other = name(b) if b is not None and b in own else "0"     # coupling: grounded, aggressor quiet
            par.append(f"C{k} {name(a)} {other} {c:.6g}p")
        for n, d, cell, port in net.conns:
            on_path_net[n] = name(n)
            if port and d == "O" and (ports or {}).get(n):
                k += 1
                par.append(f"C{k} {name(n)} 0 {ports[n]:.6g}p")
    # instances: the path's cells, then every other pin of a path net as a load
    ties, loads, lines, used = [], [], [], set()
    includes = {}
    loaded: dict[str, dict] = {}
    for net in nets:
        for n, d, cell, port in net.conns:
            if port or n == net.driver:
                continue
            inst, p = _split(n)
            if inst in stage_of and stage_of[inst][2] == p:
                continue
            if inst in stage_of:
                notes.append(f"{n} is on a path net and a side input of its own stage: tied, not driven")
                continue
            loaded.setdefault(inst, {"cell": cell, "pins": {}})["pins"][p] = on_path_net[n]
    for inst, cellname, pin, out, e_in, e_out in stages:
        sub, lef, f = _subckt(cellname, netlist)
        includes[sub.name] = f
        cd = cells[sub.name]
        sense = POSITIVE if e_in == e_out else NEGATIVE
        st_in = next(x for x in path.stages if x.pin == f"{inst}/{pin}")
        st_out = next(x for x in path.stages if x.pin == f"{inst}/{out}")
        side = side_vector(cd, (liberty_cells or {}).get(sub.name), pin, out, sense, e_out == "rise",
                           st_in.slew, st_out.load, delay)
        conn = {}
        for p in sub.ports:
            if p in kit.POWER_PINS:
                conn[p] = p
            elif p == pin:
                conn[p] = on_path_net[f"{inst}/{pin}"]
            elif p == out:
                conn[p] = on_path_net[f"{inst}/{out}"]
            elif p in side:
                conn[p] = "VPWR" if side[p] else "VGND"
                ties.append(Tie(inst, p, side[p]))
            else:
                conn[p] = nodes(f"{inst}/{p}")            # another output, left open
        lines.append(f"X{nodes(inst)[2:]} {' '.join(conn[p] for p in sub.ports)} {sub.name}")
        used.add(inst)
    for inst, info in loaded.items():
        cellname = info["cell"]
        if not cellname:
            raise PiecegridError(f"SPEF gives no cell (*D) for {inst}, a load on the path")
        sub, lef, f = _subckt(cellname, netlist)
        includes[sub.name] = f
        conn = []
        for p in sub.ports:
            if p in kit.POWER_PINS:
                conn.append(p)
            elif p in info["pins"]:
                conn.append(info["pins"][p])
            elif p in lef.inputs:
                conn.append("VGND")
            else:
                conn.append(nodes(f"{inst}/{p}"))
        lines.append(f"X{nodes(inst)[2:]} {' '.join(conn)} {sub.name}")
        loads.append((inst, sub.name))
    # stimulus and measurements
    vdd = header.nom_voltage
    first = path.clock or launch          # the edge the deck drives: the launching flop's clock, or the pin
    span = path.stages[-1].arrival - first.arrival
    rising = first.edge == "rise"
    ramp = header.ramp_time(first.slew, rising)
    if ramp < MIN_RAMP_NS:        # an ideal edge (an input port with no input transition): a fast ramp
        notes.append(f"OpenSTA's slew at {first.pin} is {first.slew:g} ns (an ideal edge): the deck ramps in "
                     f"{1000 * MIN_RAMP_NS:g} ps")
        ramp = MIN_RAMP_NS
    sources, t1 = [], 0.05
    if path.clock is not None:
        if _split(path.clock.pin)[0] in loaded:
            raise PiecegridError(f"path {path.startpoint} -> {path.endpoint}: the launching flip-flop is also a load "
                                 f"on the path (its own D through the path): not simulated yet")
        t1, flop_lines, flop_sources = _launch_flop(path, nodes, on_path_net, netlist, includes, header, span, notes,
                                                    corner)
        lines += flop_lines
        sources += flop_sources
        pins = [path.clock.pin] + pins
        stages_seen = [path.clock] + list(path.stages)
    else:
        stages_seen = list(path.stages)
    sources.append(templates.fill(HERE / "referee_source.sp", name="launch", node=nodes(first.pin) if path.clock
                                  else on_path_net.get(first.pin, nodes(first.pin)),
                                  pwl=_pwl([(0.0, 0.0 if rising else vdd), (t1, 0.0 if rising else vdd),
                                            (t1 + ramp, vdd if rising else 0.0)] if path.clock is None else
                                           _clock_wave(t1, ramp, vdd, header))))
    tstop = t1 + ramp + 3 * span + SETTLE_NS
    fastest = min(s.slew for s in stages_seen if s.slew > 0)
    tmax = fastest / STEPS_PER_SLEW
    measures, echoes = [], []
    pin_nodes = {p: on_path_net[p] if p in on_path_net else nodes(p) for p in pins}
    for i, p in enumerate(pins):
        nd = pin_nodes[p]
        edge = stages_seen[i].edge
        pct = header.output_threshold_pct_rise if edge == "rise" else header.output_threshold_pct_fall
        measures.append(f"meas tran x{i} WHEN v({nd})={vdd * pct / 100:.6g} CROSS=1 TD={t1 * 1e-9:.6g}")
        measures.append(f"meas tran l{i} FIND v({nd}) AT={0.999 * tstop * 1e-9:.6g}")
        echoes += [f"x{i}=$&x{i}", f"l{i}=$&l{i}"]
    devices = frozenset().union(*(kit.devices(Path(f).read_text()) for f in includes.values()))
    models_section = kit.corner(corner).models
    text = templates.fill(
        HERE / "referee.sp", title=title or f"{path.startpoint} -> {path.endpoint}",
        models=kit.models_for(models_section, devices), models_section=models_section,
        includes="\n".join(f'.include "{f}"' for f in includes.values()),
        temperature=f"{header.nom_temperature:g}", vdd=f"{vdd:g}", sources="".join(sources).rstrip("\n"),
        instances="\n".join(lines),
        parasitics="\n".join(par), tmax=f"{tmax * 1e-9:.6g}", tstop=f"{tstop * 1e-9:.6g}",
        measures="\n".join(measures), echoes=" ".join(echoes))
    return Deck(text, pins, pin_nodes, ties, loads, notes, first.slew)


PRE_PULSE_NS = 0.5            # the launching flop's first clock pulse: high this long (fast edges)
FAST_NS = 0.01                # its first pulse's and D's edges


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t * 1e-9:.9g} {v:.6g}" for t, v in points)


def _clock_wave(t1: float, ramp: float, vdd: float, header) -> list[tuple[float, float]]:
    """The launching flop's clock (ns, V): a fast first pulse, then the measured rising edge at t1."""
    fast = header.ramp_time(FAST_NS, True)
    return [(0.0, 0.0), (0.05, 0.0), (0.05 + fast, vdd), (0.05 + fast + PRE_PULSE_NS, vdd),
            (0.05 + 2 * fast + PRE_PULSE_NS, 0.0), (t1, 0.0), (t1 + ramp, vdd)]


def _launch_flop(path: Path_, nodes, on_path_net: dict, netlist, includes: dict, header, span: float,
                 notes: list, corner: str) -> tuple[float, list, list]:
    """The launching flip-flop's instance and its D and hold sources; returns (when its measured clock edge
    starts (ns), instance lines, source lines). The first pulse stores the value Q leaves on the measured
    edge (the state at t = 0 is unknown); the path it drives settles before D moves to the new value, and
    D settles before the edge."""
    inst, clock = _split(path.clock.pin)
    q_inst, q = _split(path.stages[0].pin)
    if q_inst != inst or not path.clock.cell:
        raise PiecegridError(f"path from {path.startpoint}: the clock pin {path.clock.pin} and the launch pin "
                             f"{path.stages[0].pin} are not one flip-flop's")
    sub, lef, f = _subckt(path.clock.cell, netlist)
    includes[sub.name] = f
    from ..sequential import supported
    supported(sub.name, lef, corner)        # the flops piecegrid characterises: D, an enable, a clear or preset
    if "D" not in lef.inputs or clock not in lef.clocks:
        raise PiecegridError(f"{sub.name}: the referee drives a flop's D and {clock}; its inputs are {lef.inputs}")
    vdd = header.nom_voltage
    new = 1 if path.stages[0].edge == "rise" else 0
    fast = header.ramp_time(FAST_NS, True)
    settle = max(1.0, 2 * span)             # the path has the first pulse's Q edge behind it before D moves
    t_d = 0.05 + 2 * fast + PRE_PULSE_NS + settle
    t1 = t_d + fast + 1.0                   # D settled 1 ns before the measured edge starts
    conn, held = [], []
    for p in sub.ports:
        if p in kit.POWER_PINS:
            conn.append(p)
        elif p == clock:
            conn.append(nodes(path.clock.pin))
        elif p == q:
            conn.append(on_path_net[path.stages[0].pin])
        elif p == "D":
            conn.append(nodes(f"{inst}/D"))
        elif p in lef.inputs:
            conn.append("VPWR")             # DE enabled, RESET_B / SET_B released
            held.append(p)
        else:
            conn.append(nodes(f"{inst}/{p}"))
    d = templates.fill(HERE / "referee_source.sp", name="d_launch", node=nodes(f"{inst}/D"),
                       pwl=_pwl([(0.0, vdd * (1 - new)), (t_d, vdd * (1 - new)), (t_d + fast, vdd * new)]))
    notes.append(f"starts at {path.clock.pin} ({kit.short_name(sub.name)} simulated): its clock ramps with "
                 f"OpenSTA's slew {path.clock.slew:g} ns there after a first pulse that stores {1 - new}; D moves "
                 f"to {new} 1 ns before" + (f"; {', '.join(held)} held high" if held else ""))
    return t1, [f"X{nodes(inst)[2:]} {' '.join(conn)} {sub.name}"], [d]


def feeds_itself(path: Path_) -> bool:
    """A path from a flip-flop back to the same flip-flop: the referee drives a launching flop's D itself."""
    return path.clock is not None and _split(path.clock.pin)[0] == _split(path.endpoint)[0]


def simulate(deck: Deck, path: Path_, sta_paths: dict, header) -> Verdict:
    """sta_paths: library label -> the same path (same pins, same edges) as OpenSTA timed it."""
    raw = ngspice.run(deck.text, f"referee path to {path.endpoint}", timeout=3600)["path"]
    t0 = raw.get("x0")
    spice, seen = {}, {}
    for i, p in enumerate(deck.pins):
        t, level = raw.get(f"x{i}"), raw.get(f"l{i}")
        if t is None or t0 is None or level is None:
            raise MeasurementError(f"referee path to {path.endpoint}: ngspice saw no 50 % crossing at {p}")
        spice[p] = (t - t0) / 1e-9
        seen[p] = "rise" if level > header.nom_voltage / 2 else "fall"
    sta = {}
    for label, sp in sta_paths.items():
        at = {s.pin: s.arrival for s in sp.stages + ([sp.clock] if sp.clock is not None else [])}
        missing = [p for p in deck.pins if p not in at]
        if missing:
            raise PiecegridError(f"OpenSTA ({label}) path lacks {missing[0]}")
        sta[label] = {p: at[p] - at[deck.pins[0]] for p in deck.pins}
    return Verdict(path, spice, sta, seen, deck)
