"""The command line: one-line errors on bad input, non-zero exit, nothing half-written."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
REPO = Path(__file__).resolve().parent.parent


def piecegrid(*args, env=None, cwd=None):
    return subprocess.run([sys.executable, "-m", "piecegrid", *args], capture_output=True, text=True,
                          env={**os.environ, **(env or {})}, cwd=cwd or REPO, timeout=600)


def assert_refused(proc, *words, out: Path | None = None):
    assert proc.returncode != 0
    lines = proc.stderr.strip().splitlines()
    assert len(lines) == 1, proc.stderr
    assert lines[0].startswith("piecegrid: error:")
    for w in words:
        assert w in lines[0], lines[0]
    if out is not None:
        assert not out.exists() or not any(out.iterdir()), list(out.iterdir())


def test_help_explains_every_option():
    proc = piecegrid("characterize", "--help")
    assert proc.returncode == 0
    for opt in ("--cells", "--size", "--spacing", "--corner", "--out", "-j", "--cache", "--netlist",
                "--header-liberty", "--check"):
        assert opt in proc.stdout
    assert "uniform" in proc.stdout and "log" in proc.stdout


@pytest.fixture
def out(tmp_path):
    return tmp_path / "out"


def test_unknown_cell(out, tmp_path):
    proc = piecegrid("characterize", "--cells", "nand9_7", "--size", "5", "--out", str(out),
                     "--cache", str(tmp_path / "c"))
    assert_refused(proc, "unknown cell", "sky130_fd_sc_hd__nand9_7", out=out)


def test_sequential_cell_not_done_is_refused(out, tmp_path):
    proc = piecegrid("characterize", "--cells", "sdfxtp_1", "--size", "5", "--out", str(out),
                     "--cache", str(tmp_path / "c"))
    assert_refused(proc, "sky130_fd_sc_hd__sdfxtp_1 is sequential", "CLK", "SCD", "not supported yet", out=out)


def test_missing_kit(out, tmp_path):
    proc = piecegrid("characterize", "--cells", "nand2_1", "--out", str(out), "--cache", str(tmp_path / "c"),
                     env={"PDK_ROOT": str(tmp_path / "nowhere")})
    assert_refused(proc, "sky130A not found under PDK_ROOT", out=out)


def test_broken_netlist(out, tmp_path):
    proc = piecegrid("characterize", "--cells", "nand2_1", "--out", str(out), "--cache", str(tmp_path / "c"),
                     "--netlist", str(CASES / "broken_netlist.sp"))
    assert_refused(proc, "piecegrid_missing_nfet_stack", "not defined", out=out)


def test_malformed_header_liberty(out, tmp_path):
    proc = piecegrid("characterize", "--cells", "nand2_1", "--out", str(out), "--cache", str(tmp_path / "c"),
                     "--header-liberty", str(CASES / "malformed_header.lib"))
    assert_refused(proc, "malformed Liberty header", "malformed_header.lib", out=out)


def test_ngspice_crash(out, tmp_path):
    path = f"{CASES / 'crashing_ngspice'}{os.pathsep}{os.environ['PATH']}"
    proc = piecegrid("characterize", "--netlist-kind", "plain", "--cells", "nand2_1", "--out", str(out), "--no-cache",
                     env={"PATH": path})
    assert_refused(proc, "ngspice failed", "sky130_fd_sc_hd__nand2_1", out=out)


def test_characterize_writes_the_named_library(sample, sample_cache, tmp_path):
    """The command line on the CI sample's cache: writes DIR/<library name>.lib, simulating nothing new."""
    out = tmp_path / "lib"
    proc = piecegrid("characterize", "--netlist-kind", "plain", "--cells", "clkinv_8,nand2_1,fa_1,buf_1", "--size", "5",
                     "--spacing", "log,log", "--out", str(out), "--cache", str(sample_cache.path.parent),
                     "--quiet")
    assert proc.returncode == 0, proc.stderr
    lib = out / "piecegrid_tt_5x5_log_log.lib"
    assert lib.is_file()
    assert " 0 ngspice points" in proc.stdout
    # the command line adds what the results cost to the library's comment; the rest is the same file
    text = lib.read_text().splitlines(keepends=True)
    cost = [ln for ln in text if ln.startswith("  /* ngspice: ")]
    assert len(cost) == 1 and "0 simulated in this run" in cost[0], cost
    assert "".join(ln for ln in text if ln not in cost) == sample[2].read_text()


