"""A routed design timed with piecegrid's library (issue 12), reduced for CI.

Not the ORFS flow: tests/cases/gcd_slice/ is a small gate-level netlist of gcd's cell kinds (clkinv_1,
o21ai_0, nand2_1, buf_2, conb_1, and dfxtp_1 flip-flops), with a SPEF and an SDC written for these tests.
Its cells are characterised from fresh ngspice runs (5x5 log/log), the design is timed by OpenSTA with the
kit's shipped Liberty and with piecegrid's, and its worst setup and hold paths are simulated at transistor
level. Unit tests cover the Verilog and SPEF readers and the coverage counts.
"""

from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from piecegrid import coverage, kit, provenance, verilog
from piecegrid.errors import PiecegridError

CASES = Path(__file__).parent / "cases"
SLICE = CASES / "gcd_slice"
REPO = Path(__file__).resolve().parent.parent
GOAL = 0.05          # issue 12: piecegrid within 5 % of ngspice on the path arrival


def piecegrid(*args, cwd=None):
    return subprocess.run([sys.executable, "-m", "piecegrid", *args], capture_output=True, text=True,
                          cwd=cwd or REPO, timeout=600)


# ------------------------------------------------------------------ Verilog reader

def test_reads_the_slice_netlist():
    nl = verilog.read(SLICE / "gcd_slice.v")
    top = nl.top
    assert top.name == "gcd_slice"
    assert top.ports == ["clk", "a", "b", "y"]
    assert top.directions == {"clk": "input", "a": "input", "b": "input", "y": "output"}
    assert nl.cell_kinds() == {"sky130_fd_sc_hd__dfxtp_1": 2, "sky130_fd_sc_hd__clkinv_1": 1,
                               "sky130_fd_sc_hd__o21ai_0": 1, "sky130_fd_sc_hd__nand2_1": 2,
                               "sky130_fd_sc_hd__buf_2": 1, "sky130_fd_sc_hd__conb_1": 1}
    capture = next(i for i in top.instances if i.name == "capture")
    assert capture.pins == {"CLK": "clk", "D": "n4", "Q": "q1[0]"}      # escaped name, blank dropped
    assert "q1[0]" in top.nets


def test_reads_buses_ansi_ports_assigns_and_hierarchy():
    text = """
    /* block comment */ module leaf (input [1:0] d, output y);
      sky130_fd_sc_hd__nand2_1 g (.A(d[1]), .B(d[0]), .Y(y));
    endmodule
    module top (a, y, z);
      input [1:0] a; output y; output [0:1] z;
      wire w;  // a line comment
      assign z = {y, 1'b0};
      leaf l1 (.d(a), .y(w));
      sky130_fd_sc_hd__buf_1 b (.A(w), .X(y));
      sky130_fd_sc_hd__conb_1 t (.HI(), .LO());
    endmodule
    """
    nl = verilog.parse(text, "mem.v")
    assert nl.top.name == "top"
    assert {"a[1]", "a[0]", "z[0]", "z[1]", "w"} <= nl.top.nets
    assert nl.top.assigns == [("z", "{y, 1'b0}")]
    assert nl.cell_kinds() == {"sky130_fd_sc_hd__nand2_1": 1, "sky130_fd_sc_hd__buf_1": 1,
                               "sky130_fd_sc_hd__conb_1": 1}
    assert nl.modules["top"].instances[2].pins == {"HI": None, "LO": None}


MALFORMED = [
    ("module m (a); input a; sky130_fd_sc_hd__inv_1 u (a, y); endmodule", 1, "positional connections"),
    ("module m (a);\n input a\n wire b; endmodule", 3, "expected ',' or ';', found 'wire'"),
    ("module m (a b);\n input a;\nendmodule", 1, "expected ',' or ')'"),
    ("module m (a);\n input a;\n always @(a) b = a;\nendmodule", 3, "behavioural"),
    ("module m (a); /* never closed\n input a; endmodule", 1, "unterminated /* comment"),
    ("module m (a, b);\n input a;\nendmodule", 1, "port b has no input/output declaration"),
    ("module m ();\n sky130_fd_sc_hd__inv_1 u (.A(x));\n sky130_fd_sc_hd__inv_1 u (.A(x));\nendmodule", 3,
     "instance u defined twice"),
    ("module m ();\n sky130_fd_sc_hd__inv_1 u (.A(x),\n .A(y));\nendmodule", 3, "pin A connected twice"),
    ("module m (); endmodule\nmodule m (); endmodule", None, "module m is defined twice"),
    ("module m (a);\n input a;\n sky130_fd_sc_hd__inv_1 u (.A(a)) @;\nendmodule", 3, "unexpected character '@'"),
    ("module m ();\n sky130_fd_sc_hd__inv_1 #(.W(2)) u (.A(x));\nendmodule", 2, "parameters are not supported"),
    ("module m (a);\n input a;\n sky130_fd_sc_hd__inv_1 u (.A(a));\n", 3, "expected 'endmodule'"),
    ("module m (a);\n input a;\n input a;\nendmodule", 3, "port a declared twice"),
    ("module m ();\n sky130_fd_sc_hd__inv_1 u (.A(3));\nendmodule", 2, "unsized number"),
    ("", None, "no module"),
    ("wire a;", 1, "expected 'module'"),
]


