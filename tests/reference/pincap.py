"""Pin capacitance by what it is for: the lumped load a delay calculator puts on the driver of the pin's net.

Liberty (pin group) gives an input pin `capacitance`, `rise_capacitance` and `fall_capacitance` and does not
say over which window the charge is taken. What the numbers are FOR is fixed: a delay calculator (OpenSTA's
lumped-C model) sums the receivers' capacitance on a net (rise_capacitance on the net's rising edges,
fall_capacitance on its falling ones) and looks the DRIVER's delay and output transition up at that load. So
the value is the linear capacitor that, put in place of the real pin, gives the driver the same delay: the
pin's equivalent capacitance on that edge. No charge window enters.

Benches (our own; a drive's linear loads and combinational pins in one deck, its flop / latch pins in another):
* real: a driver cell of the kit (its plain netlist, renamed refdrv_<cell>; DRIVES: cell and the ideal ramp at
  its input) whose output is wired to the pin under test; the cell under test is the netlist the library
  was characterised on (the kit's plain netlist, or the Magic-extracted file of the flop / latch fixture),
  its other inputs held at a side vector (combinational: each sensitising vector, as the reference's other
  pin checks, outputs loaded at the table's middle load; flop / latch: each holding state of the reference's
  pin-energy benches, with the cell's own state-setting edges on the pin passing through the driver first,
  Q loaded with 0.005 pF). Measured: the driver's delay (its input 50 % -> the net 50 %) and the net's
  20-80 % transition.
* linear: the same driver, the same input ramp, a linear capacitor LINEAR_CAPS[k] on its output and nothing
  else. The equivalent capacitance is where delay(C) through these points -- a quadratic through the three
  nearest, delay being smooth and nearly linear in C -- equals the real pin's delay. The same is done for the
  transition (the transition-matching capacitor), as a figure.

The delay-matching and the transition-matching capacitors are NOT the same (pincap_study.py; the study's
lines are quoted in reports/entry-types.md): over nand2_1 A, B, fa_1 A, CIN, dfxtp_1 CLK, D and dlxtp_1 GATE,
D, both edges, the transition-matching one is -12.1 to +22.7 % of the delay-matching one, and moves by up to
14 % (nand2_1 A fall) between drives, while the delay-matching one stays within 1.9 % (dfxtp_1 D rise) of its mean over
the four drives. A pin is no linear capacitor (its gate charge and its Miller charge to the switching output come
at different points of the edge), so no single value is exact for both lookups. The reference takes the
delay-matching one: the driver's delay is where the pin capacitance enters a path's arrival time directly, and
it is the one a driver strength or input ramp hardly moves; the transition error enters only through the next
cell's slew lookup. (Among charge windows, the charge an ideal ramp delivers up to its 50 % crossing, over
VDD / 2, gives it within -2.4 to +0.9 %; the 20-80 % window gives -7.6 to +13.1 %, the whole ramp
-10.8 to +14.4 %, the whole edge +4.4 to +37.3 %.)

The reference's value for an edge: per side vector (state) the mean over DRIVES, then the LARGEST over the side
vectors (flop / latch: clock or gate low and high, Q = 0 only, SEQ_Q): the worst load the pin puts on its
driver, the convention piecegrid writes (its pin-capacitance docstrings say so). The side vectors differ: fa_1 B
rise 3.17 to 3.53 fF, CIN fall 2.29 to 2.58 fF (2026-12-17), so a mean or a least over them is 5 to 11 % off
the largest. `capacitance` = mean(rise, fall).

`conventions` (the study only): the same pins under an IDEAL ramp of the slew the driver gave the real pin,
the charge the ramp source delivers over the 20-80 % crossings (over 0.6 VDD: piecegrid's window since
2026-12-17), up to the 50 % crossing (over 0.5 VDD), over the whole ramp 0-100 % (over VDD: the reference's
earlier window), and over the whole edge (the ramp's start to the settled end, over VDD; by charge conservation
the same for both edges).
"""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .common import Header, charge, tran
from .spice import Bench, Deck, RefError, driver_subckt, pwl, ramp

# (kit cell, ns: the 20-80 % time of the ideal ramp at its input[, pF: a wire capacitor on the driven net]).
# buf_1 and buf_2: the weakest drivers of the kit's buffers, where a femtofarad moves the delay most (buf_1:
# ~4.5 ps/fF bare, ~9 ps/fF behind 5-10 fF). STUDY_DRIVES (the window study, no wire) give the pin 15-60 ps.
# CI runs DRIVES, each with a wire capacitor so that the pin sees the slews of a routed net (measured on the
# linear benches, 1.5 fF past the wire: buf_1 at 0.05 ns behind 7 fF about 120 ps rising and 55 ps falling,
# buf_2 at 0.5 ns behind 20 fF 123 and 67 ps), where piecegrid declares its pin capacitance at a 0.1 ns ramp.
# A pin's equivalent capacitance grows with its slew (dfxtp_1 D rise: 1.49 fF at 15-30 ps through the
# bare drives, 2026-12-17), so the drives' slews are part of the convention.
STUDY_DRIVES = (("sky130_fd_sc_hd__buf_1", 0.05), ("sky130_fd_sc_hd__buf_1", 0.5),
                ("sky130_fd_sc_hd__buf_2", 0.05), ("sky130_fd_sc_hd__buf_2", 0.5))
