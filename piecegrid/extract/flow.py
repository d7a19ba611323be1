"""Magic batch extraction of kit cells into one SPICE file the characteriser reads with --netlist.

One cell: fill extract.tcl, run `magic -dnull -noconsole -rcfile <kit magicrc>` in a work folder
under the output folder, read what ext2spice wrote, conform ports and models to the plain
netlist, LVS the C-only netlist against the plain one, and (method "rc") check and correct the
R netlist. A library: every cell, one file, written to a temporary name and renamed; kept as is
when the inputs (layouts, kit files, templates, this code, Magic's version) have not changed.
"""

from __future__ import annotations

import hashlib
import json
import os
import shutil
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import kit, templates
from ..errors import PiecegridError
from . import lvs as lvs_mod
from . import netlist as nl

METHODS = ("c", "rc")
HERE = Path(__file__).parent
TEMPLATE = HERE / "extract.tcl"
TIMEOUT_S = 600
LOG_TAIL = 6            # lines of Magic's log shown in a failure
KEY_LINE = "* piecegrid-extract key "


@dataclass
class CellExtraction:
    cell: str
    method: str
    text: str                    # the .subckt ... .ends block written to the library
    caps: dict                   # net -> NetCaps (fF)
    devices: int
    resistors: int
    capacitors: int


# ------------------------------------------------------------------ kit files

def magicrc() -> Path:
    return _kit("libs.tech", "magic", "sky130A.magicrc")


def mag_file(cell: str) -> Path:
    name = kit.full_name(cell)
    path = kit.pdk_root() / "libs.ref" / kit.LIB / "mag" / f"{name}.mag"
    if not path.is_file():
        raise PiecegridError(f"{name}: no layout {path} in the kit")
    return path


def _kit(*parts) -> Path:
    path = kit.pdk_root().joinpath(*parts)
    if not path.is_file():
        raise PiecegridError(f"kit file missing: {path}")
    return path


def _check_method(method: str) -> str:
    if method not in METHODS:
        raise PiecegridError(f"unknown extraction method '{method}' (known: {', '.join(METHODS)})")
    return method


# ------------------------------------------------------------------ one cell

def run_magic(cell: str, method: str, work: Path) -> Path:
    """Run the Magic template for one cell in `work`; return the folder holding what it wrote."""
    magic = kit.require_tool("magic")
    name = kit.full_name(cell)
    mag = mag_file(cell)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    script = work / "extract.tcl"
    script.write_text(templates.fill(TEMPLATE, cell=name, work=_tcl_word(work.resolve()), mag=_tcl_word(mag),
                                     resistance=int(method == "rc")))
    kit_ext = _ext_files(mag.parent)
    log = work / "magic.log"
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root().parent))
    try:
        with open(log, "w") as fh:
            run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script.resolve())],
                                 cwd=work, stdin=subprocess.DEVNULL, stdout=fh, stderr=subprocess.STDOUT,
                                 env=env, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PiecegridError(f"Magic on {name}: no result in {TIMEOUT_S} s; {_tail(log)}") from None
    new_ext = _ext_files(mag.parent) - kit_ext
    if new_ext:
        raise PiecegridError(f"Magic on {name} wrote {', '.join(sorted(new_ext))} into the kit's {mag.parent}")
    text = log.read_text(errors="replace")
    wanted = [work / f"{name}.c.spice"] + ([work / f"{name}.rc.spice"] if method == "rc" else [])
    if run.returncode != 0 or "PIECEGRID_DONE" not in text or "PIECEGRID_ERROR" in text or \
            not all(p.is_file() for p in wanted):
        raise PiecegridError(f"Magic failed on {name} (exit {run.returncode}, log {log}): {_tail(log)}")
    return work


def _ext_files(folder: Path) -> set:
    return {p.name for p in folder.glob("*.ext")}


def _tail(log: Path) -> str:
    try:
        lines = [ln.strip() for ln in log.read_text(errors="replace").splitlines() if ln.strip()]
    except OSError:
        return "no log"
    return " | ".join(lines[-LOG_TAIL:]) or "empty log"


def _tcl_word(path: Path) -> str:
    text = str(path)
    if any(ch in text for ch in '{}\\ "'):
        raise PiecegridError(f"path {text!r} cannot be passed to Magic (braces, quotes, blanks, backslashes)")
    return "{" + text + "}"


