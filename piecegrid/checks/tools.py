"""Run a tool on a filled script and return what it printed; failures name the tool and the file."""

from __future__ import annotations

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .. import interrupt
from ..errors import PiecegridError
from ..kit import require_tool


def run_script(tool: str, args: list[str], script_name: str, script: str, timeout: float = 600) -> tuple[int, str, Path]:
    """Write `script` into a fresh folder, run `tool args script` there; (exit code, output, folder)."""
    exe = require_tool(tool)
    folder = Path(tempfile.mkdtemp(prefix=f"piecegrid-{tool}-"))
    try:
        path = folder / script_name
        path.write_text(script)
        # ABC hangs where TERM is unset/dumb and TMPDIR is long; give it a short one.
        env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
        try:
            proc = interrupt.run([exe, *args, str(path)], timeout=timeout, cwd=folder, env=env)
        except subprocess.TimeoutExpired:
            raise PiecegridError(f"{tool} timed out after {timeout:.0f} s on {script_name}") from None
    except BaseException:          # a timeout, SIGINT or SIGTERM: leave no folder behind
        shutil.rmtree(folder, ignore_errors=True)
        raise
    return proc.returncode, proc.stdout + proc.stderr, folder