DRIVES = (("sky130_fd_sc_hd__buf_1", 0.05, 0.007), ("sky130_fd_sc_hd__buf_2", 0.5, 0.02))
LINEAR_CAPS = tuple(round(0.0005 * k, 6) for k in range(1, 14))    # pF: 0.5 .. 6.5 fF in 0.5 fF steps
SEQ_EDGE = 3.0       # ns: 50 % time of a flop / latch pin's edge under test (its state is set by 2.1 ns)
# the stored Q levels a flop's / latch's pins are probed with: Q's level moved the equivalent capacitance by at
# most 0.3 % (dlxtp_1 GATE rise: 1.6221 fF with D = Q = 0, 1.6174 fF with D = Q = 1; every dfxtp_1 pin and
# edge < 0.05 %), measured with both levels on 2026-12-17; CI runs Q = 0 only (time)
SEQ_Q = (0,)
START = 0.1          # ns: a linear bench's (or a combinational real bench's) driver ramp starts here
TMAX = 0.004         # ns: largest time step (against 0.5 ps: nand2_1's equivalent capacitances move <= 0.13 %)
SETTLE = 0.8         # ns after the driver's input ramp ends (the net has long settled)


@dataclass
class Probe:
    """One real bench: `pin` of `cell` driven through a driver; what the equivalent capacitance is for."""
    cell: str
    pin: str
    rising: bool
    side: str                     # the side vector or state, for messages and grouping
    drives: dict                  # the other pins: source text
    loads: dict                   # pin -> pF
    netlist: str | None
    din: object                   # callable(slew) -> (PWL text of the driver's input, time of the edge's start)
    names: dict = field(default_factory=dict)


def _driver_lines(b: Bench, driver: str, out_node: str) -> None:
    name, text, ports = driver_subckt(driver)
    node = {"A": b.node("din"), "X": out_node}
    for p in ("VGND", "VNB", "VPB", "VPWR"):
        node[p] = b.node(p)
    b.extra.append(f"X{b.tag}_drv {' '.join(node[p] for p in ports)} {name}")
    b.subckts[name] = text


def _timing(b: Bench, net: str, rising: bool, after: float, h: Header) -> dict:
    edge = "RISE" if rising else "FALL"
    out = {}
    for key, node, frac in (("t_in", b.node("din"), h.mid_in), ("t_mid", net, h.mid_out), ("t_lo", net, h.lo),
                            ("t_hi", net, h.hi)):
        out[key] = b.meas("tran", "crossing", key.replace("_", ""), node=node, volts=f"{frac * h.vdd:.6g}",
                          edge=edge, nth=1, after=f"{after:.6g}")
    return out


def linear_bench(tag: str, driver: str, slew: float, rising: bool, cap: float, h: Header,
                 wire: float = 0.0) -> tuple[Bench, dict, float]:
    v0, v1 = (0.0, h.vdd) if rising else (h.vdd, 0.0)
    b = Bench(tag, "", f"{driver.removeprefix('sky130_fd_sc_hd__')} at input slew {slew:g} ns driving "
              f"{cap * 1e3:g} fF (+{wire * 1e3:g} fF wire), {'rise' if rising else 'fall'}",
              {"din": pwl(ramp(v0, v1, START, slew), v0)}, {"net": cap + wire})
    _driver_lines(b, driver, b.node("net"))
    return b, _timing(b, b.node("net"), rising, 0.0, h), START + slew / 0.6 + SETTLE


def real_bench(tag: str, p: Probe, driver: str, slew: float, h: Header,
               wire: float = 0.0) -> tuple[Bench, dict, float]:
    wave, t_edge = p.din(slew)
    b = Bench(tag, p.cell, f"{p.cell} {p.pin} {'rise' if p.rising else 'fall'} ({p.side}) through "
              f"{driver.removeprefix('sky130_fd_sc_hd__')} at input slew {slew:g} ns, {wire * 1e3:g} fF wire",
              dict(p.drives, din=wave), dict(p.loads), netlist=p.netlist, wired={p.pin})
    _driver_lines(b, driver, b.node(p.pin))
    if wire:
        b.extra.append(f"C{b.tag}_wire {b.node(p.pin)} 0 {wire:.9g}p")
    return b, _timing(b, b.node(p.pin), p.rising, t_edge - 0.01, h), t_edge + slew / 0.6 + SETTLE


