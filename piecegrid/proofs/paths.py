"""Whole timed paths: OpenSTA with a piecegrid Liberty against ngspice on the same transistor-level path.

A path is a chain of single-output cells driven by a ramp of known slew and
ending in a load; some stages drive extra gates (side fanout), side inputs are
tied so the path arc is sensitised (the cell's first side vector), and a path
may carry RC wires between stages. Verilog (path.v), SPEF (path.spef) and the
SPICE deck (path.sp) are written from one description, so OpenSTA and ngspice
see the same circuit. OpenSTA also writes SDF, which it must read back silently.
"""

from __future__ import annotations

import shutil
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .. import __version__, kit, targets, templates
from ..checks.sta import complaints
from ..checks.tools import run_script
from ..errors import MeasurementError, PiecegridError
from ..measure import refuse_aborted
from ..spice import ngspice

HERE = Path(__file__).parent
TOLERANCE = targets.limit("timed_path")          # arrival at the path end, relative to ngspice


@dataclass(frozen=True)
class Stage:
    cell: str                         # short name, e.g. nand2_1
    pin: str                          # the input on the path
    fanout: tuple = ()                # extra gates on this stage's output: (cell, pin) pairs


@dataclass(frozen=True)
class Wire:
    """A net from driver to loads: driver -R_trunk- mid node (C_mid) -R_branch- each load pin (C_pin)."""
    r_trunk: float = 200.0            # ohm
    c_mid: float = 0.008              # pF
    r_branch: float = 100.0           # ohm
    c_pin: float = 0.003              # pF at each load pin


@dataclass(frozen=True)
class PathSpec:
    name: str
    stages: tuple
    slew: float                       # input_net_transition at `in`, ns
    load: float                       # at `out`, pF
    wire: Wire | None = None          # on every net between stages


# The paths CI and the study time: the cells of the CI sample, mixed, with fanout and wires.
CI_PATHS = (
    PathSpec("chain6", (Stage("buf_1", "A"), Stage("clkinv_8", "A"), Stage("nand2_1", "A", (("clkinv_8", "A"),)),
                        Stage("clkinv_8", "A"), Stage("nand2_1", "A", (("nand2_1", "A"), ("nand2_1", "A"))),
                        Stage("buf_1", "A")), slew=0.15, load=0.02),
    PathSpec("chain8_rc", (Stage("clkinv_8", "A"), Stage("nand2_1", "A"), Stage("buf_1", "A", (("buf_1", "A"),)),
                           Stage("clkinv_8", "A"), Stage("clkinv_8", "A", (("nand2_1", "A"),)),
                           Stage("nand2_1", "A"), Stage("buf_1", "A"), Stage("clkinv_8", "A")),
             slew=0.4, load=0.05, wire=Wire()),
)
# The study adds a path through the rest of the cell set (unate arcs; side inputs at the worst vector).
STUDY_PATHS = CI_PATHS + (
    PathSpec("mix9_rc", (Stage("buf_1", "A"), Stage("a21oi_1", "A1"), Stage("mux2i_1", "A0", (("maj3_1", "B"),)),
                         Stage("nand3b_1", "C"), Stage("maj3_1", "A"), Stage("o2bb2a_2", "B1", (("clkinv_8", "A"),)),
                         Stage("clkinv_8", "A"), Stage("nand2_1", "B"), Stage("buf_1", "A")),
             slew=0.2, load=0.03, wire=Wire()),
)


@dataclass
class Inst:
    name: str
    cell: str                         # full name
    conns: dict                       # pin -> net, or 0/1 for a tie


@dataclass
class Circuit:
    spec: PathSpec
    insts: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)     # net -> (driver (inst, pin) or None, [(inst, pin) loads])
    path_pins: list = field(default_factory=list)  # STA pin names along the path, in order


def _side(cd, pin: str, sides) -> dict:
    """Side inputs of a path pin: the vector of the default (worst) group where known, else the first."""
    if sides and (cd.name, pin) in sides:
        return dict(sides[(cd.name, pin)])
    arcs = [a for a in cd.arcs if a.pin == pin]
    if not arcs:
        raise PiecegridError(f"{cd.name}: no arc from {pin}")
    return dict(arcs[0].side)


