"""The kit is found through PDK_ROOT; unknown cells and broken netlists are refused by name."""

from pathlib import Path

import pytest

from piecegrid import kit
from piecegrid.errors import PiecegridError

CASES = Path(__file__).parent / "cases"


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PiecegridError, match="PDK_ROOT is not set"):
        kit.netlist_file()


def test_pdk_root_without_sky130a(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PiecegridError, match="sky130A not found"):
        kit.models_file()


def test_unknown_cell():
    with pytest.raises(PiecegridError, match="unknown cell sky130_fd_sc_hd__nand9_7"):
        kit.subckt("nand9_7")


def test_netlist_with_a_missing_subckt():
    with pytest.raises(PiecegridError, match="piecegrid_missing_nfet_stack.*not defined"):
        kit.subckt("nand2_1", CASES / "broken_netlist.sp")


def test_cell_pins_and_area_from_lef():
    m = kit.lef_macro("fa_1")
    assert set(m.inputs) == {"A", "B", "CIN"} and set(m.outputs) == {"COUT", "SUM"}
    # the kit's own Liberty gives the same area (it is the reference here, not a source)
    from piecegrid.liberty.reader import shipped_cell
    assert m.area == pytest.approx(shipped_cell(kit.shipped_liberty("tt"), m.name).area, rel=1e-6)
    sub = kit.subckt("sky130_fd_sc_hd__fa_1")
    assert set(sub.ports) >= {"A", "B", "CIN", "COUT", "SUM", "VPWR", "VGND", "VPB", "VNB"}


def test_tool_missing(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(PiecegridError, match="'ngspice' not found"):
        kit.require_tool("ngspice")


def test_trimmed_models_keep_only_what_the_cell_uses():
    used = kit.devices(kit.subckt("nand2_1").text)
    assert used == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
    text = kit.models_for("tt", used).read_text()
    assert "models_fet.spice" in text and "parameters_fet_tt.spice" in text
    for left_out in ("models_bjt", "models_diodes", "corners/tt.spice"):
        assert left_out not in text
    # a device of the legacy files (special_nfet_01v8, in corners/ss.spice) brings that file back
    assert "corners/ss.spice" in kit.models_for("ss", frozenset({"sky130_fd_pr__special_nfet_01v8"})).read_text()


def test_trimmed_models_refuse_an_undefined_device():
    with pytest.raises(PiecegridError, match="no model file defines sky130_fd_pr__nfet_99v9"):
        kit.models_for("tt", frozenset({"sky130_fd_pr__nfet_99v9"}))


def test_trimmed_models_give_the_whole_section_s_numbers():
    """Fresh ngspice runs: the same points with the kit's whole tt section and with the trimmed one."""
    from piecegrid.bench import whole_section
    from piecegrid.cache import Cache
    from piecegrid.characterize import Characterizer
    from piecegrid.grid import Grid
    from piecegrid.measure import run_points
    from piecegrid.runner import Runner
    runner = Runner(Cache(None), progress=False)
    ch = Characterizer(["nand2_1"], "tt", runner)
    ch.characterize()
    cd = next(iter(ch.cells.values()))
    arc = cd.arcs[0]
    i1, i2 = ch.grid_indices(cd, arc.out, Grid(5, "log", "log"))
    points = ch.points_at([arc], i1[[0, 4]], i2[[0, 2, 4]])
    whole = whole_section(ch)
    assert "models_bjt" not in cd.circ.models.read_text()
    a = run_points(Runner(Cache(None), progress=False), ch.measurers(), points)
    b = run_points(Runner(Cache(None), progress=False), whole, points)
    def measured(r):          # ngspice's printed values; the process time kept beside them differs
        return {k: v for k, v in r.raw.items() if not k.startswith("_")}
    for x, y in zip(a, b):
        assert measured(x) == measured(y), x.point.label


def test_content_file_written_by_many_threads_at_once(tmp_path, monkeypatch):
    """The study's sets run in threads of one process and ask for the same netlist file at once: each gets
    the file, whole (a temp name per process once made one thread's rename fail: FileNotFoundError)."""
    import threading
    import tempfile
    from piecegrid import kit
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    text = "* the same text\n" + "x" * 200000 + "\n"
    start, got, errors = threading.Barrier(12), [], []

    def one():
        try:
            start.wait()
            got.append(kit.content_file("piecegrid-test-content", "cell", ".sp", text))
        except BaseException as exc:
            errors.append(exc)
    threads = [threading.Thread(target=one) for _ in range(12)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert not errors, errors
    assert len(set(got)) == 1 and got[0].read_text() == text
    assert [p.name for p in got[0].parent.iterdir()] == [got[0].name]      # no temp file left behind


def test_cell_footprint_is_the_kits_read_from_its_liberty():
    """kit.cell_footprint: the string the kit's shipped Liberty gives the cell (read here on its own from the
    cell's group), not a name worked out: bufbuf_8's is sky130_fd_sc_hd__buf, not ..._bufbuf."""
    import re
    from piecegrid.liberty.text import find_group
    for corner in ("tt", "ss"):
        text = kit.shipped_liberty(corner).read_text()
        for cell, family in (("nand2_1", "nand2"), ("bufbuf_8", "buf"), ("dfxtp_1", "dfxtp"), ("clkinv_8", "clkinv")):
            a, b = find_group(text, rf'cell\s*\(\s*"sky130_fd_sc_hd__{cell}"\s*\)')
            shipped = re.search(r'^\s*cell_footprint\s*:\s*"([^"]+)"', text[a:b], re.M).group(1)
            assert shipped == f"sky130_fd_sc_hd__{family}"
            assert kit.cell_footprint(cell, corner) == (shipped, kit.shipped_liberty(corner).name)