def comb_din(rising: bool, h: Header):
    """A combinational pin's driver input: one ideal ramp from the DC state at START."""
    v0, v1 = (0.0, h.vdd) if rising else (h.vdd, 0.0)
    return lambda slew: (pwl(ramp(v0, v1, START, slew), v0), START)


def _solve(cs: np.ndarray, ys: np.ndarray, y: float, what: str) -> float:
    """The C where the smooth curve through (cs, ys) reaches y: a quadratic through the three nearest points."""
    if not (np.all(np.diff(ys) > 0)):
        raise RefError(f"{what}: the linear loads' values do not grow with C: {ys}")
    if not ys[0] <= y <= ys[-1]:
        raise RefError(f"{what}: {y * 1e12:.4g} ps outside the linear loads' range [{ys[0] * 1e12:.4g}, "
                       f"{ys[-1] * 1e12:.4g}] ps ({cs[0] * 1e3:g}-{cs[-1] * 1e3:g} fF)")
    k = int(np.clip(np.searchsorted(ys, y) - 1, 0, len(ys) - 3))
    if k + 2 < len(ys) and k > 0 and abs(ys[k + 2] - y) > abs(ys[k - 1] - y):
        k -= 1
    c3, y3 = cs[k:k + 3], ys[k:k + 3]
    a, b, c = np.polyfit(c3, y3, 2)
    roots = [r.real for r in np.roots([a, b, c - y]) if abs(r.imag) < 1e-18 and c3[0] - 1e-9 <= r.real <= c3[-1] + 1e-9]
    if len(roots) != 1:
        return float(np.interp(y, ys, cs))
    return float(roots[0])


@dataclass
class Result:
    """Per probe and drive: the real pin's delay and transition (s) and the equivalent capacitances (pF)."""
    probe: Probe
    driver: str
    slew: float
    delay: float
    transition: float
    by_delay: float
    by_transition: float


def measure(probes: list[Probe], pool, h: Header, drives=DRIVES, caps=LINEAR_CAPS) -> list[Result]:
    """Every probe through every drive. A drive's linear loads and the probes whose edge comes first (the
    combinational pins) share one deck; the probes that set a state first (flop, latch: their edge under test
    at 4.5 ns) another, so the short benches do not run for the long ones' time."""
    decks, plan = [], []
    for di, (driver, slew, *more) in enumerate(drives):
        wire = more[0] if more else 0.0
        lin, real, parts = {}, [], {"short": [], "long": []}
        for rising in (True, False):
            for k, c in enumerate(caps):
                b, names, end = linear_bench(f"d{di}l{int(rising)}k{k}", driver, slew, rising, c, h, wire)
                parts["short"].append((b, end))
                lin[(rising, c)] = names
        for j, p in enumerate(probes):
            b, names, end = real_bench(f"d{di}p{j}", p, driver, slew, h, wire)
            parts["long" if p.din(slew)[1] > 1.0 else "short"].append((b, end))
            real.append((p, names))
        short = driver.removeprefix("sky130_fd_sc_hd__")
        for part, benches in parts.items():
            if benches:
                decks.append(Deck(f"pin capacitance through {short} at input slew {slew:g} ns, {wire * 1e3:g} fF "
                                  f"wire ({part} benches)",
                                  [b for b, _ in benches], tran(max(e for _, e in benches) + 0.02, TMAX)))
        plan.append((driver, slew, lin, real))
    res = pool(decks)
    out = []
    for driver, slew, lin, real in plan:
        curves = {}
        for rising in (True, False):
            d = np.array([res[lin[(rising, c)]["t_mid"]] - res[lin[(rising, c)]["t_in"]] for c in caps])
            t = np.array([abs(res[lin[(rising, c)]["t_hi"]] - res[lin[(rising, c)]["t_lo"]]) for c in caps])
            curves[rising] = (np.array(caps), d, t)
        for p, names in real:
            cs, d, t = curves[p.rising]
            delay = res[names["t_mid"]] - res[names["t_in"]]
            transition = abs(res[names["t_hi"]] - res[names["t_lo"]])
            what = f"{p.cell} {p.pin} {'rise' if p.rising else 'fall'} ({p.side}) through {driver} {slew:g} ns"
            out.append(Result(p, driver, slew, delay, transition, _solve(cs, d, delay, what + " delay"),
                              _solve(cs, t, transition, what + " transition")))
    return out


# ------------------------------------------------------------------ the charge-window conventions (a study)

