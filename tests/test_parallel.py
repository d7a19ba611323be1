"""Parallel identical devices merged into one instance with m (spice/parallel.py): which merge, which stay
apart, and fresh ngspice runs of clkinv_8 (20 devices -> 2) against the kit's netlist as written."""

from __future__ import annotations

from dataclasses import replace


from piecegrid import kit
from piecegrid.cache import Cache
from piecegrid.measure import Measurer, run_points
from piecegrid.power import internal
from piecegrid.power.check import floor
from piecegrid.runner import Runner
from piecegrid.spice import parallel


def devices(text: str) -> dict[str, str]:
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_the_kit_s_fingers_merge_by_kind():
    text, before, after = parallel.merge(kit.subckt("clkinv_8").text)
    assert (before, after) == (20, 2)
    m = sorted(line.split()[-1] for line in devices(text).values())
    assert m == ["m=12", "m=8"]                       # 12 pfets Y-VPWR, 8 nfets Y-VGND, either orientation
    assert parallel.merge(kit.subckt("xnor2_4").text)[1:] == (40, 10)
    assert parallel.merge(kit.subckt("nand2_1").text)[1:] == (4, 4)       # nothing in parallel: as written


def test_only_identical_devices_merge():
    text = """.subckt c A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.3
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15 m=2
X5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 A Y 1.2f
C1 A Y 1.2f
.ends
"""
    out, before, after = parallel.merge(text)
    got = devices(out)
    assert (before, after) == (7, 5)
    # X1 is X0 turned round, its drain-side area with it: one device of two
    assert got["X0"].endswith("m=2") and "X1" not in got
    # an interior finger (other junction areas), a doubled length, a device already multiplied: apart
    assert "m=" not in got["X2"] and "m=" not in got["X3"] and got["X4"].endswith("l=0.15 m=2")
    assert got["X5"].endswith("m=2") and "X6" not in got
    assert out.count("1.2f") == 2                      # capacitors are not devices: kept as they are


def test_merged_netlist_gives_the_kit_s_numbers(sample, figures):
    """Fresh runs of clkinv_8 (12 + 8 fingers) at the corners and centre of its 5x5 table, the merged netlist
    against the kit's as written: the same within what the solver's tolerance leaves (measured on 25
    points: 0.0000 % on delay and transition, 0.001 % on energy, against 0.06 % between max steps /35
    and /70 on the same netlist)."""
    ch, tables, _ = sample
    at = next(t for t in tables if t.arc.cell == "sky130_fd_sc_hd__clkinv_8")
    cd = ch.cells[at.arc.cell]
    points = [p for i, j in ((0, 0), (0, -1), (-1, 0), (-1, -1), (2, 2))
              for p in ch.points_at([at.arc], [at.index_1[i]], [at.index_2[j]])]
    sub = kit.subckt(cd.name)
    written = replace(cd.circ, netlist=kit.content_file("piecegrid-netlists", sub.name + "_as_written", ".sp",
                                                        sub.text))
    as_written = {cd.name: Measurer(written, ch.header, sub.text)}
    merged_runner, written_runner = Runner(Cache(None), progress=False), Runner(Cache(None), progress=False)
    merged = run_points(merged_runner, ch.measurers(), points)
    reference = run_points(written_runner, as_written, points)
    fl = floor(ch.header.nom_voltage)
    timing = energy = 0.0
    for a, b in zip(merged, reference):
        for rising in (True, False):
            ea, eb = a.edge_out(rising), b.edge_out(rising)
            timing = max(timing, abs(ea.delay - eb.delay) / max(abs(eb.delay), 0.01),
                         abs(ea.transition - eb.transition) / eb.transition)
            pa, pb = internal.arc_energy(cd, a, rising), internal.arc_energy(cd, b, rising)
            energy = max(energy, abs(pa - pb) / max(abs(pb), fl))
    figures.append(f"clkinv_8 merged (2 devices) against as written (20), {len(points)} points: delay/transition "
                   f"{timing:.2e}, energy {energy:.2e} relative; ngspice {merged_runner.simulated_seconds:.1f} s "
                   f"against {written_runner.simulated_seconds:.1f} s")
    assert timing < 1e-4 and energy < 1e-3, (timing, energy)
