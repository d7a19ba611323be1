"""Run one filled deck in one ngspice process and read back its PT lines.

ngspice writes its own messages (a transient it aborted, "Timestep too small")
to stderr and the control block's echo lines to stdout, so the two cannot be put
back in order afterwards. With `-o LOG` it writes both to LOG, in the order they
happened: a message is then read as belonging to the point whose PT line follows it.
"""

from __future__ import annotations

import subprocess
import tempfile
from pathlib import Path

from .. import interrupt
from ..errors import PiecegridError
from ..kit import require_tool

DONE = "PIECEGRID_DONE"
ABORTED = "aborted"          # the field a point's result gets when ngspice aborted its analysis
# what ngspice prints when it gives up on an analysis (ngspice-45: "doAnalyses: TRAN:  Timestep too
# small; ...", then "tran simulation(s) aborted")
_ABORT_SIGNS = ("timestep too small", "simulation(s) aborted", "simulation aborted")


def _float(text: str):
    try:
        return float(text)
    except ValueError:
        return None


def parse(log: str) -> dict[str, dict[str, float | str | None]]:
    """PT lines -> {point id: {name: value or None}}; None marks a measurement ngspice could not make.

    A point may print several PT lines (their fields are merged). ngspice's abort messages since the
    previous point's last PT line are kept under ABORTED in the point's fields, so the point that
    reads its result can refuse it by name.
    """
    out: dict[str, dict[str, float | str | None]] = {}
    aborts: list[str] = []
    for line in log.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "PT":
            if any(s in line.lower() for s in _ABORT_SIGNS):
                aborts.append(" ".join(words))
            continue
        fields = out.setdefault(words[1], {})
        for w in words[2:]:
            key, _, val = w.partition("=")
            fields[key] = _float(val) if val else None
        if aborts:
            fields[ABORTED] = "; ".join(aborts)
            aborts = []
    return out


def _errors(text: str, limit: int = 2) -> str:
    lines = [ln.strip() for ln in text.splitlines()
             if ("rror" in ln or "fatal" in ln.lower() or "abort" in ln.lower()) and "meas" not in ln.lower()
             and "no such variable" not in ln]
    return "; ".join(lines[:limit])


def run(deck_text: str, label: str, timeout: float) -> dict[str, dict[str, float | str | None]]:
    """Run a deck; a crash, a timeout or a deck ngspice refuses raises, naming `label`."""
    exe = require_tool("ngspice")
    with tempfile.TemporaryDirectory(prefix="piecegrid-") as tmp:
        path = Path(tmp) / "deck.sp"
        log = Path(tmp) / "deck.log"
        path.write_text(deck_text)
        try:
            proc = interrupt.run([exe, "-b", "-o", str(log), str(path)], timeout=timeout, cwd=tmp)
        except subprocess.TimeoutExpired:
            raise PiecegridError(f"ngspice timed out after {timeout:.0f} s on {label}") from None
        logged = log.read_text(errors="replace") if log.is_file() else ""
    if DONE not in logged:
        text = logged + "\n" + proc.stdout + "\n" + proc.stderr
        why = _errors(text) or (text.strip().splitlines() or ["no output"])[-1]
        raise PiecegridError(f"ngspice failed (exit {proc.returncode}) on {label}: {why}")
    return parse(logged)
