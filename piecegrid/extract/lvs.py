"""Netgen LVS of an extracted cell against the kit's plain netlist, run directly (`netgen -batch lvs`).

The setup is the kit's `sky130A_setup.tcl` (device rules: source/drain permutable, parallel
fingers merged, W and L within 1 %), sourced by piecegrid's `lvs_setup.tcl`, which also ignores
netgen class `c`: the parasitic capacitors, which the plain netlist does not have. Resistors are
not ignored: the R extraction splits nets, so LVS is run on the C-only netlist of the same Magic
extraction and the R netlist is tied to it by `netlist.check_rc_structure`.
"""

from __future__ import annotations

import subprocess
from pathlib import Path

from .. import kit, templates
from ..errors import PiecegridError

SETUP = Path(__file__).with_name("lvs_setup.tcl")
MATCH = "Final result: Circuits match uniquely."
TIMEOUT_S = 300


def kit_setup() -> Path:
    path = kit.pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    if not path.is_file():
        raise PiecegridError(f"kit file missing: {path}")
    return path


def lvs(cell: str, layout: Path, reference: Path, work: Path) -> Path:
    """Compare subckt `cell` of `layout` with that of `reference`; return the log, or raise naming the cell."""
    netgen = kit.require_tool("netgen")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    setup = work / "lvs_setup.tcl"
    setup.write_text(templates.fill(SETUP, kit_setup=_tcl_word(kit_setup())))
    log = work / "lvs.log"
    log.unlink(missing_ok=True)
    try:
        run = subprocess.run([netgen, "-batch", "lvs", f"{Path(layout).resolve()} {cell}",
                              f"{Path(reference).resolve()} {cell}", str(setup.resolve()), str(log.resolve())],
                             cwd=work, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PiecegridError(f"LVS {cell}: netgen did not finish in {TIMEOUT_S} s") from None
    (work / "lvs.stdout").write_text(run.stdout + run.stderr)
    text = log.read_text(errors="replace") if log.is_file() else ""
    reason = verdict(text + "\n" + run.stdout)
    if run.returncode != 0 and reason is None:
        reason = f"netgen exit {run.returncode}"
    if reason is not None:
        raise PiecegridError(f"LVS {cell}: extracted netlist does not match the plain netlist ({reason}); see {log}")
    return log


def verdict(text: str) -> str | None:
    """None when netgen says the circuits match uniquely with no property error and pins matched; else why not."""
    if "Property errors were found" in text or "property errors" in text:
        return "device properties (W/L) differ"
    if "failed pin matching" in text:
        return "pins do not match"
    if "do not match" in text or "MISMATCH" in text:
        return "devices or connectivity differ"
    if MATCH not in text:
        return "netgen gave no verdict"
    return None


def _tcl_word(path: Path) -> str:
    text = str(path)
    if any(ch in text for ch in '{}\\'):
        raise PiecegridError(f"path {text} cannot be passed to Tcl")
    return "{" + text + "}"
