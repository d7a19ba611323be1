"""Flip-flop (dfxtp_1) and latch (dlxtp_1): our own event benches.

A bench is one cell instance driven by ideal piecewise-linear waveforms built from a list of edges; it first
sets the state it needs with edges of its own (a clock pulse that loads the starting value), waits, then makes
the edge under test at T and is left to settle. Every edge not under test has a 0.05 ns slew.

Conventions (Liberty Reference Manual, "Timing Arcs" / "Defining sequential timing arcs", "ff group",
"latch group"; thresholds from the kit header):
* CLK->Q (timing_type rising_edge) cell_rise / cell_fall, rise_transition / fall_transition: CLK 50 % (its
  edge under test) to Q 50 %, Q 20-80 %; index_1 the CLK slew, index_2 the Q load.
* GATE->Q (latch, rising_edge): GATE's opening edge to Q with D already at the new value; D->Q (latch,
  combinational positive_unate): D edge with GATE held open.
* setup_rising / hold_rising (flop), setup_falling / hold_falling (latch): rise_constraint for the data pin
  RISING, fall_constraint for it FALLING (the manual: the constraint for the constrained pin's transition).
  For setup that edge comes before the clock edge and is to be captured; for hold it comes after the clock
  edge and must not be captured (OpenSTA's reading: a hold check on a rising data arrival uses
  rise_constraint). Times are data 50 % to clock 50 % (setup: clock - data; hold: data - clock).
  Pass/fail criterion: the manual leaves it open; the kit header's violation_delay_degrade_pct 10 gives the
  kit's: the output delay may grow by at most 10 % over its value with the data edge far away. Ours:
  - flop setup: Q reaches the captured value with its 50 % crossing no later than 1.10 x the far-away
    CLK->Q after the CLK edge (D moved FAR = 1.5 ns early), and ends there;
  - flop hold: Q reaches the old value (the one to keep) under the same 10 % rule, and ends there;
  - latch setup: Q ends at the captured value with D->Q within 1.10 x its far-away value;
  - latch hold: Q (already at the value to keep) never moves more than 10 % of VDD towards the new value.
  The smallest passing separation is found by bisection in ngspice's own control language (search.sp,
  search_block.sp: one process per cell's share, the bench re-drawn with `alter` for each try): the far-away
  run gives the nominal delay, the bracket's ends are checked (top passes, bottom fails), then ITERATIONS = 11
  halvings leave a bracket of <= 0.9 ps; its middle is the value (+-0.45 ps).
* min_pulse_width (timing_type min_pulse_width on the clock pin): rise_constraint the narrowest HIGH pulse,
  fall_constraint the narrowest LOW pulse (50 % to 50 %), index the clock slew. The manual leaves the
  criterion open; ours: the pulse still transfers the data -- for every data value (0 and 1): high pulse:
  Q reaches the data value with CLK->Q <= 1.10 x its wide-pulse value and stays there; low pulse: the
  following rising edge still loads the data value (same 10 % rule). The written value is the largest over
  the data values (a narrower pulse fails one of them). A pulse narrower than the clock's full ramp time
  (slew / 0.6) does not reach the rails; ours searches down to that and no lower (the kit's shipped tables
  show the same floor: 0.8333 ns at 0.5 ns, 2.5 ns at 1.5 ns).
* ff group (clocked_on, next_state) and latch group (enable, data_in): checked by simulation: the cell loads
  D on CLK's rising edge and not on its falling edge (latch: is transparent while GATE is 1 and holds while
  it is 0), Q taking D, not !D.
* internal_power on Q related to CLK (flop): the energy from VPWR over the CLK rising edge that makes Q
  switch, minus C_load VDD^2 / 2 (as for combinational outputs), minus the CLK pin's own rise energy (the
  CLK pin's rise_power: a CLK rising edge that leaves Q as it is), so a tool adding the CLK pin's power on
  every clock edge and Q's on Q's edges counts each joule once. The manual leaves this subtraction open (the
  same reading as for combinational outputs, combinational.py). Latch: Q related GATE likewise (GATE's rise
  energy); Q related D (GATE open): minus D's own energy for that edge. Only VPWR's energy counts.
  Clock pin rise_power / fall_power: energy of a clock edge with D = Q held (no data moves), the mean over
  D = Q = 0 and 1. D pin power: D toggles with Q held, the mean over the holding states (flop: CLK 0 and 1,
  Q 0 and 1; latch: GATE 0, Q 0 and 1).
* pin capacitance of CLK, D, GATE: the charge into the pin during its ramp over VDD (combinational.py's
  window), at the middle slew of the Q table's index_1, in the holding benches above (Q held: with Q
  switching the pin's Miller charge would depend on Q's load), mean over their states.
* leakage_power per `when` (clock, D, Q) and cell_leakage_power (logic.py's conventions): a state is set by a
  transient (state_shot), every internal node's level at its end steers a DC operating point (.nodeset) of
  the same state, whose VPWR + VPB current is the leakage; the Q level found is checked.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .common import Header, charge, cross, extreme, final, tran
from .spice import Bench, Deck, RefError, pwl

AUX = 0.05           # ns: slew of every edge not under test
TMAX = 0.01          # ns: largest time step in the sequential benches (see run.py: noise)
GMIN = "1e-12"        # ngspice's default, except in the leakage deck (1e-19 S, as logic.py says why)


def wave(v0: int, edges: list[tuple[float, float]], h: Header) -> str:
    """PWL of a logic signal starting at v0 that toggles at each (50 % time, slew) edge."""
    pts, v = [], v0
    for t50, slew in edges:
        r = slew / 0.6
        a, b = (0.0, h.vdd) if v == 0 else (h.vdd, 0.0)
        pts += [(t50 - r / 2, a), (t50 + r / 2, b)]
        v = 1 - v
    return pwl(pts, h.vdd * v0)


T = 4.5              # ns: 50 % time of the edge under test
PULSE = (0.3, 1.0)   # ns: the state-setting clock (gate) pulse, 50 % times
MOVE = 1.6           # ns: a data move or clock edge that sets the state after the pulse
PRE = 1.3            # ns: measurements look only after this (the state-setting pulse is over by then)
LOAD = 0.005         # pF on Q in constraint and pulse-width benches
FAR = 1.5            # ns: "far away" data edge for the nominal delay


@dataclass(frozen=True)
class Seq:
    cell: str
    clock: str
    data: str
    out: str
    latch: bool
    netlist: str | None = None        # the file of the cell's subckt (None: the kit's plain netlist)


def bench(tag: str, s: Seq, what: str, clk0: int, clk: list, d0: int, d: list, load: float, h: Header) -> Bench:
    return Bench(tag, s.cell, what, {s.clock: wave(clk0, clk, h), s.data: wave(d0, d, h)}, {s.out: load},
                 netlist=s.netlist)


def load_pulse(q: int) -> tuple[int, list, int, list]:
    """Clock (or gate) pulse at PULSE with the data at q: Q = q afterwards, clock low."""
    return 0, [(PULSE[0], AUX), (PULSE[1], AUX)], q, []


def settle(slew: float, load: float, crossings_only: bool = False) -> float:
    """ns from the edge's start to the bench's end (combinational.settle: 40 ns/pF to settle fully; 16 ns/pF
    when only the crossings and Q's final level are read)."""
    return slew / 0.6 + 1.5 + (16.0 if crossings_only else 40.0) * load


# ------------------------------------------------------------------ plain benches (delay, energy, function)

@dataclass
class Shot:
    bench: Bench
    names: dict
    end: float
    info: dict = field(default_factory=dict)


def clock_to_q(tag: str, s: Seq, d: int, slew: float, load: float, h: Header, crossings_only: bool = False) -> Shot:
    """Q = !d, D moves to d at MOVE, the clock (gate) rises at T with `slew`: Q -> d. `crossings_only`: no
    energy is read (the max_capacitance benches), so the bench ends sooner."""
    clk0, clk, _, _ = load_pulse(1 - d)
    b = bench(tag, s, f"{s.cell} {s.clock}->{s.out} Q {'rise' if d else 'fall'} at slew {slew:g} ns, load {load:g} pF",
              clk0, clk + [(T, slew)], 1 - d, [(MOVE, AUX)], load, h)
    t0 = T - slew / 1.2
    end = t0 + settle(slew, load, crossings_only)
    return Shot(b, _edge_names(b, s, s.clock, True, d, t0, end, h), end, {"d": d, "slew": slew, "load": load})


def _edge_names(b, s: Seq, pin: str, pin_rising: bool, d: int, t0: float, end: float, h: Header) -> dict:
    """The measurements of one edge of `pin` that moves Q to d: the crossings, VPWR's and VPB's charge, Q's end."""
    return {"t_in": cross(b, "tin", pin, h.mid_in, pin_rising, h, after=PRE),
            "t_out": cross(b, "tout", s.out, h.mid_out, bool(d), h, after=PRE),
            "t_lo": cross(b, "tlo", s.out, h.lo, bool(d), h, after=PRE),
            "t_hi": cross(b, "thi", s.out, h.hi, bool(d), h, after=PRE),
            "q_pwr": charge(b, "qpwr", "VPWR", t0, end), "q_pb": charge(b, "qpb", "VPB", t0, end),
            "q_end": final(b, "qend", s.out, end)}


def data_to_q(tag: str, s: Seq, d: int, slew: float, load: float, h: Header) -> Shot:
    """Latch held open (gate at 1 from the DC start), D makes one edge to d at T: Q follows."""
    b = Bench(tag, s.cell, f"{s.cell} {s.data}->{s.out} Q {'rise' if d else 'fall'} at slew {slew:g} ns, load {load:g} pF",
              {s.clock: f"{h.vdd:g}", s.data: wave(1 - d, [(T, slew)], h)}, {s.out: load}, netlist=s.netlist)
    t0 = T - slew / 1.2
    end = t0 + settle(slew, load)
    return Shot(b, _edge_names(b, s, s.data, bool(d), d, t0, end, h), end, {"d": d, "slew": slew, "load": load})


def clock_edge_quiet(tag: str, s: Seq, q: int, rising: bool, slew: float, h: Header) -> Shot:
    """The clock pin's own energy: Q = D = q throughout, one clock edge under test at T (rising from low after
    the loading pulse, or falling from high after a second rise at MOVE)."""
    clk0, clk, d0, _ = load_pulse(q)
    if not rising:
        clk = clk + [(MOVE, AUX)]
    b = bench(tag, s, f"{s.cell} {s.clock} {'rise' if rising else 'fall'} with D=Q={q} at slew {slew:g} ns",
              clk0, clk + [(T, slew)], d0, [], LOAD, h)
    t0 = T - slew / 1.2
    end = t0 + settle(slew, LOAD)
    names = {"q_pwr": charge(b, "qpwr", "VPWR", t0, end), "q_pb": charge(b, "qpb", "VPB", t0, end),
             "q_in": charge(b, "qin", s.clock, t0, t0 + slew / 0.6),
             "q_end": final(b, "qend", s.out, end)}
    return Shot(b, names, end, {"q": q, "rising": rising, "slew": slew})


def data_edge_quiet(tag: str, s: Seq, clock_high: bool, q: int, rising: bool, slew: float, h: Header) -> Shot:
    """The data pin's own energy with Q = q held: flop with CLK low (master open) or high (master closed); latch
    with GATE low. Q is loaded by the pulse; the clock (flop, clock_high) rises again at MOVE; D moves to the
    edge's start level at MOVE + 0.4 when needed; the D edge under test is at T."""
    if s.latch and clock_high:
        raise RefError("a latch's data pin with GATE high switches Q: not a holding state")
    clk0, clk, _, _ = load_pulse(q)
    if clock_high:
        clk = clk + [(MOVE, AUX)]
    start = 0 if rising else 1
    d_edges = ([] if start == q else [(MOVE + 0.4, AUX)]) + [(T, slew)]
    b = bench(tag, s, f"{s.cell} {s.data} {'rise' if rising else 'fall'} with {s.clock}={int(clock_high)}, Q={q} at "
              f"slew {slew:g} ns", clk0, clk, q, d_edges, LOAD, h)
    t0 = T - slew / 1.2
    end = t0 + settle(slew, LOAD)
    names = {"q_pwr": charge(b, "qpwr", "VPWR", t0, end), "q_pb": charge(b, "qpb", "VPB", t0, end),
             "q_in": charge(b, "qin", s.data, t0, t0 + slew / 0.6),
             "q_end": final(b, "qend", s.out, end), "q_pre": final(b, "qpre", s.out, t0)}
    return Shot(b, names, end, {"clock_high": clock_high, "q": q, "rising": rising, "slew": slew})


def closed_edge(tag: str, s: Seq, d: int, h: Header) -> Shot:
    """Function check: Q = !d; the data moves to d while the cell must hold (flop: CLK high, then CLK falls;
    latch: GATE low). Q must stay !d."""
    clk0, clk, _, _ = load_pulse(1 - d)
    edges = clk if s.latch else clk + [(MOVE, AUX), (T + 1.0, AUX)]   # flop: CLK high from MOVE, falls at T + 1
    b = bench(tag, s, f"{s.cell} holds Q={1 - d} while D -> {d} ({'GATE low' if s.latch else 'CLK high, then falls'})",
              clk0, edges, 1 - d, [(T, AUX)], LOAD, h)
    end = T + 3.0
    return Shot(b, {"q_end": final(b, "qend", s.out, end)}, end, {"d": d})


def shots_deck(title: str, shots: list[Shot], precise: bool = False) -> Deck:
    return Deck(title, [x.bench for x in shots], tran(max(x.end for x in shots) + 0.05, TMAX), precise=precise,
                gmin="1e-19" if precise else GMIN)


def delay_of(x: Shot, res) -> float:
    return (res[x.names["t_out"]] - res[x.names["t_in"]]) * 1e9


def transition_of(x: Shot, res) -> float:
    return abs(res[x.names["t_hi"]] - res[x.names["t_lo"]]) * 1e9


def energy_of(x: Shot, res, h: Header) -> float:
    """pJ from VPWR (the primary power pin; VPB, the nwell bias, is measured but not counted)."""
    return -res[x.names["q_pwr"]] * h.vdd * 1e12


def level(x: Shot, res, key: str, h: Header) -> int:
    v = res[x.names[key]]
    if 0.1 * h.vdd < v < 0.9 * h.vdd:
        raise RefError(f"{x.bench.what}: {key} at {v:.3f} V, neither 0 nor 1")
    return int(v > h.vdd / 2)


# ------------------------------------------------------------------ searches (setup, hold, pulse width)
# One ngspice process per cell runs all of that cell's searches: one bench whose clock and data waveforms
# are re-drawn with `alter` for each try, bisected in ngspice's control language (search.sp, search_block.sp).

ITERATIONS = 11      # bisection steps after the bracket: a 1.8 ns bracket ends below 0.9 ps


@dataclass
class Search:
    """The smallest x (ns) that passes. Waveforms: (start level, [(a, b, slew)]) with each edge's 50 % time
    a + b x (ns). Judge "delay": Q must reach `target` with its 50 % crossing no later than 1.10 x the nominal
    delay after the reference edge (50 % time ref_a + ref_b x), and end there; judge "stay": Q must never
    move more than 10 % of VDD away from `target`, and end there."""
    name: str
    clock: tuple
    data: tuple
    judge: str
    target: int
    lo: float
    hi: float
    far: float
    ref: tuple = (T, 0.0)
    lo_may_pass: bool = False
    nominal: float = float("nan")
    result: float = float("nan")
    resolution: float = float("nan")
    bracket: tuple = (float("nan"), float("nan"))

    def points(self, wave_: tuple, x: float, h: Header) -> list[tuple[float, float]]:
        v0, edges = wave_
        pts, v = [(0.0, v0 * h.vdd)], v0
        for a, b, slew in edges:
            t50, r = a + b * x, slew / 0.6
            pts += [(t50 - r / 2, v * h.vdd), (t50 + r / 2, (1 - v) * h.vdd)]
            v = 1 - v
        return pts

    def tstop(self) -> float:
        ends = [p[-1][0] for x in (self.lo, self.hi, self.far) for p in
                (self.points(self.clock, x, _H), self.points(self.data, x, _H))]
        return max(ends) + 1.5


_H = Header(1.8, 25, 0.2, 0.8, 0.5, 0.5)     # only for time bounds in Search.tstop (levels unused)


def _draw(sr: Search, h: Header) -> str:
    """Control lines that re-draw VCK and VDD for the x in the control variable `x`."""
    lines = []
    for src, wave_ in (("vck", sr.clock), ("vdd", sr.data)):
        v0, edges = wave_
        items, v = ["0", f"{v0 * h.vdd:g}"], v0
        for k, (a, b, slew) in enumerate(edges):
            r = slew / 0.6
            for j, (dt, lvl) in enumerate(((-r / 2, v), (r / 2, 1 - v))):
                name = f"{src}t{k}{j}"
                lines.append(f"let {name} = ({a + dt:.9g} + {b:.9g} * $x) * 1e-9")
                items += [f"$&{name}", f"{lvl * h.vdd:g}"]
            v = 1 - v
        lines.append(f"alter @{src}[pwl] = [ {' '.join(items)} ]")
    return "\n  ".join(lines)


def _check_monotonic(sr: Search, h: Header) -> None:
    for x in (sr.lo + 1e-4, sr.hi, sr.far):
        for wave_ in (sr.clock, sr.data):
            ts = [t for t, _ in sr.points(wave_, x, h)]
            if any(b <= a for a, b in zip(ts, ts[1:])):
                raise RefError(f"{sr.name}: waveform times not increasing at x = {x} ns: {ts}")


def search_deck(s: Seq, searches: list[Search], h: Header, title: str) -> tuple[str, list[str]]:
    from .spice import kit_root, models, subckt, template
    text, ports = subckt(s.cell, s.netlist)
    node = {s.clock: "ck", s.data: "dd", s.out: "q", "VGND": "vgnd", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr"}
    blocks, tags = [], []
    for i, sr in enumerate(searches):
        _check_monotonic(sr, h)
        tag = f"r{i}"
        tags.append(tag)
        tstop = sr.tstop()
        vmid = h.mid_out * h.vdd
        up = sr.target == 1
        end = tstop - 0.01
        if sr.judge == "delay":
            nominal = (f"meas tran {tag}nom WHEN v(q)={vmid:g} {'RISE' if up else 'FALL'}=1 TD={PRE}n\n"
                       f"let {tag}d = {tag}nom - ({sr.ref[0]:.9g} + {sr.ref[1]:.9g} * $x) * 1e-9\n"
                       f'set {tag}d = "$&{tag}d"\n'
                       f'echo "REF {tag} nominal ${tag}d"')
            sign = 1 if up else -1
            far_level = (0.9 if up else 0.1) * h.vdd
            judge = (f"let tchk = ({sr.ref[0]:.9g} + {sr.ref[1]:.9g} * $x) * 1e-9 + 1.1 * ${tag}d\n"
                     f"  meas tran qc FIND v(q) AT=$&tchk\n"
                     f"  meas tran qe FIND v(q) AT={end:.6g}n\n"
                     f"  let ok = ({sign} * (qc - {vmid:g}) gt 0) * ({sign} * (qe - {far_level:g}) gt 0)")
        else:
            nominal = f'echo "REF {tag} nominal 0"'
            lim = (0.1 if sr.target == 0 else 0.9) * h.vdd
            fn, cmp = ("MAX", "lt") if sr.target == 0 else ("MIN", "gt")
            judge = (f"meas tran qx {fn} v(q) FROM={MOVE + 0.5}n TO={end:.6g}n\n"
                     f"  meas tran qe FIND v(q) AT={end:.6g}n\n"
                     f"  let ok = (qx {cmp} {lim:g}) * (qe {cmp} {lim:g})")
        blk = template("search_block.sp").format(
            tag=tag, name=sr.name, far=sr.far, ref_what="reference edge", draw=_draw(sr, h), step=TMAX,
            tstop=f"{tstop:.6g}", nominal=nominal, judge=judge, hi=sr.hi, lo=sr.lo + 1e-4 if sr.lo_may_pass else sr.lo,
            iterations=ITERATIONS)
        blocks.append(blk)
    deck = template("search.sp").format(
        title=title, kit=kit_root(), models=models(), temp=h.temp, gmin=GMIN, subckt=text,
        vdd=f"{h.vdd:g}", ports=" ".join(node[p] for p in ports), cell=s.cell, load=f"{LOAD:g}",
        blocks="\n".join(blocks))
    return deck, tags


def run_search_deck(s: Seq, searches: list[Search], h: Header, title: str, slot) -> None:
    """Run one cell's searches in one ngspice process (`slot`: a context manager taking an ngspice slot)."""
    import re as _re
    import shutil
    import subprocess
    import tempfile
    import os
    from pathlib import Path
    from .spice import stored
    deck, tags = search_deck(s, searches, h, title)
    exe = shutil.which("ngspice")
    if exe is None:
        raise RefError("ngspice not on PATH: the reference cannot run")
    cache, out = stored(deck)
    if out is not None:
        _read_searches(searches, tags, out, 0)
        return
    with slot, tempfile.TemporaryDirectory(prefix="pgref-") as tmp:
        folder = Path(tmp)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        (folder / "deck.sp").write_text(deck)
        env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
        proc = subprocess.run([exe, "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              check=False)
        out = proc.stdout + proc.stderr
    _read_searches(searches, tags, out, proc.returncode)
    if cache is not None:
        cache.parent.mkdir(parents=True, exist_ok=True)
        cache.write_text(out)


def _read_searches(searches: list[Search], tags: list[str], out: str, returncode: int) -> None:
    import re as _re
    got: dict[str, list[str]] = {}
    for m in _re.finditer(r"^REF (r\d+) (\w+) (.*)$", out, _re.M):
        got.setdefault(m.group(1), []).append(f"{m.group(2)} {m.group(3).strip()}")
    for tag, sr in zip(tags, searches):
        lines = dict(l.split(" ", 1) for l in got.get(tag, []))
        if "bracket" not in lines or "nominal" not in lines:
            tail = " | ".join(l for l in out.splitlines() if "rror" in l)[:400]
            raise RefError(f"{sr.name}: the search did not finish in ngspice (exit {returncode}); {tail}")
        sr.nominal = float(lines["nominal"]) * 1e9
        if sr.judge == "delay" and not (0 < sr.nominal < 5):
            raise RefError(f"{sr.name}: nominal delay {sr.nominal} ns at x = {sr.far} ns is not a delay")
        if float(lines["hi"]) < 0.5:
            raise RefError(f"{sr.name}: fails at the bracket's top x = {sr.hi} ns")
        lo_ok = float(lines["lo"]) > 0.5
        if lo_ok and not sr.lo_may_pass:
            raise RefError(f"{sr.name}: passes at the bracket's bottom x = {sr.lo} ns")
        lo, hi = (float(v) for v in lines["bracket"].split())
        if lo_ok:
            sr.result, sr.resolution, sr.bracket = sr.lo, 0.0, (sr.lo, sr.lo)
        else:
            sr.result, sr.resolution, sr.bracket = (lo + hi) / 2, (hi - lo) / 2, (lo, hi)


def setup_search(s: Seq, d: int, sc: float, sd: float) -> Search:
    """Capture d: Q = !d from the pulse; D moves to d at T - x; the clock edge at T (flop: CLK rises,
    nominal CLK->Q; latch: GATE falls after opening at MOVE, nominal D->Q)."""
    kind = "setup_falling" if s.latch else "setup_rising"
    name = f"{s.cell} {kind} {'rise' if d else 'fall'}_constraint ({s.clock} slew {sc:.4g}, D slew {sd:.4g})"
    if s.latch:
        return Search(name, (0, [PULSE_EDGE[0], PULSE_EDGE[1], (MOVE, 0.0, AUX), (T, 0.0, sc)]),
                      (1 - d, [(T, -1.0, sd)]), "delay", d, lo=-0.8, hi=1.0, far=FAR, ref=(T, -1.0))
    return Search(name, (0, [PULSE_EDGE[0], PULSE_EDGE[1], (T, 0.0, sc)]), (1 - d, [(T, -1.0, sd)]),
                  "delay", d, lo=-0.8, hi=1.0, far=FAR)


def hold_search(s: Seq, k: int, sc: float, sd: float) -> Search:
    """Keep k: rise_constraint is D rising after the edge (k = 0 kept), fall_constraint D falling (k = 1).
    Flop: Q = !k from the pulse, D = k from MOVE, CLK rises at T, D moves to !k at T + x (Q must reach k within
    the 10 % rule). Latch: D = Q = k, GATE open from MOVE, falls at T, D moves at T + x (Q must stay)."""
    kind = "hold_falling" if s.latch else "hold_rising"
    name = f"{s.cell} {kind} {'fall' if k else 'rise'}_constraint ({s.clock} slew {sc:.4g}, D slew {sd:.4g})"
    if s.latch:
        return Search(name, (0, [PULSE_EDGE[0], PULSE_EDGE[1], (MOVE, 0.0, AUX), (T, 0.0, sc)]),
                      (k, [(T, 1.0, sd)]), "stay", k, lo=-1.0, hi=0.8, far=FAR)
    return Search(name, (0, [PULSE_EDGE[0], PULSE_EDGE[1], (T, 0.0, sc)]),
                  (1 - k, [(MOVE, 0.0, AUX), (T, 1.0, sd)]), "delay", k, lo=-1.0, hi=0.8, far=FAR)


def pulse_search(s: Seq, high: bool, d: int, sc: float) -> Search:
    """High pulse: Q = !d, D = d from MOVE; the clock rises at T and falls at T + x. Low pulse (flop): the clock
    high from MOVE with Q = !d, D = d from MOVE + 0.4; it falls at T and rises at T + x (the reference edge).
    Searched from the clock's full ramp time (slew / 0.6) up."""
    if s.latch and not high:
        raise RefError("a latch's low pulse is not a min_pulse_width entry here")
    name = (f"{s.cell} min_pulse_width {'high (rise' if high else 'low (fall'}_constraint) D={d} "
            f"({s.clock} slew {sc:.4g})")
    lo = sc / 0.6
    if high:
        return Search(name, (0, [PULSE_EDGE[0], PULSE_EDGE[1], (T, 0.0, sc), (T, 1.0, sc)]),
                      (1 - d, [(MOVE, 0.0, AUX)]), "delay", d, lo=lo, hi=1.2, far=2.5, lo_may_pass=True)
    return Search(name, (0, [PULSE_EDGE[0], PULSE_EDGE[1], (MOVE, 0.0, AUX), (T, 0.0, sc), (T, 1.0, sc)]),
                  (1 - d, [(MOVE + 0.4, 0.0, AUX)]), "delay", d, lo=lo, hi=1.2, far=2.5, ref=(T, 1.0),
                  lo_may_pass=True)


PULSE_EDGE = ((PULSE[0], 0.0, AUX), (PULSE[1], 0.0, AUX))


def chunks(items: list, n: int) -> list[list]:
    """`items` in n nearly equal, order-keeping parts (empty ones dropped)."""
    k = -(-len(items) // max(n, 1))
    return [items[i:i + k] for i in range(0, len(items), k)] if items else []


def internal_nodes(cell: str, netlist: str | None = None) -> list[str]:
    """The subckt's nodes that are not ports (the storage nodes among them)."""
    from .spice import subckt
    text, ports = subckt(cell, netlist)
    nodes = []
    for line in text.splitlines()[1:]:
        toks = line.split()
        if toks and toks[0][0] in "Xx":
            nodes += [n for n in toks[1:5] if n not in ports and n not in nodes]
    return nodes


def state_shot(tag: str, s: Seq, clock: int, d: int, q: int, h: Header) -> Shot:
    """Step 1 of a leakage state: edges set (clock, D, Q), then every internal node's level at the end (the
    nodeset of step 2)."""
    if s.latch and clock:
        if q != d:
            raise RefError(f"{s.cell}: GATE=1 with D != Q is not a state")
        b = Bench(tag, s.cell, f"{s.cell} state GATE=1 D={d}", {s.clock: wave(0, [(PULSE[0], AUX)], h),
                  s.data: f"{h.vdd * d:g}"}, {s.out: LOAD}, netlist=s.netlist)
    else:
        clk0, clk, _, _ = load_pulse(q)
        if clock:
            clk = clk + [(MOVE, AUX)]
        d_edges = [] if d == q else [(MOVE + 0.4, AUX)]
        b = bench(tag, s, f"{s.cell} state {s.clock}={clock} D={d} Q={q}", clk0, clk, q, d_edges, LOAD, h)
    end = T
    names = {"q_end": final(b, "qend", s.out, end)}
    for i, n in enumerate(internal_nodes(s.cell, s.netlist)):
        b.measures.append(f".meas tran {tag}_n{i} FIND v(x{tag}.{n}) AT={end:.6g}n".lower())
        b.names.append(f"{tag}_n{i}".lower())
        names[f"n:{n}"] = f"{tag}_n{i}".lower()
    return Shot(b, names, end, {"clock": clock, "d": d, "q": q})


def leakage_deck(states: list[tuple[Seq, int, int, int]], levels: list[dict[str, float]], h: Header
                 ) -> tuple[Deck, list[tuple]]:
    """Step 2: DC operating points of (cell, clock, D, Q) states with clock and D tied and every internal node
    (and Q) steered by .nodeset to its level at the end of step 1 (a stored state is one of two DC solutions);
    the Q level found is checked against the state."""
    benches, plan, nodesets = [], [], []
    for k, ((s, clock, d, q), lv) in enumerate(zip(states, levels)):
        b = Bench(f"k{k}", s.cell, f"{s.cell} leakage {s.clock}={clock} D={d} Q={q}",
                  {s.clock: f"{h.vdd * clock:g}", s.data: f"{h.vdd * d:g}"}, {s.out: LOAD}, netlist=s.netlist)
        names = {"i_pwr": b.meas("dc", "current", "ipwr", source=b.source("VPWR")),
                 "i_pb": b.meas("dc", "current", "ipb", source=b.source("VPB")),
                 "q": b.meas("dc", "voltage", "q", node=b.node(s.out))}
        nodesets.append(f"v({b.node(s.out)})={h.vdd * q:g}")
        nodesets += [f"v(x{b.tag}.{n})={v:.6g}" for n, v in lv.items()]
        benches.append(b)
        plan.append(((s, clock, d, q), b, names))
    analysis = "\n".join(".nodeset " + x for x in nodesets) + "\nVidle idle 0 0\n.dc Vidle 0 1 1"
    return Deck("flop and latch leakage states", benches, analysis, precise=True, gmin="1e-19"), plan
