"""Which charge window gives the capacitance a driver sees? A study (run by hand, not in CI):

    python -m tests.reference.pincap_study --sample LIB --flop LIB NETLIST --latch LIB NETLIST [--jobs 2]

For nand2_1 A, B, fa_1 A, CIN (the sample library's cells, the kit's plain netlist), dfxtp_1 CLK, D and dlxtp_1
GATE, D (their Magic-extracted netlists), both edges, every side vector / holding state (Q = 0 and 1), through
the four drives of pincap.STUDY_DRIVES (buf_1 and buf_2, input ramps 0.05 and 0.5 ns): the delay-matching and
the transition-matching linear capacitor (pincap.measure), and, under an ideal ramp of the 20-80 % time the
driver gave the real pin, the three charge windows (pincap.conventions: 20-80 % crossings over 0.6 VDD, the
whole ramp over VDD, the whole edge over VDD) and the charge up to the 50 % crossing over VDD / 2. Prints one
line a pin and edge: figures in fF, the side vectors' mean, and each window against the delay-matching C
over the four drives. STUDY below holds the lines of the last run, which reports/entry-types.md quotes.
"""

from __future__ import annotations

import argparse
from collections import defaultdict
from pathlib import Path

import numpy as np

from . import pincap as PC
from . import run as R
from .common import kit_header
from .liberty import Library
from .logic import logic_deck, read_logic
from .spice import PREFIX, Pool

PINS = {"nand2_1": ("A", "B"), "fa_1": ("A", "CIN"), "dfxtp_1": ("CLK", "D"), "dlxtp_1": ("GATE", "D")}
WINDOWS = (("window", "20-80 %"), ("half", "0-50 %"), ("ramp", "whole ramp"), ("edge", "whole edge"))


def study(sources: list[R.Source], jobs: int = 2) -> list[str]:
    h = kit_header()
    pool = Pool(h.vdd, h.temp, jobs)
    libs = {s.key: Library(Path(s.library).read_text(), str(s.library)) for s in sources}
    logics = {}
    for src in sources:
        if src.comb:
            full = [PREFIX + c for c in src.comb]
            deck, plans = logic_deck(full, h, src.netlist)
            res = pool([deck])
            logics.update({c: read_logic(c, plans[c], res, h, src.netlist) for c in full})
    probes = [p for _, p in R.pincap_probes(sources, libs, logics, h, seq_q=(0, 1))
              if p.pin in PINS.get(p.cell.removeprefix(PREFIX), ())]
    results = PC.measure(probes, pool, h, drives=PC.STUDY_DRIVES)
    conv = PC.conventions([(r.probe, r.transition * 1e9) for r in results], pool, h)
    groups: dict = defaultdict(lambda: defaultdict(list))
    for r, cv in zip(results, conv):
        p = r.probe
        groups[(p.cell.removeprefix(PREFIX), p.pin, "rise" if p.rising else "fall")][(r.driver, r.slew)].append(
            dict(cv, cd=r.by_delay, ct=r.by_transition, slew=r.transition * 1e9))
    lines = []
    for (cell, pin, edge), by_drive in groups.items():
        ms = [{k: float(np.mean([x[k] for x in xs])) for k in xs[0]} for xs in by_drive.values()]
        cd = float(np.mean([m["cd"] for m in ms]))
        ct = float(np.mean([m["ct"] for m in ms]))
        dev = max(abs(m["cd"] - cd) for m in ms) / cd
        parts = []
        for key, name in WINDOWS:
            rel = [100 * (m[key] - m["cd"]) / m["cd"] for m in ms]
            parts.append(f"{name} {min(rel):+.1f} to {max(rel):+.1f} %")
        lines.append(f"{cell} {pin} {edge}: delay-matching C {cd * 1e3:.3f} fF (four drives within {100 * dev:.1f} % "
                     f"of it), transition-matching {ct * 1e3:.3f} fF ({100 * (ct - cd) / cd:+.1f} %); windows against "
                     f"the delay-matching C, per drive: " + ", ".join(parts) +
                     f" (pin slews {min(m['slew'] for m in ms) * 1e3:.0f}-{max(m['slew'] for m in ms) * 1e3:.0f} ps)")
    lines.append(f"ngspice: {pool.decks} processes, {pool.seconds:.0f} s")
    return lines