def build(spec: PathSpec, cells: dict, sides=None) -> Circuit:
    """cells: full name -> CellData (pins, side vectors); sides: (cell, pin) -> side vector to tie."""
    c = Circuit(spec)
    prev = "in"
    c.nets["in"] = (None, [])
    for k, st in enumerate(spec.stages, 1):
        cd = cells[kit.full_name(st.cell)]
        if len(cd.circ.outputs) != 1:
            raise PiecegridError(f"path {spec.name}: {st.cell} has several outputs")
        out_pin = cd.circ.outputs[0]
        net = "out" if k == len(spec.stages) else f"n{k}"
        conns = {p: v for p, v in _side(cd, st.pin, sides).items()}
        conns[st.pin] = prev
        conns[out_pin] = net
        inst = f"u{k}"
        c.insts.append(Inst(inst, cd.name, conns))
        c.nets[prev][1].append((inst, st.pin))
        c.nets[net] = ((inst, out_pin), [])
        c.path_pins += [f"{inst}/{st.pin}", f"{inst}/{out_pin}"]
        for j, (fcell, fpin) in enumerate(st.fanout):
            fd = cells[kit.full_name(fcell)]
            fname = f"f{k}_{j}"
            fconns = {p: v for p, v in _side(fd, fpin, sides).items()}
            fconns[fpin] = net
            fconns[fd.circ.outputs[0]] = f"{fname}_y"
            c.insts.append(Inst(fname, fd.name, fconns))
            c.nets[net][1].append((fname, fpin))
            c.nets[f"{fname}_y"] = ((fname, fd.circ.outputs[0]), [])
        prev = net
    return c


def wired(c: Circuit) -> list[str]:
    """Nets that carry RC: between stages (not the ports)."""
    return [n for n, (drv, loads) in c.nets.items() if c.spec.wire and n not in ("in", "out") and drv and loads]


def _verilog_net(v) -> str:
    return v if isinstance(v, str) else ("1'b1" if v else "1'b0")


def verilog(c: Circuit) -> str:
    wires = "\n".join(f"  wire {n};" for n in c.nets if n not in ("in", "out"))
    lines = []
    for i in c.insts:
        pins = ", ".join(f".{p}({_verilog_net(v)})" for p, v in i.conns.items())
        lines.append(f"  {i.cell} {i.name} ({pins});")
    return templates.fill(HERE / "path.v", top=c.spec.name, wires=wires, instances="\n".join(lines))


def spef(c: Circuit) -> str:
    w = c.spec.wire
    blocks = []
    for n in wired(c):
        (di, dp), loads = c.nets[n]
        total = w.c_mid + w.c_pin * len(loads)
        conn = [f"*I {di}:{dp} O"] + [f"*I {i}:{p} I" for i, p in loads]
        caps = [f"1 {n}:1 {w.c_mid:g}"] + [f"{k + 2} {i}:{p} {w.c_pin:g}" for k, (i, p) in enumerate(loads)]
        res = [f"1 {di}:{dp} {n}:1 {w.r_trunk:g}"] + [f"{k + 2} {n}:1 {i}:{p} {w.r_branch:g}"
                                                      for k, (i, p) in enumerate(loads)]
        blocks.append("\n".join([f"*D_NET {n} {total:g}", "*CONN", *conn, "*CAP", *caps, "*RES", *res, "*END", ""]))
    return templates.fill(HERE / "path.spef", top=c.spec.name, version=__version__, nets="\n".join(blocks))


def node(c: Circuit, inst: str, pin: str, net: str) -> str:
    """The SPICE node of an instance pin: the pin's own node on a wired net, else the net."""
    return f"{inst}_{pin}" if net in wired(c) else net


# ------------------------------------------------------------------ OpenSTA

@dataclass
class StaPath:
    edge: str                 # 'rise' or 'fall' at the input
    pins: list                # (pin, edge, arrival, slew)
    arrival: float