def extract_cell(cell: str, method: str, work: Path) -> CellExtraction:
    """Extract, conform, LVS (and for "rc": check and correct) one cell."""
    _check_method(method)
    plain = kit.subckt(cell)                      # unknown cell: refused here, before Magic runs
    name = plain.name
    mag_file(cell)
    folder = run_magic(cell, method, Path(work))
    plain_net = nl.parse(plain.text, name)
    models = {e.model for e in plain_net.devices()}
    c_only = nl.conform(nl.parse((folder / f"{name}.c.spice").read_text(), name), plain.ports, models)
    reference = folder / "plain.spice"
    reference.write_text(plain.text)
    lvs_layout = folder / f"{name}.c.lvs.spice"
    lvs_layout.write_text(c_only.text())      # (LVS does not depend on element order)
    lvs_mod.lvs(name, lvs_layout, reference, folder / "lvs")
    if method == "c":
        final = c_only
        caps = {n: nl.NetCaps(v * 1e15, v * 1e15, v * 1e15, 1.0) for n, v in nl.cap_totals(c_only).items()}
    else:
        final = nl.conform(nl.parse((folder / f"{name}.rc.spice").read_text(), name), plain.ports, models)
        nl.check_rc_structure(final, c_only)
        caps = nl.correct_rc(final, c_only)
    final.head = [f"* {name}: Magic extraction, method {method} (piecegrid.extract); "
                  f"ports and device names as the kit's plain netlist, LVS-clean against it"]
    final.canonical()
    kinds = [e.kind for e in final.elements]
    return CellExtraction(name, method, final.text(), caps, kinds.count("x"), kinds.count("r"), kinds.count("c"))


# ------------------------------------------------------------------ the library

def _digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def magic_version() -> str:
    magic = kit.require_tool("magic")
    try:
        run = subprocess.run([magic, "--version"], capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        raise PiecegridError("magic --version did not answer in 60 s") from None
    return run.stdout.strip() or run.stderr.strip()


def cache_key(cells: list[str], method: str) -> str:
    """Everything an extraction depends on: layouts, plain subckts, kit rc/tech/netgen setup, templates, code, tools."""
    root = kit.pdk_root()
    parts = {
        "method": method,
        "cells": {kit.full_name(c): [_digest(mag_file(c)), kit.subckt(c).text] for c in cells},
        "magicrc": _digest(magicrc()),
        "tech": _digest(_kit("libs.tech", "magic", "sky130A.tech")),
        "tech_tcl": _digest(_kit("libs.tech", "magic", "sky130A.tcl")),
        "netgen_setup": _digest(lvs_mod.kit_setup()),
        "code": {p.name: _digest(p) for p in sorted(HERE.iterdir()) if p.suffix in (".py", ".tcl")},
        "magic": magic_version(),
        "pdk": str(root),
    }
    return hashlib.sha256(json.dumps(parts, sort_keys=True).encode()).hexdigest()


def library_path(method: str, out_dir: Path) -> Path:
    return Path(out_dir) / f"extracted_{_check_method(method)}.spice"


def extract_library(cells, method: str, out_dir, log=print) -> Path:
    """One SPICE file holding every requested cell, extracted by `method`; returns its path.

    Kept as is when its recorded key (the inputs) is unchanged. Beside it, a JSON record of each
    net's capacitance (C-only, Magic's R flow, corrected) and the element counts.
    """
    _check_method(method)
    cells = list(cells)
    if not cells:
        raise PiecegridError("extract: no cell given")
    names = [kit.full_name(c) for c in cells]
    if len(set(names)) != len(names):
        raise PiecegridError(f"extract: a cell is given twice ({', '.join(cells)})")
    for c in cells:                              # unknown cell or missing layout: refused before Magic runs
        kit.subckt(c)
        mag_file(c)
    kit.require_tool("magic")
    kit.require_tool("netgen")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = library_path(method, out_dir)
    key = cache_key(cells, method)
    if target.is_file() and _recorded_key(target) == key and target.with_suffix(".json").is_file():
        log(f"{target}: inputs unchanged, kept")
        return target
    done = []
    for c in cells:
        r = extract_cell(c, method, out_dir / "work" / method / kit.full_name(c))
        done.append(r)
        log(f"{kit.short_name(r.cell)}: {r.devices} devices, {r.resistors} resistors, {r.capacitors} capacitors; "
            f"LVS clean")
    head = [f"{KEY_LINE}{key}",
            f"* Magic-extracted sky130_fd_sc_hd cells, method {method} "
            f"({'C only' if method == 'c' else 'R and C, substrate caps of resistor nets corrected'}); "
            f"{magic_version()}",
            "* W/L in microns without unit: the deck's .option scale=1e-6 applies, as to the plain netlist's w=...u",
            f"* cells: {' '.join(kit.short_name(n) for n in names)}", ""]
    _write_atomic(target, "\n".join(head) + "\n" + "\n".join(r.text for r in done))
    record = {"method": method, "magic": magic_version(), "key": key,
              "cells": {r.cell: {"devices": r.devices, "resistors": r.resistors, "capacitors": r.capacitors,
                                 "net_capacitance_fF": {n: asdict(v) for n, v in sorted(r.caps.items())}}
                        for r in done}}
    _write_atomic(target.with_suffix(".json"), json.dumps(record, indent=1) + "\n")
    log(f"wrote {target}")
    return target


def _recorded_key(path: Path) -> str | None:
    with open(path) as fh:
        first = fh.readline().rstrip("\n")
    return first[len(KEY_LINE):] if first.startswith(KEY_LINE) else None


def _write_atomic(path: Path, text: str) -> None:
    from ..liberty.writer import write_atomic
    write_atomic(path, text)