@pytest.mark.parametrize("text,line,phrase", MALFORMED, ids=[m[2] for m in MALFORMED])
def test_malformed_verilog_is_refused_with_its_line(text, line, phrase):
    with pytest.raises(verilog.VerilogError) as err:
        verilog.parse(text, "bad.v")
    msg = str(err.value)
    assert phrase in msg, msg
    assert msg.startswith(f"bad.v:{line}:" if line else "bad.v"), msg


def test_two_top_modules_are_refused():
    nl = verilog.parse("module a (); endmodule module b (); endmodule", "two.v")
    with pytest.raises(verilog.VerilogError, match="2 top modules"):
        nl.top


# ------------------------------------------------------------------ SPEF reader

def test_reads_the_slice_spef():
    from piecegrid.design import spef
    s = spef.read(SLICE / "gcd_slice.spef")
    assert len(s.nets) == 10
    q0 = s.driven_by("launch/Q")                          # *1 in the name map
    assert q0.name == "q0"
    assert q0.total == pytest.approx(0.0075)              # *C_UNIT 1 FF -> pF
    assert ("u1/A", "I", "sky130_fd_sc_hd__clkinv_1", False) in q0.conns
    assert q0.res[0] == ("launch/Q", "q0:1", 120.0)
    assert s.driven_by("b").name == "b"                   # an input port drives its net
    n3 = s.nets["n3"]
    assert ("n3:1", "n2:1", pytest.approx(0.0005)) in n3.caps     # the coupling capacitor


def test_spef_names_outside_the_map_are_refused(tmp_path):
    from piecegrid.design import spef
    bad = tmp_path / "bad.spef"
    bad.write_text("*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*NAME_MAP\n*1 u1\n\n*D_NET n1 0.1\n*CONN\n*I *9:A I\n*END\n")
    with pytest.raises(PiecegridError, match="bad.spef:8"):
        spef.read(bad)


# ------------------------------------------------------------------ coverage

@pytest.fixture(scope="module")
def survey():
    return coverage.survey("tt")


def test_coverage_counts(survey, figures):
    c = coverage.counts(survey)
    assert c["cells"] == len(coverage.kit_cells("tt")) == len(survey)
    assert c["no_timing"] + c["with_timing"] == c["cells"]
    assert c["supported"] + sum(c["refused"].values()) == c["with_timing"]
    by = {kit.short_name(v.cell): v for v in survey}
    assert by["conb_1"].supported and by["conb_1"].tie
    assert by["dfxtp_1"].supported and by["dfrtp_1"].supported and by["edfxtp_1"].supported   # piecegrid/sequential
    assert by["dlxtp_1"].supported                                                            # a latch
    # scan, two outputs, both async, an active-low latch enable, a latch with a reset
    for name in ("sdfxtp_1", "sedfxtp_1", "edfxbp_1", "dfbbp_1", "dlxtn_1", "dlrtp_1"):
        assert not by[name].supported and "sequential" in by[name].reason, name
    assert not by["sdlclkp_1"].supported and "sequential" in by["sdlclkp_1"].reason   # a clock gate
    assert not by["ebufn_1"].supported and by["ebufn_1"].reason == "tri-state output"
    assert not by["lpflow_clkbufkapwr_1"].supported and "KAPWR" in by["lpflow_clkbufkapwr_1"].message
    assert not by["decap_3"].timed and not by["diode_2"].timed
    assert by["lpflow_lsbuf_lh_isowell_tap_1"].timed          # LEF CLASS WELLTAP, but a level shifter
    assert not kit.is_untimed(kit.lef_macro("lpflow_lsbuf_lh_isowell_tap_1"))
    assert kit.is_untimed(kit.lef_macro("tapvpwrvgnd_1")) and kit.is_untimed(kit.lef_macro("fill_1"))
    for name in ("nand2_1", "a221oi_2", "o311ai_4", "xor3_1", "mux2i_4", "clkdlybuf4s50_1", "buf_16"):
        assert by[name].supported and not by[name].tie, name
    figures.append("coverage: " + "; ".join(coverage.lines(survey, "tt")))


