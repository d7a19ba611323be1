"""Limits that OpenSTA checks: the release library stops max_transition (input pins) and
max_capacitance (outputs) at the tables' certified extrapolation reach; report_check_types must
flag an input slew or a load past it, and nothing just inside it."""

from __future__ import annotations

import shutil
import tempfile
from pathlib import Path

from .. import templates
from ..checks.sta import complaints
from ..checks.tools import run_script
from ..errors import PiecegridError

HERE = Path(__file__).parent


def parse(text: str) -> dict[str, set]:
    """pin (instance/pin) -> the checks it violates ('max_slew', 'max_capacitance')."""
    out: dict[str, set] = {}
    section = None
    for line in text.splitlines():
        s = line.strip()
        if s in ("max slew", "max capacitance"):
            section = s.replace(" ", "_")
        elif section and s.endswith("(VIOLATED)"):
            out.setdefault(s.split()[0], set()).add(section)
    return out


def violations(liberty: Path, cell, pin: str, out: str, slew: float, load: float) -> dict[str, set]:
    """OpenSTA's max_slew / max_capacitance violations of one instance of `cell` (a reader Cell)
    driven at `pin` with input slew `slew` and loaded at `out` with `load`."""
    top = "piecegrid_one_cell"
    ins = [p for p, a in cell.pins.items() if a["direction"] == "input"]
    outs = [p for p, a in cell.pins.items() if a["direction"] == "output"]
    ports = ins + outs
    verilog = templates.fill(HERE / "one_cell.v", top=top, ports=", ".join(ports),
                             declarations="\n".join([f"  input {p};" for p in ins] + [f"  output {p};" for p in outs]),
                             cell=cell.name, connections=", ".join(f".{p}({p})" for p in ports))
    with tempfile.TemporaryDirectory(prefix="piecegrid-limits-") as tmp:
        vpath = Path(tmp) / "one_cell.v"
        vpath.write_text(verilog)
        script = templates.fill(HERE / "limits.tcl", liberty=Path(liberty).resolve(), verilog=vpath, top=top,
                                slew=f"{slew:.6g}", load=f"{load:.6g}", **{"in": pin}, out=out)
        code, text, folder = run_script("sta", ["-no_init", "-no_splash", "-exit"], "limits.tcl", script)
        shutil.rmtree(folder, ignore_errors=True)
    if code != 0 or "PIECEGRID_LIMITS_DONE" not in text:
        raise PiecegridError(f"OpenSTA report_check_types on {cell.name} failed: {text.strip()[-300:]}")
    bad = complaints(text)
    if bad:
        raise PiecegridError(f"OpenSTA report_check_types on {cell.name}: {bad[0]}")
    return parse(text)