# The last run's lines (python -m tests.reference.pincap_study on the test session's fixture libraries).
STUDY_RUN = ("run on 2026-12-17 at 540ba3e with uncommitted changes, on the libraries of the sample, flop and latch "
             "fixtures, 2 ngspice processes")
STUDY: list[str] = [
    'nand2_1 A rise: delay-matching C 1.860 fF (four drives within 0.5 % of it), transition-matching 1.634 fF (-12.1 %); windows against the delay-matching C, per drive: 20-80 % -7.6 to -7.2 %, 0-50 % -0.4 to +0.1 %, whole ramp -10.8 to -10.4 %, whole edge +10.3 to +11.2 % (pin slews 19-34 ps)',
    'nand2_1 A fall: delay-matching C 1.613 fF (four drives within 1.5 % of it), transition-matching 1.975 fF (+22.4 %); windows against the delay-matching C, per drive: 20-80 % +7.7 to +10.5 %, 0-50 % -2.4 to -0.5 %, whole ramp +4.1 to +6.4 %, whole edge +25.7 to +29.4 % (pin slews 17-31 ps)',
    'nand2_1 B rise: delay-matching C 1.862 fF (four drives within 0.9 % of it), transition-matching 2.004 fF (+7.6 %); windows against the delay-matching C, per drive: 20-80 % +4.6 to +5.6 %, 0-50 % -1.0 to +0.0 %, whole ramp -0.4 to +0.6 %, whole edge +7.8 to +9.5 % (pin slews 20-38 ps)',
    'nand2_1 B fall: delay-matching C 1.635 fF (four drives within 1.1 % of it), transition-matching 1.925 fF (+17.7 %); windows against the delay-matching C, per drive: 20-80 % +6.2 to +8.2 %, 0-50 % -1.9 to -0.5 %, whole ramp +3.1 to +4.6 %, whole edge +21.0 to +23.6 % (pin slews 17-31 ps)',
    'fa_1 A rise: delay-matching C 3.704 fF (four drives within 1.5 % of it), transition-matching 4.105 fF (+10.8 %); windows against the delay-matching C, per drive: 20-80 % +7.2 to +9.1 %, 0-50 % -0.9 to -0.0 %, whole ramp +2.8 to +4.5 %, whole edge +4.4 to +6.9 % (pin slews 31-62 ps)',
    'fa_1 A fall: delay-matching C 3.621 fF (four drives within 0.7 % of it), transition-matching 3.958 fF (+9.3 %); windows against the delay-matching C, per drive: 20-80 % +4.0 to +4.7 %, 0-50 % -1.2 to -0.3 %, whole ramp +1.7 to +2.4 %, whole edge +6.4 to +7.8 % (pin slews 24-37 ps)',
    'fa_1 CIN rise: delay-matching C 2.424 fF (four drives within 1.3 % of it), transition-matching 2.686 fF (+10.8 %); windows against the delay-matching C, per drive: 20-80 % +6.0 to +7.4 %, 0-50 % -1.2 to +0.1 %, whole ramp +2.3 to +3.7 %, whole edge +5.9 to +8.1 % (pin slews 24-46 ps)',
    'fa_1 CIN fall: delay-matching C 2.383 fF (four drives within 1.3 % of it), transition-matching 2.679 fF (+12.4 %); windows against the delay-matching C, per drive: 20-80 % +4.4 to +6.4 %, 0-50 % -1.7 to -0.3 %, whole ramp +0.9 to +2.8 %, whole edge +8.1 to +10.8 % (pin slews 21-33 ps)',
    'dfxtp_1 CLK rise: delay-matching C 1.663 fF (four drives within 0.8 % of it), transition-matching 1.718 fF (+3.3 %); windows against the delay-matching C, per drive: 20-80 % +1.5 to +2.2 %, 0-50 % -0.4 to +0.3 %, whole ramp -0.6 to +1.1 %, whole edge +21.8 to +23.6 % (pin slews 19-35 ps)',
    'dfxtp_1 CLK fall: delay-matching C 1.533 fF (four drives within 1.2 % of it), transition-matching 1.742 fF (+13.6 %); windows against the delay-matching C, per drive: 20-80 % +4.5 to +6.0 %, 0-50 % -1.7 to -0.3 %, whole ramp +2.7 to +3.7 %, whole edge +31.5 to +34.5 % (pin slews 16-30 ps)',
    'dfxtp_1 D rise: delay-matching C 1.494 fF (four drives within 1.9 % of it), transition-matching 1.834 fF (+22.7 %); windows against the delay-matching C, per drive: 20-80 % +10.7 to +13.1 %, 0-50 % -1.1 to +0.9 %, whole ramp +10.1 to +14.4 %, whole edge +20.7 to +24.8 % (pin slews 19-37 ps)',
    'dfxtp_1 D fall: delay-matching C 1.504 fF (four drives within 1.1 % of it), transition-matching 1.594 fF (+6.0 %); windows against the delay-matching C, per drive: 20-80 % +2.1 to +3.0 %, 0-50 % -1.0 to -0.4 %, whole ramp +0.6 to +1.2 %, whole edge +20.5 to +23.0 % (pin slews 15-30 ps)',
    'dlxtp_1 GATE rise: delay-matching C 1.616 fF (four drives within 1.0 % of it), transition-matching 1.725 fF (+6.8 %); windows against the delay-matching C, per drive: 20-80 % +3.1 to +4.3 %, 0-50 % -0.6 to +0.4 %, whole ramp +1.2 to +3.6 %, whole edge +21.7 to +24.0 % (pin slews 19-35 ps)',
    'dlxtp_1 GATE fall: delay-matching C 1.498 fF (four drives within 1.3 % of it), transition-matching 1.712 fF (+14.3 %); windows against the delay-matching C, per drive: 20-80 % +4.9 to +6.3 %, 0-50 % -1.8 to -0.3 %, whole ramp +3.1 to +4.1 %, whole edge +30.8 to +34.2 % (pin slews 16-30 ps)',
    'dlxtp_1 D rise: delay-matching C 1.602 fF (four drives within 1.6 % of it), transition-matching 1.849 fF (+15.4 %); windows against the delay-matching C, per drive: 20-80 % +6.9 to +9.4 %, 0-50 % -0.8 to +0.9 %, whole ramp +5.7 to +10.0 %, whole edge +26.0 to +29.7 % (pin slews 19-37 ps)',
    'dlxtp_1 D fall: delay-matching C 1.512 fF (four drives within 1.5 % of it), transition-matching 1.736 fF (+14.8 %); windows against the delay-matching C, per drive: 20-80 % +5.3 to +6.5 %, 0-50 % -1.7 to -0.5 %, whole ramp +3.9 to +5.1 %, whole edge +33.3 to +37.3 % (pin slews 16-30 ps)',
    'ngspice: 13 processes, 578 s',
]


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m tests.reference.pincap_study", description=__doc__.split("\n")[0])
    p.add_argument("--sample", type=Path, required=True)
    p.add_argument("--flop", nargs=2, metavar=("LIB", "NETLIST"), required=True)
    p.add_argument("--latch", nargs=2, metavar=("LIB", "NETLIST"), required=True)
    p.add_argument("--jobs", type=int, default=2)
    a = p.parse_args(argv)
    sources = [R.Source("sample", a.sample, None, comb=R.COMBINATIONAL),
               R.Source("flop", Path(a.flop[0]), a.flop[1], seq=(R.dff(a.flop[1]),)),
               R.Source("latch", Path(a.latch[0]), a.latch[1], seq=(R.dlat(a.latch[1]),))]
    for line in study(sources, a.jobs):
        print(line)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