def test_committed_coverage_report_is_current(survey):
    path = REPO / "reports" / "coverage.md"
    provenance.read_header(path)                       # its first line names the run that wrote it
    assert path.read_text().split("\n", 1)[1] == coverage.report(survey, "tt")


# ------------------------------------------------------------------ characterize --cells-from-netlist, refusals

def test_netlist_with_a_flop_is_refused_naming_it_and_the_skipped_cells(tmp_path):
    v = tmp_path / "mixed.v"
    v.write_text("module m (a, y, clk);\n input a, clk; output y; wire q;\n"
                 " sky130_fd_sc_hd__sdfxtp_1 f (.CLK(clk), .D(a), .SCD(a), .SCE(a), .Q(q));\n"
                 " sky130_fd_sc_hd__nand2_1 g (.A(q), .B(a), .Y(y));\n"
                 " sky130_fd_sc_hd__tapvpwrvgnd_1 t ();\nendmodule\n")
    out = tmp_path / "out"
    proc = piecegrid("characterize", "--cells-from-netlist", str(v), "--out", str(out),
                     "--cache", str(tmp_path / "c"))
    assert proc.returncode == 1
    assert "skipped, no timing: tapvpwrvgnd_1" in proc.stdout
    err = proc.stderr.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("piecegrid: error:")
    assert "sky130_fd_sc_hd__sdfxtp_1 is sequential" in err[0] and "--skip-unsupported" in err[0]
    assert not out.exists()


@pytest.mark.parametrize("text,phrase", [
    ("module m (a); input a; sky130_fd_sc_hd__nand9_7 g (.A(a)); endmodule", "unknown cell sky130_fd_sc_hd__nand9_7"),
    ("module m (a); input a; sky130_fd_sc_hd__inv_1 g (a); endmodule", "m.v:1: instance g"),
    ("module m (a); input a; endmodule", "no cell instance"),
])
def test_bad_netlists_are_refused_in_one_line(tmp_path, text, phrase):
    v = tmp_path / "m.v"
    v.write_text(text)
    proc = piecegrid("characterize", "--cells-from-netlist", str(v), "--out", str(tmp_path / "o"),
                     "--cache", str(tmp_path / "c"))
    err = proc.stderr.strip().splitlines()
    assert proc.returncode == 1 and len(err) == 1 and phrase in err[0], proc.stderr


def test_skip_unsupported_needs_a_netlist(tmp_path):
    proc = piecegrid("characterize", "--cells", "nand2_1", "--skip-unsupported", "--out", str(tmp_path / "o"))
    assert proc.returncode == 1 and "--skip-unsupported goes with --cells-from-netlist" in proc.stderr


# ------------------------------------------------------------------ fresh runs: the slice characterised and timed

@pytest.fixture(scope="module")
def slice_library(sample_cache, tmp_path_factory):
    """piecegrid's library of the slice's cells (5x5 log/log), from fresh ngspice runs."""
    from piecegrid.characterize import Characterizer
    from piecegrid.cli import netlist_cells
    from piecegrid.grid import Grid
    from piecegrid.library import cost_note, write_grid
    from piecegrid.runner import Runner, cores
    lines = []
    cells = netlist_cells(SLICE / "gcd_slice.v", "tt", True, lines.append)
    runner = Runner(sample_cache, jobs=cores(), progress=True)
    ch = Characterizer(cells, "tt", runner)
    ch.characterize()
    grid = Grid(5, "log", "log")
    tables = ch.tables([grid])[grid]
    from piecegrid.sequential.flop import characterize as characterize_flops
    characterize_flops(ch.flops, runner, grid, constraint_index=[0.01, 1.5])   # setup/hold at the ends only: cheap
    path = write_grid(ch, grid, tables, tmp_path_factory.mktemp("slice"), "piecegrid_slice", cost_note(runner))
    return {"ch": ch, "path": path, "lines": lines, "cells": cells}


