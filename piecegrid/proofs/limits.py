"""Limits that OpenSTA checks: the release library stops max_transition (input pins) and
max_capacitance (outputs) at the tables' certified extrapolation reach; report_check_types must
flag an input slew or a load past it, and nothing just inside it."""

from __future__ import annotations

from pathlib import Path

from .one_cell import run_sta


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
    ins = [p for p, a in cell.pins.items() if a["direction"] == "input"]
    outs = [p for p, a in cell.pins.items() if a["direction"] == "output"]
    text = run_sta("limits.tcl", liberty, cell.name, ins, outs, "report_check_types", slew=f"{slew:.6g}",
                   load=f"{load:.6g}", **{"in": pin}, out=out)
    return parse(text)
