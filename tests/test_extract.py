"""Magic extraction of a small cell (nand2_1), its Netgen LVS against the kit's plain netlist, and the
characteriser's view of the result. Every check runs the real tools; nothing is skipped for a bad result."""

from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from piecegrid import kit
from piecegrid.errors import PiecegridError
from piecegrid.extract import extract_library, flow
from piecegrid.extract import netlist as nl
from piecegrid.extract.lvs import lvs

CELL = "sky130_fd_sc_hd__nand2_1"


def kit_ext_files() -> set:
    return {p.name for p in (kit.pdk_root() / "libs.ref" / kit.LIB / "mag").glob("*.ext")}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """{method: library path}, nand2_1 extracted both ways into a fresh folder."""
    before = kit_ext_files()
    out = tmp_path_factory.mktemp("extracted")
    paths = {m: extract_library(["nand2_1"], m, out) for m in ("c", "rc")}
    assert kit_ext_files() == before, "Magic wrote .ext files beside the kit's layouts"
    return paths


def plain_file(tmp_path) -> Path:
    path = tmp_path / "plain.spice"
    path.write_text(kit.subckt("nand2_1").text)
    return path


def test_extracted_passes_lvs(extracted, tmp_path):
    log = lvs(CELL, extracted["c"], plain_file(tmp_path), tmp_path / "lvs")
    assert "Circuits match uniquely." in log.read_text()


@pytest.mark.parametrize("fault", ["width", "gate"])
def test_lvs_catches_a_broken_netlist(extracted, tmp_path, fault):
    text = extracted["c"].read_text()
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("X") and "nfet" in ln)
    if fault == "width":                   # one device's W changed by 20 %
        lines[i] = re.sub(r"\bw=(\S+)", lambda m: f"w={float(m.group(1)) * 1.2:g}", lines[i])
    else:                                  # one device's gate moved from A to B (or B to A)
        w = lines[i].split()
        w[2] = {"A": "B", "B": "A"}[w[2]]
        lines[i] = " ".join(w)
    assert lines != text.splitlines()
    broken = tmp_path / "broken.spice"
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(PiecegridError) as exc:
        lvs(CELL, broken, plain_file(tmp_path), tmp_path / "lvs")
    message = str(exc.value)
    assert "\n" not in message and CELL in message
    assert ("W/L" in message) == (fault == "width")


def test_ports_and_capacitance(extracted):
    plain = kit.subckt("nand2_1")
    for method, path in extracted.items():
        sub = kit.subckt("nand2_1", path)                 # what --netlist reads
        assert sub.ports == plain.ports, method
        net = nl.parse(sub.text, CELL)
        assert {e.model for e in net.devices()} == {e.model for e in nl.parse(plain.text, CELL).devices()}
        if method == "c":
            assert nl.cap_totals(net)["Y"] > 0.1e-15      # the output's own wiring, well above nothing
        else:
            nodes = nl.net_map(net, nl.nets_of(nl.parse(extracted["c"].read_text(), CELL)))
            assert nl.cap_totals(net, nodes)["Y"] > 0.1e-15
            assert any(e.kind == "r" for e in net.elements)


def test_rc_capacitance_not_doubled(extracted):
    """Magic's R flow puts too much capacitance on Y; after the correction every net's total is the C-only one."""
    import json
    record = json.loads(extracted["rc"].with_suffix(".json").read_text())
    caps = record["cells"][CELL]["net_capacitance_fF"]
    assert caps["Y"]["rc_raw"] > 1.3 * caps["Y"]["c_only"]
    for net, c in caps.items():
        if net != "VNB":
            assert c["rc_corrected"] == pytest.approx(c["c_only"], rel=1e-6, abs=1e-9), net