def test_slice_cells_and_the_tie_cell(slice_library):
    from piecegrid.checks import sta as sta_check
    from piecegrid.liberty.reader import read_library
    assert sorted(slice_library["cells"]) == ["buf_2", "clkinv_1", "conb_1", "dfxtp_1", "nand2_1", "o21ai_0"]
    assert not any("not characterised" in x for x in slice_library["lines"])
    assert set(slice_library["ch"].flops) == {"sky130_fd_sc_hd__dfxtp_1"}
    tie = slice_library["ch"].cells["sky130_fd_sc_hd__conb_1"]
    assert tie.functions == {"HI": "1", "LO": "0"}                     # from the DC run of its netlist
    assert tie.arcs == [] and tie.max_capacitance == {}
    _, cells = read_library(slice_library["path"])
    conb = cells["sky130_fd_sc_hd__conb_1"]
    assert conb.timing == [] and conb.pins["HI"]["function"] == "1" and conb.pins["LO"]["function"] == "0"
    counts = sta_check.cell_counts(sta_check.read_liberties([slice_library["path"]]))   # no warning
    assert counts == {"piecegrid_slice": 6}


@pytest.fixture(scope="module")
def slice_timed(slice_library, sample_cache, tmp_path_factory):
    from piecegrid.design import job
    from piecegrid.runner import Runner, cores
    out = tmp_path_factory.mktemp("slice_design")
    log = []
    d = job.prepare(job.Design(SLICE / "gcd_slice.v", SLICE / "gcd_slice.spef", SLICE / "gcd_slice.sdc",
                               slice_library["path"], "tt"), out, log=log.append)
    text, figs = job.run(d, out, Runner(sample_cache, jobs=cores(), progress=True), paths=3)
    return {"design": d, "text": text, "figures": figs, "out": out, "log": "\n".join(log)}


def test_a_library_lacking_a_used_cell_is_refused(slice_library, tmp_path):
    """No design is timed with tables piecegrid did not measure: a library without the slice's flip-flop is
    refused, naming it, before OpenSTA runs."""
    from piecegrid.design import job
    from piecegrid.errors import PiecegridError
    from piecegrid.liberty.reader import cut_cell
    text = slice_library["path"].read_text()
    lib = tmp_path / "no_flop.lib"
    lib.write_text(text.replace(cut_cell(text, "sky130_fd_sc_hd__dfxtp_1"), ""))
    with pytest.raises(PiecegridError, match="no_flop.lib lacks 1 cell kinds gcd_slice.v uses: dfxtp_1"):
        job.prepare(job.Design(SLICE / "gcd_slice.v", SLICE / "gcd_slice.spef", SLICE / "gcd_slice.sdc", lib, "tt"),
                    tmp_path / "out")


def test_slice_timed_with_both_libraries(slice_timed, figures):
    d, text = slice_timed["design"], slice_timed["text"]
    assert "every one in piecegrid_slice.lib" in slice_timed["log"]       # no cell timed with the kit's tables
    assert (slice_timed["out"] / "plots" / "endpoints_setup.png").stat().st_size > 0
    for heading in ("worst setup slack", "setup TNS", "Per endpoint", "**Path 1**", "SPICE as referee"):
        assert heading in text
    wns = slice_timed["figures"]["wns"]
    figures.append(f"gcd_slice worst setup slack: shipped {wns['shipped']:.4f} ns, piecegrid {wns['piecegrid']:.4f} ns")


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_slice_referee_within_the_goal(slice_timed, kind, figures):
    errors = slice_timed["figures"]["referee"][kind]
    rows = [ln for ln in slice_timed["text"].splitlines() if ln.startswith(f"| {kind} |")]
    assert len(rows) == 1 and rows[0].endswith("| none |"), rows        # ngspice saw every edge OpenSTA timed
    figures.append(f"gcd_slice {kind} path against ngspice: piecegrid {100 * errors['piecegrid']:+.2f} %, "
                   f"shipped {100 * errors['shipped']:+.2f} %")
    assert abs(errors["piecegrid"]) <= GOAL, f"{kind}: piecegrid {100 * errors['piecegrid']:+.2f} % against ngspice"