def parse_report(text: str) -> dict[str, StaPath]:
    out = {}
    for part in text.split("PIECEGRID_PATH ")[1:]:
        edge = part.split()[0]
        pins, arrival = [], None
        for line in part.splitlines():
            tok = line.split()
            if "arrival" in tok and len(tok) >= 4 and tok[1:4] == ["data", "arrival", "time"]:
                arrival = float(tok[0])
            # pin lines end "... slew delay time EDGE pin (cell)"; the first is "input external delay"
            for i, t in enumerate(tok):
                if t in ("^", "v") and 3 <= i < len(tok) - 1 and tok[i + 1] != "input":
                    pins.append((tok[i + 1], t, float(tok[i - 1]), float(tok[i - 3])))
                    break
        if arrival is None:
            raise PiecegridError(f"OpenSTA printed no {edge} arrival: {part[:300]}")
        out[edge] = StaPath(edge, pins, arrival)
    return out


def run_sta(c: Circuit, liberty: Path, folder: Path) -> tuple[dict, str]:
    vpath = folder / f"{c.spec.name}.v"
    vpath.write_text(verilog(c))
    para = ""
    if wired(c):
        sp = folder / f"{c.spec.name}.spef"
        sp.write_text(spef(c))
        para = f"read_spef {sp}"
    sdf = folder / f"{c.spec.name}.sdf"
    script = templates.fill(HERE / "path_sta.tcl", liberty=Path(liberty).resolve(), verilog=vpath, top=c.spec.name,
                            parasitics=para, slew=f"{c.spec.slew:g}", load=f"{c.spec.load:g}", sdf=sdf)
    code, text, tmp = run_script("sta", ["-no_init", "-no_splash", "-exit"], "path_sta.tcl", script)
    shutil.rmtree(tmp, ignore_errors=True)
    bad = complaints(text)
    if code != 0 or bad or "PIECEGRID_PATH_DONE" not in text:
        raise PiecegridError(f"OpenSTA on path {c.spec.name}: {(bad or text.strip().splitlines()[-1:])[0]}")
    # the SDF it wrote must read back without a word
    script = templates.fill(HERE / "read_sdf.tcl", liberty=Path(liberty).resolve(), verilog=vpath, top=c.spec.name,
                            sdf=sdf)
    code, back, tmp = run_script("sta", ["-no_init", "-no_splash", "-exit"], "read_sdf.tcl", script)
    shutil.rmtree(tmp, ignore_errors=True)
    bad = complaints(back)
    if code != 0 or bad or "PIECEGRID_SDF_DONE" not in back:
        raise PiecegridError(f"OpenSTA reading back {sdf.name}: {(bad or back.strip().splitlines()[-1:])[0]}")
    return parse_report(text), back


# ------------------------------------------------------------------ ngspice