def test_same_drive_as_plain_under_the_decks_scale(extracted, tmp_path):
    """W/L in the units the deck expects: with `.option scale=1e-6` the extracted and plain nand2_1 sink the
    same DC current (capacitors play no part at DC), and a device's W read by ngspice is the plain one's."""
    ngspice = kit.require_tool("ngspice")
    plain = plain_file(tmp_path)
    renamed = tmp_path / "plain_renamed.spice"
    renamed.write_text(plain.read_text().replace(CELL, "plain_nand2"))
    deck = tmp_path / "dc.sp"
    deck.write_text(f"""* drive check
.option scale=1e-6
.lib "{kit.models_file()}" tt
.include "{extracted['c']}"
.include "{renamed}"
VDD VPWR 0 1.8
VA A 0 1.8
VB B 0 1.8
VE YE 0 0.9
VP YP 0 0.9
XE A B 0 0 VPWR VPWR YE {CELL}
XP A B 0 0 VPWR VPWR YP plain_nand2
.control
op
print i(VE) i(VP)
quit
.endc
.end
""")
    run = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, timeout=300)
    cur = dict(re.findall(r"^i\((v[ep])\)\s*=\s*(\S+)", run.stdout, re.M | re.I))
    assert set(cur) == {"ve", "vp"}, run.stdout[-2000:]
    ie, ip = float(cur["ve"]), float(cur["vp"])
    assert abs(ip) > 1e-5
    # junction areas (ad/as) only in the extraction: leakage differs, drive current must not
    assert ie == pytest.approx(ip, rel=0.01)


def test_clear_errors(tmp_path, monkeypatch):
    with pytest.raises(PiecegridError, match="unknown cell sky130_fd_sc_hd__nand9_1"):
        extract_library(["nand9_1"], "c", tmp_path / "a")
    with pytest.raises(PiecegridError, match="unknown extraction method"):
        extract_library(["nand2_1"], "r", tmp_path / "a")
    # Magic failing: its log's tail is in the message
    bad = tmp_path / "bad.tcl"
    bad.write_text(flow.TEMPLATE.read_text().replace("extract all", "no_such_magic_command_xyz\nextract all"))
    monkeypatch.setattr(flow, "TEMPLATE", bad)
    with pytest.raises(PiecegridError, match="Magic failed on sky130_fd_sc_hd__nand2_1.*no_such_magic_command_xyz"):
        flow.extract_cell("nand2_1", "c", tmp_path / "work")
    monkeypatch.undo()
    # no magic on PATH
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(PiecegridError, match="'magic' not found"):
        extract_library(["nand2_1"], "c", tmp_path / "b")
    monkeypatch.undo()
    # a kit without the cell's layout (a copy of the netlist, no mag/)
    fake = tmp_path / "pdk"
    spice = fake / "sky130A" / "libs.ref" / kit.LIB / "spice"
    spice.mkdir(parents=True)
    shutil.copy(kit.netlist_file(), spice)
    monkeypatch.setenv("PDK_ROOT", str(fake))
    with pytest.raises(PiecegridError, match="sky130_fd_sc_hd__nand2_1: no layout"):
        extract_library(["nand2_1"], "c", tmp_path / "c")
    assert not (tmp_path / "c").exists()


def test_cached_by_content(extracted, capsys):
    path = extracted["c"]
    stamp = path.stat().st_mtime_ns
    again = extract_library(["nand2_1"], "c", path.parent)
    assert again == path and path.stat().st_mtime_ns == stamp
    assert "inputs unchanged" in capsys.readouterr().out