def _stub_env(tmp_path):
    calls = tmp_path / "ngspice_calls"
    return calls, {"PATH": f"{CASES / 'counting_ngspice'}{os.pathsep}{os.environ['PATH']}",
                   "PIECEGRID_NGSPICE_CALLS": str(calls), "TMPDIR": str(tmp_path)}


@pytest.mark.parametrize("force", [False, True])
def test_another_cell_set_is_not_overwritten_without_force(force, out, tmp_path):
    """A library of another cell set in --out is refused up front; --force lets the run go on (to the stand-in)."""
    out.mkdir()
    target = out / "piecegrid_tt_5x5_log_log.lib"
    target.write_text((CASES / "two_cells.lib").read_text())
    calls, env = _stub_env(tmp_path)
    proc = piecegrid("characterize", "--netlist-kind", "plain", "--cells", "clkinv_1", "--size", "5", "--spacing", "log", "--out", str(out),
                     "--no-cache", "-j", "1", *(["--force"] if force else []), env=env, cwd=tmp_path)
    if force:
        assert_refused(proc, "ngspice failed")
        assert calls.is_file()
    else:
        assert_refused(proc, str(target), "another cell set", "inv, nand2", "--force")
        assert not calls.exists()
    assert target.read_text() == (CASES / "two_cells.lib").read_text()


def test_the_same_cell_set_may_be_rewritten(out, tmp_path):
    """A rerun of the same cells into the same --out is not refused (it reaches the simulator)."""
    out.mkdir()
    (out / "piecegrid_tt_5x5_log_log.lib").write_text(
        'library ("x") {\n  cell ("sky130_fd_sc_hd__nand2_1") {\n  }\n}\n')
    calls, env = _stub_env(tmp_path)
    proc = piecegrid("characterize", "--netlist-kind", "plain", "--cells", "nand2_1", "--size", "5", "--out", str(out), "--no-cache",
                     "-j", "1", env=env, cwd=tmp_path)
    assert_refused(proc, "ngspice failed")
    assert calls.is_file()


def test_characterize_release_writes_each_cell_on_its_certified_grid(tmp_path, sample_cache):
    """--release: buf_1 on the grid certify.py releases (its certificate in the timing group), the tie cell
    beside it; OpenSTA and Yosys read the file (--check)."""
    cache = Path(sample_cache.path).parent
    proc = piecegrid("characterize", "--netlist-kind", "plain", "--cells", "buf_1,conb_1", "--release", "--out", str(tmp_path), "--cache",
                     str(cache), "--check", "--quiet")
    assert proc.returncode == 0, proc.stderr
    lib = tmp_path / "piecegrid_tt_release.lib"
    text = lib.read_text()
    assert "certified: worst bilinear error against ngspice" in text and "NOT CERTIFIED" not in text
    assert 'cell ("sky130_fd_sc_hd__conb_1")' in text and "on certified release grids" in proc.stdout
    assert "OpenSTA read piecegrid_tt_release.lib: 2 of 2 cells, no error, no warning" in proc.stdout
    # the header comment as the design report reads it: every line, the release list grouped by size
    from piecegrid.design.job import comment_paragraph, library_comment
    lines = library_comment(lib)
    assert lines[-1].startswith("ngspice:") and any(ln.startswith("buf_1: ") for ln in lines), lines
    size = next(ln for ln in lines if ln.startswith("buf_1: ")).split()[1].split("x")[0]
    assert f"{size}x{size}: buf_1 (" in comment_paragraph(lines)


def test_name_ending_in_lib_is_the_file_name(tmp_path):
    """`--name my.lib` writes my.lib (not my.lib.lib); `--name my` writes my.lib. (The corpus refuses
    `--name mine.lib` over another cell set's mine.lib, naming that file.)"""
    from piecegrid.cli import library_file, parser
    assert library_file(tmp_path, "my.lib") == tmp_path / "my.lib"
    assert library_file(tmp_path, "my") == tmp_path / "my.lib"
    assert library_file(tmp_path, "my.lib").stem == "my"
    args = parser().parse_args(["characterize", "--cells", "nand2_1", "--out", str(tmp_path), "--name", "my.lib"])
    assert args.name == "my.lib"


def test_help_says_what_the_commands_do():
    """The top-level help gives study's default job (every corner, both netlist kinds); every command's
    --help has a description; --corner of characterize names the corners; study has one corner option."""
    top = piecegrid("--help").stdout
    import re
    study_line = " ".join(re.search(r"^ +study +(.*?)^ +coverage ", top, re.S | re.M).group(1).split())
    assert "every corner" in study_line and "plain and extracted" in study_line, study_line
    from piecegrid.cli import parser
    sub = next(a for a in parser()._actions if a.dest == "command")
    for name, p in sub.choices.items():
        assert p.description, f"`piecegrid {name} --help` has no description"
    study = piecegrid("study", "--help").stdout
    assert "--corners" in study and "--corner " not in study and "--corner\n" not in study