def spice_deck(c: Circuit, cells: dict, sta: dict, header) -> tuple[str, list]:
    cd0 = next(iter(cells.values()))
    circ = cd0.circ
    vdd = header.nom_voltage
    ramp_r = header.ramp_time(c.spec.slew, True)
    ramp_f = header.ramp_time(c.spec.slew, False)
    longest = max(p.arrival for p in sta.values())
    fastest = min(s for p in sta.values() for (_, _, _, s) in p.pins if s > 0)
    t1 = 0.05
    settle = 3 * longest + 0.5
    t2 = t1 + ramp_r + settle
    tstop = t2 + ramp_f + settle
    tmax = fastest / 50
    ns = 1e-9
    includes = "\n".join(f'.include "{cells[name].circ.netlist}"' for name in sorted({i.cell for i in c.insts}))
    inst_lines = []
    for i in c.insts:
        cd = cells[i.cell]
        ports = []
        for p in cd.circ.ports:
            if p in kit.POWER_PINS:
                ports.append(p)
            elif p in i.conns:
                v = i.conns[p]
                ports.append(node(c, i.name, p, v) if isinstance(v, str) else ("VPWR" if v else "VGND"))
            else:
                raise PiecegridError(f"path {c.spec.name}: {i.name}.{p} is not connected")
        inst_lines.append(f"X{i.name} {' '.join(ports)} {i.cell}")
    wire_lines = []
    w = c.spec.wire
    for n in wired(c):
        (di, dp), loads = c.nets[n]
        mid = f"{n}_1"
        wire_lines += [f"R{n}_t {node(c, di, dp, n)} {mid} {w.r_trunk:g}", f"C{n}_m {mid} 0 {w.c_mid:g}p"]
        for k, (li, lp) in enumerate(loads):
            wire_lines += [f"R{n}_b{k} {mid} {node(c, li, lp, n)} {w.r_branch:g}",
                           f"C{n}_p{k} {node(c, li, lp, n)} 0 {w.c_pin:g}p"]
    # 50 % crossing of every pin on the path, after each edge
    mid = vdd * header.output_threshold_pct_rise / 100
    measures, echoes, names = [], [], []
    pins = ["in"] + c.path_pins + ["out"]
    for k, pin in enumerate(pins):
        if pin in ("in", "out"):
            nd = pin
        else:
            inst, p = pin.split("/")
            net = next(v for i in c.insts if i.name == inst for q, v in i.conns.items() if q == p)
            nd = node(c, inst, p, net)
        for e, td, settled in (("1", t1, t2), ("2", t2, tstop * 0.999)):
            measures.append(f"meas tran x{k}_{e} WHEN v({nd})={mid:g} CROSS=1 TD={td * ns:.6g}")
            # the level the node settles at tells which edge ngspice saw there
            measures.append(f"meas tran l{k}_{e} FIND v({nd}) AT={settled * ns:.6g}")
            echoes += [f"x{k}_{e}=$&x{k}_{e}", f"l{k}_{e}=$&l{k}_{e}"]
        names.append(pin)
    used = frozenset().union(*(kit.devices(cells[i.cell].circ.netlist.read_text()) for i in c.insts))
    models = kit.models_for(circ.models_section, used)
    deck = templates.fill(HERE / "path.sp", top=c.spec.name, models=models, models_section=circ.models_section,
                          includes=includes, temperature=f"{circ.temperature:g}", vdd=f"{vdd:g}",
                          t1=f"{t1 * ns:.6g}", t1r=f"{(t1 + ramp_r) * ns:.6g}", t2=f"{t2 * ns:.6g}",
                          t2f=f"{(t2 + ramp_f) * ns:.6g}", instances="\n".join(inst_lines),
                          wires="\n".join(wire_lines), load=f"{c.spec.load:g}p", tmax=f"{tmax * ns:.6g}",
                          tstop=f"{tstop * ns:.6g}", measures="\n".join(measures), echoes=" ".join(echoes))
    return deck, names


@dataclass
class PathResult:
    name: str
    edge: str
    sta_arrival: float
    spice_arrival: float
    stages: list              # (pin, sta arrival, spice arrival, sta edge, ngspice edge)

    @property
    def error(self) -> float:
        return (self.sta_arrival - self.spice_arrival) / self.spice_arrival

    @property
    def edge_mismatches(self) -> list:
        """Pins where OpenSTA times the opposite edge to the one ngspice sees: a wrong timing_sense."""
        return [s for s in self.stages if s[3] and s[3] != s[4]]

    @property
    def passed(self) -> bool:
        return abs(self.error) <= TOLERANCE and not self.edge_mismatches


def time_path(spec: PathSpec, cells: dict, liberty: Path, header, sides=None) -> list[PathResult]:
    c = build(spec, cells, sides)
    with tempfile.TemporaryDirectory(prefix="piecegrid-path-") as tmp:
        sta, _ = run_sta(c, liberty, Path(tmp))
    deck, names = spice_deck(c, cells, sta, header)
    raw = ngspice.run(deck, f"path {spec.name}", timeout=1800)["path"]
    refuse_aborted(raw, f"path {spec.name}")
    out = []
    for e, edge in (("1", "rise"), ("2", "fall")):
        t_in = raw.get(f"x0_{e}")
        st = sta[edge]
        sta_at = {p: a for p, _, a, _ in st.pins}
        sta_edge = {p: ed for p, ed, _, _ in st.pins}
        stages = []
        for k, pin in enumerate(names):
            t = raw.get(f"x{k}_{e}")
            level = raw.get(f"l{k}_{e}")
            if t is None or t_in is None or level is None:
                raise MeasurementError(f"path {spec.name}, input {edge}: ngspice saw no 50 % crossing at {pin}")
            seen = "^" if level > header.nom_voltage / 2 else "v"
            stages.append((pin, sta_at.get(pin, float("nan")), (t - t_in) / 1e-9, sta_edge.get(pin, ""), seen))
        out.append(PathResult(spec.name, edge, st.arrival, stages[-1][2], stages))
    return out