def test_extracted_library_against_the_shipped_tables(sample_cache, tmp_path_factory, flop, clear_flop, figures):
    """The mission's bound for extracted netlists, a median within 10 % per table against the kit's shipped tt
    tables, is a bound on the library: all ten cells of the study set extracted with the library's method
    (Magic, Netgen LVS), characterised from fresh runs and compared at a 3x3 sample (first, middle and last
    index a side) of every default arc's shipped 7x7 points, side vectors chosen on a 3x3 log grid; with the
    CLK->Q tables of the extracted flip-flops CI characterises (dfxtp_1, dfrtp_1) at the same 3x3 sample.
    Per-cell medians are printed: a single cell's residual is the drive difference reports/extraction-tt.md
    measures (nand2_1 rise: the shipped table 12-17 % below ours at the heaviest load, plain and extracted
    alike), and the flops' CLK->Q rise_transition is above 10 % on its own."""
    import numpy as np
    from piecegrid.characterize import TABLES
    from piecegrid.cli import CELLS
    from piecegrid.extract import LIBRARY_METHOD
    from piecegrid.extract.shipped import compare, per_cell
    from piecegrid.grid import Grid
    from piecegrid.liberty.reader import shipped_cell
    from piecegrid.runner import Runner, cores
    from piecegrid.sequential.evidence import compare_clock_to_q
    path = extract_library(list(CELLS), LIBRARY_METHOD, tmp_path_factory.mktemp("extracted_library"))
    ch, blocks = compare(list(CELLS), "tt", Runner(sample_cache, jobs=cores(), progress=True), path,
                         grid=Grid(3, "log", "log"), log=lambda *a: None, every=3)
    assert {kit.short_name(c) for c in ch.cells} == set(CELLS)
    stats = per_cell(blocks)
    assert set(stats) == set(CELLS), "a cell of the library has no shipped comparison"
    for c in sorted(stats):
        figures.append(f"extracted ({LIBRARY_METHOD}) {c}: shipped median "
                       + ", ".join(f"{t} {100 * stats[c][t][1]:.1f} %" for t in TABLES))
    errors = {t: [b.err for b in blocks if b.table == t] for t in TABLES}
    for fch, runner in ((flop[0], flop[4]), (clear_flop[0], clear_flop[3])):
        ref = {c: shipped_cell(kit.shipped_liberty("tt"), c) for c in fch.flops}
        for r in compare_clock_to_q(fch.flops, ref, runner):
            e = r.err.reshape(7, 7)[::3, ::3].ravel()          # the same 3x3 sample of the 7x7 points
            errors[r.table].append(e)
            figures.append(f"extracted ({LIBRARY_METHOD}) {kit.short_name(r.cell)} CLK->Q: {r.table} shipped median "
                           f"{100 * np.median(np.abs(e)):.1f} % at the 3x3 sample, "
                           f"{100 * np.median(np.abs(r.err)):.1f} % at all 49 points")
    medians = {}
    for t in TABLES:
        e = np.abs(np.concatenate(errors[t]))
        medians[t] = float(np.median(e))
        figures.append(f"extracted ({LIBRARY_METHOD}) library, {len(e)} points: {t} shipped median {100 * medians[t]:.1f} %")
    for t, m in medians.items():
        assert m <= 0.10, (t, m)


# ------------------------------------------------------------------ one cell failing LVS among three (issue 22)

LVS_CELLS = ["nand2_1", "buf_1", "clkinv_8"]


@pytest.mark.parametrize("factor, fails", [(1.011, True), (0.989, True), (1.009, False), (0.991, False)],
                         ids=["W 1.1 % wider", "W 1.1 % narrower", "W 0.9 % wider", "W 0.9 % narrower"])
def test_one_cell_of_three_with_a_w_changed_fails_lvs_alone(tmp_path, factor, fails):
    """LVS over three cells (the kit's plain netlists as layout, so Magic is not needed), one device's W of buf_1
    changed by just past the setup's 1 % on each side (and just inside it): buf_1 alone fails, named, with the
    property named; the two others pass."""
    layout, reference = tmp_path / "layout.spice", tmp_path / "reference.spice"
    texts = {c: kit.subckt(c).text for c in LVS_CELLS}
    reference.write_text("\n".join(texts.values()))
    changed = texts["buf_1"].splitlines()
    i = next(k for k, ln in enumerate(changed) if ln.startswith("X") and "nfet" in ln)
    changed[i] = re.sub(r"\bw=(\S+?)u\b", lambda m: f"w={float(m.group(1)) * factor:.10g}u", changed[i])
    assert changed != texts["buf_1"].splitlines()
    layout.write_text("\n".join([texts["nand2_1"], "\n".join(changed), texts["clkinv_8"]]))
    failed = {}
    for c in LVS_CELLS:
        try:
            lvs(kit.full_name(c), layout, reference, tmp_path / c)
        except PiecegridError as exc:
            failed[c] = str(exc)
    assert list(failed) == (["buf_1"] if fails else [])
    if fails:
        assert "sky130_fd_sc_hd__buf_1" in failed["buf_1"] and "W/L" in failed["buf_1"]
