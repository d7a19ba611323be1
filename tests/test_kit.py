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