def test_jobs_default_to_the_cores_this_process_may_use():
    """-j defaults to len(os.sched_getaffinity(0)): pinned to one core, the help says 1."""
    from piecegrid.cli import parser
    n = len(os.sched_getaffinity(0))
    for argv in (["characterize", "--cells", "nand2_1", "--out", "o"], ["study"], ["verify", "x.lib", "--cells", "a"],
                 ["design", "--verilog", "v", "--spef", "s", "--sdc", "c", "--liberty", "l"]):
        assert parser().parse_args(argv).jobs == n, argv
    one = sorted(os.sched_getaffinity(0))[0]
    proc = subprocess.run(["taskset", "-c", str(one), sys.executable, "-m", "piecegrid", "characterize", "--help"],
                          capture_output=True, text=True, cwd=REPO, timeout=120)
    assert proc.returncode == 0, proc.stderr
    assert "1 here" in " ".join(proc.stdout.split()), proc.stdout


def test_cache_defaults_to_the_checkouts_wherever_run_from(tmp_path):
    """The default --cache is <checkout>/build/cache, found from the package, not from the current folder."""
    from piecegrid.cache import default_folder
    from piecegrid.cli import parser
    assert default_folder() == REPO / "build" / "cache"
    for argv in (["characterize", "--cells", "nand2_1", "--out", "o"], ["study"], ["verify", "x.lib", "--cells", "a"],
                 ["design", "--verilog", "v", "--spef", "s", "--sdc", "c", "--liberty", "l"]):
        assert parser().parse_args(argv).cache == REPO / "build" / "cache", argv
    proc = piecegrid("characterize", "--help", cwd=tmp_path, env={"PYTHONPATH": str(REPO)})
    assert proc.returncode == 0 and str(REPO / "build" / "cache") in proc.stdout, proc.stdout


def test_characterize_defaults_to_extracted_netlists(sample_cache, tmp_path):
    """Post-layout by default: with no --netlist-kind, `characterize` Magic-extracts the cell, LVS-checks it and
    characterises the extraction; the file name and the header comment say so, and OpenSTA reads it. One small
    cell (inv_1, 5x5): the only test in CI that starts an extraction for `characterize`."""
    cache = Path(sample_cache.path).parent
    proc = piecegrid("characterize", "--cells", "inv_1", "--size", "5", "--out", str(tmp_path), "--cache", str(cache),
                     "--quiet", "--check")
    assert proc.returncode == 0, proc.stderr
    lib = tmp_path / "piecegrid_tt_extracted_5x5_log_log.lib"
    assert "inv_1: " in proc.stdout and "LVS clean" in proc.stdout or "inputs unchanged, kept" in proc.stdout
    head = lib.read_text().split("cell (")[0]
    assert "the extracted netlists of extracted_c.spice" in head
    assert "Magic-extracted (C only) and LVS-checked" in head
    assert "OpenSTA read piecegrid_tt_extracted_5x5_log_log.lib: 1 of 1 cells, no error, no warning" in proc.stdout
    plain = piecegrid("characterize", "--netlist-kind", "plain", "--cells", "inv_1", "--size", "5", "--out",
                      str(tmp_path), "--cache", str(cache), "--quiet")
    assert plain.returncode == 0, plain.stderr
    text = (tmp_path / "piecegrid_tt_5x5_log_log.lib").read_text().split("cell (")[0]
    assert "the kit's plain netlists" in text and "Magic" not in text


def test_readme_table_of_commands_is_the_help():
    """The README's table of commands holds every command `piecegrid --help` lists, each with its help text, and no
    other."""
    import re
    from piecegrid.cli import parser
    text = (REPO / "README.md").read_text()
    section = re.search(r"^## Commands\n(.*?)^## ", text, re.S | re.M).group(1)
    rows = dict(re.findall(r"^\| `([a-z]+)` \| (.*?) \|$", section, re.M))
    sub = next(a for a in parser()._actions if a.dest == "command")
    helps = {ca.dest: ca.help for ca in sub._choices_actions}
    assert set(helps) == set(sub.choices)
    assert rows == helps
    top = piecegrid("--help").stdout
    for name, help_text in helps.items():
        assert " ".join(help_text.split()) in " ".join(top.split()), name
