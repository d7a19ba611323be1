"""Run one filled deck in one ngspice process and read back its PT lines."""

from __future__ import annotations

import subprocess
import tempfile
from pathlib import Path

from .. import interrupt
from ..errors import PiecegridError
from ..kit import require_tool

DONE = "PIECEGRID_DONE"


def _float(text: str):
    try:
        return float(text)
    except ValueError:
        return None


def parse(stdout: str) -> dict[str, dict[str, float | None]]:
    """PT lines -> {point id: {name: value or None}}; None marks a measurement ngspice could not make."""
    out: dict[str, dict[str, float | None]] = {}
    for line in stdout.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "PT":
            continue
        fields = {}
        for w in words[2:]:
            key, _, val = w.partition("=")
            fields[key] = _float(val) if val else None
        out[words[1]] = fields
    return out


def _errors(text: str, limit: int = 2) -> str:
    lines = [ln.strip() for ln in text.splitlines()
             if ("rror" in ln or "fatal" in ln.lower() or "abort" in ln.lower()) and "meas" not in ln.lower()
             and "no such variable" not in ln]
    return "; ".join(lines[:limit])


def run(deck_text: str, label: str, timeout: float) -> dict[str, dict[str, float | None]]:
    """Run a deck; a crash, a timeout or a deck ngspice refuses raises, naming `label`."""
    exe = require_tool("ngspice")
    with tempfile.TemporaryDirectory(prefix="piecegrid-") as tmp:
        path = Path(tmp) / "deck.sp"
        path.write_text(deck_text)
        try:
            proc = interrupt.run([exe, "-b", str(path)], timeout=timeout, cwd=tmp)
        except subprocess.TimeoutExpired:
            raise PiecegridError(f"ngspice timed out after {timeout:.0f} s on {label}") from None
    text = proc.stdout + "\n" + proc.stderr
    if DONE not in proc.stdout:
        why = _errors(text) or (text.strip().splitlines() or ["no output"])[-1]
        raise PiecegridError(f"ngspice failed (exit {proc.returncode}) on {label}: {why}")
    return parse(proc.stdout)