def convention_bench(tag: str, p: Probe, slew: float, h: Header) -> tuple[Bench, dict, float]:
    """The pin under an ideal ramp of `slew` (its other pins and loads as in the probe): the charge the ramp's
    source delivers over the 20-80 % crossings, the whole ramp, and the whole edge."""
    wave, t_edge = p.din(slew)
    b = Bench(tag, p.cell, f"{p.cell} {p.pin} {'rise' if p.rising else 'fall'} ({p.side}) ideal ramp {slew:g} ns",
              dict(p.drives, **{p.pin: wave}), dict(p.loads), netlist=p.netlist)
    r = slew / 0.6
    end = t_edge + r + 1.5
    names = {"q_win": charge(b, "qwin", p.pin, t_edge + h.lo * r, t_edge + h.hi * r),
             "q_half": charge(b, "qhalf", p.pin, t_edge, t_edge + h.mid_in * r),
             "q_ramp": charge(b, "qramp", p.pin, t_edge, t_edge + r),
             "q_edge": charge(b, "qedge", p.pin, t_edge, end)}
    return b, names, end


def conventions(probes_slews: list[tuple[Probe, float]], pool, h: Header, per_deck: int = 40) -> list[dict]:
    """{window, ramp, edge} in pF for each (probe, slew)."""
    items = []
    for j, (p, slew) in enumerate(probes_slews):
        b, names, end = convention_bench(f"v{j}", p, slew, h)
        items.append((b, names, end))
    decks = []
    for k in range(0, len(items), per_deck):
        part = items[k:k + per_deck]
        decks.append(Deck(f"pin charge windows ({k // per_deck + 1})", [b for b, _, _ in part],
                          tran(max(e for _, _, e in part) + 0.02, 0.002)))
    res = pool(decks)
    out = []
    for (p, slew), (b, names, _) in zip(probes_slews, items):
        sign = 1.0 if p.rising else -1.0
        q = {k: -sign * res[v] for k, v in names.items()}       # charge into the pin, per volt swung below
        out.append({"window": q["q_win"] / ((h.hi - h.lo) * h.vdd) * 1e12,
                    "half": q["q_half"] / (h.mid_in * h.vdd) * 1e12,
                    "ramp": q["q_ramp"] / h.vdd * 1e12,
                    "edge": q["q_edge"] / h.vdd * 1e12})
    return out


# ------------------------------------------------------------------ the probes of a cell's pins

def comb_probes(lg, pins: list[str], load: float, h: Header) -> list[Probe]:
    """Each pin, each sensitising side vector (the pin switches an output: its Miller charge included, as on a
    timing path), both edges; every output loaded with `load` pF."""
    out = []
    for pin in pins:
        for side in lg.sensitising(pin):
            for rising in (True, False):
                out.append(Probe(lg.cell, pin, rising, ", ".join(f"{k}={v}" for k, v in side.items()),
                                 {k: f"{h.vdd * v:g}" for k, v in side.items()}, {o: load for o in lg.outputs},
                                 lg.netlist, comb_din(rising, h)))
    return out


def seq_probes(s, h: Header, at: float = SEQ_EDGE, qs: tuple = SEQ_Q) -> list[Probe]:
    """A flop's or latch's clock (gate) and data pins in the holding states of the reference's pin-energy
    benches (sequential.clock_edge_quiet, data_edge_quiet, with the edge under test at `at` ns instead of their
    4.5 ns): the clock edge with D = Q = q; the data edge with Q = q stored, the clock (gate) low and high
    (flop: master open, closed; latch: closed, transparent, when Q follows the edge), for Q in `qs`. The
    state-setting edges come first, through the driver."""
    from . import sequential as S
    out = []
    for q in qs:
        for rising in (True, False):
            clk0, clk, d0, _ = S.load_pulse(q)
            if not rising:
                clk = clk + [(S.MOVE, S.AUX)]

            def din(slew, clk0=clk0, clk=clk):
                return S.wave(clk0, clk + [(at, slew)], h), at - slew / 1.2
            out.append(Probe(s.cell, s.clock, rising, f"{s.data}=Q={q}", {s.data: f"{h.vdd * d0:g}"},
                             {s.out: S.LOAD}, s.netlist, din))
    states = [(ch, q) for ch in (0, 1) for q in qs]       # clock (gate) low: closed (latch) / master open (flop);
                                                           # high: transparent (latch, Q follows) / master closed
    for ch, q in states:
        for rising in (True, False):
            clk0, clk, _, _ = S.load_pulse(q)
            if ch:
                clk = clk + [(S.MOVE, S.AUX)]
            before = [] if (0 if rising else 1) == q else [(S.MOVE + 0.4, S.AUX)]

            def din(slew, q=q, before=before):
                return S.wave(q, before + [(at, slew)], h), at - slew / 1.2
            out.append(Probe(s.cell, s.data, rising, f"{s.clock}={ch}, Q={q}", {s.clock: S.wave(clk0, clk, h)},
                             {s.out: S.LOAD}, s.netlist, din))
    return out
