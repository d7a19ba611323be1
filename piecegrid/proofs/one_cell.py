"""One instance of one cell, every pin a port (one_cell.v), under an OpenSTA script of the proofs."""

from __future__ import annotations

import shutil
import tempfile
from pathlib import Path

from .. import templates
from ..checks.sta import complaints
from ..checks.tools import run_script
from ..errors import PiecegridError

HERE = Path(__file__).parent
TOP = "piecegrid_one_cell"


def run_sta(tcl: str, liberty: Path, cell: str, inputs: list[str], outputs: list[str], what: str,
            **values) -> str:
    """Fill HERE/tcl (or tcl, a path elsewhere; with liberty, verilog, top and `values`) around one instance u1 of `cell`, run
    OpenSTA on it; its output, which must end with PIECEGRID_<TCL STEM>_DONE and hold no warning."""
    ports = inputs + outputs
    decl = "\n".join([f"  input {p};" for p in inputs] + [f"  output {p};" for p in outputs])
    verilog = templates.fill(HERE / "one_cell.v", top=TOP, ports=", ".join(ports), declarations=decl,
                             cell=cell, connections=", ".join(f".{p}({p})" for p in ports))
    done = f"PIECEGRID_{Path(tcl).stem.upper()}_DONE"
    with tempfile.TemporaryDirectory(prefix="piecegrid-onecell-") as tmp:
        vpath = Path(tmp) / "one_cell.v"
        vpath.write_text(verilog)
        script = templates.fill(HERE / tcl, liberty=Path(liberty).resolve(), verilog=vpath, top=TOP, **values)
        code, text, folder = run_script("sta", ["-no_init", "-no_splash", "-exit"], Path(tcl).name, script)
        shutil.rmtree(folder, ignore_errors=True)
    if code != 0 or done not in text:
        raise PiecegridError(f"OpenSTA {what} on {cell} failed: {text.strip()[-300:]}")
    bad = complaints(text)
    if bad:
        raise PiecegridError(f"OpenSTA {what} on {cell}: {bad[0]}")
    return text
