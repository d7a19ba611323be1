"""Where the process kit and the tools are, and what the kit says about a cell.

Everything is found under $PDK_ROOT/sky130A; no machine path is written here.
From the kit we take: the cell netlist (plain, no parasitics), the device models,
pin directions and area from the LEF, and the shipped Liberty's header (units,
thresholds) plus its tables, which serve only as the comparison reference.
"""

from __future__ import annotations

import os
import re
import shutil
import threading
from contextlib import contextmanager
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .errors import PiecegridError
from .liberty.text import cell_heads, owner

LIB = "sky130_fd_sc_hd"
PREFIX = LIB + "__"
POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}


@dataclass(frozen=True)
class Corner:
    name: str          # piecegrid's name: tt, ss, ff
    models: str        # section of libs.tech/combined/sky130.lib.spice
    liberty: str       # shipped Liberty for the same PVT (header + reference tables)


CORNERS = {
    "tt": Corner("tt", "tt", "sky130_fd_sc_hd__tt_025C_1v80.lib"),
    "ss": Corner("ss", "ss", "sky130_fd_sc_hd__ss_100C_1v60.lib"),
    "ff": Corner("ff", "ff", "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
}


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise PiecegridError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})") from None


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PiecegridError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    kit = Path(root) / "sky130A"
    if not kit.is_dir():
        raise PiecegridError(f"sky130A not found under PDK_ROOT ({root})")
    return kit


def _kit_file(*parts: str) -> Path:
    path = pdk_root().joinpath(*parts)
    if not path.is_file():
        raise PiecegridError(f"kit file missing: {path}")
    return path


def models_file() -> Path:
    # The combined library loads several times faster in ngspice than libs.tech/ngspice's.
    return _kit_file("libs.tech", "combined", "sky130.lib.spice")


# ---------------------------------------------------------------- models a netlist needs

_INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.IGNORECASE)
_DEFINE = re.compile(r"^\s*\.(?:subckt|model)\s+(\S+)", re.IGNORECASE)
_DEVICE = re.compile(r"\b(sky130_fd_pr__\w+)")


def devices(text: str) -> frozenset[str]:
    """The kit device names (sky130_fd_pr__*) a netlist text instantiates."""
    return frozenset(_DEVICE.findall(text))


@lru_cache(maxsize=64)
def _defines(path: Path) -> frozenset[str]:
    """Device names a model file defines, following its own .include lines (bins' .N suffix dropped)."""
    names = set()
    for line in path.read_text(errors="replace").splitlines():
        m = _DEFINE.match(line)
        if m:
            names.add(re.sub(r"\.\d+$", "", m.group(1)))
        m = _INCLUDE.match(line)
        if m and (path.parent / m.group(1)).is_file():
            names |= _defines((path.parent / m.group(1)).resolve())
    return frozenset(names)


def _section(lib: Path, name: str) -> list[str]:
    lines, inside = [], False
    for line in lib.read_text().splitlines():
        w = line.split()
        if w[:1] == [".lib"] and len(w) == 2 and w[1] == name:
            inside = True
        elif w[:1] == [".endl"] and inside:
            return lines
        elif inside:
            lines.append(line)
    raise PiecegridError(f"{lib}: no section '.lib {name}'")


def models_for(section: str, used: frozenset[str]) -> Path:
    """A model library for `section` that loads only the kit files the devices `used` need.

    The kit's section includes every device family of sky130 (2 MB of FET bins, BJTs, diodes,
    resistors, capacitors, the legacy discrete and RF models); ngspice spends about 6.5 s parsing
    them per process, 0.2 s for the FET files a standard cell uses. We keep the section's own
    .param lines, every parameters_* and models_global file (they define what the models read),
    and each other include that defines a device in `used`; the rest is left out. Nothing is
    copied: the file only names the kit's files by absolute path. Written once per content, in
    the run's temporary folder (run_folder()), and checked: a device that no kept file defines raises.
    """
    lib = models_file()
    kept, covered = [], set()
    for line in _section(lib, section):
        m = _INCLUDE.match(line)
        if not m:
            kept.append(line)
            continue
        target = (lib.parent / m.group(1)).resolve()
        defined = _defines(target) if target.is_file() else frozenset()
        base = target.name
        if base.startswith("parameters_") or base == "models_global.spice" or defined & used:
            kept.append(f'.include "{target}"')
            covered |= defined & used
    missing = sorted(used - covered)
    if missing:
        raise PiecegridError(f"{lib} section {section}: no model file defines {', '.join(missing)}")
    text = f"* piecegrid: the kit's section {section} of {lib}, only the files for {' '.join(sorted(used))}\n" \
           f".lib {section}\n" + "\n".join(kept) + f"\n.endl {section}\n"
    return content_file("piecegrid-models", f"sky130_{section}", ".lib", text)


_run: dict = {"path": None, "owner": None}
_run_lock = threading.Lock()


def run_folder() -> Path:
    """This run's own temporary folder, made on first use in the system's temporary folder
    (piecegrid-run-XXXXXXXX): the netlist copies and trimmed model lists of content_file() go there, so two
    runs never share or race on them. Removed by end_run(): the command line calls it as it ends (a signal
    too), and it is registered at exit for any other use. Only the process that made it removes it."""
    import atexit
    import tempfile
    with _run_lock:
        if _run["path"] is None:
            _run["path"], _run["owner"] = Path(tempfile.mkdtemp(prefix="piecegrid-run-")), os.getpid()
            atexit.register(end_run)
        return _run["path"]


def end_run() -> None:
    """Remove this run's temporary folder (nothing if none was made, or if another process made it)."""
    import shutil
    with _run_lock:
        path, owner = _run["path"], _run["owner"]
        if path is None or owner != os.getpid():
            return
        _run["path"] = _run["owner"] = None
    shutil.rmtree(path, ignore_errors=True)


@contextmanager
def run_scope():
    """Within: a run whose temporary folder (if it makes one) is removed as the block ends, however it ends.
    A folder already made before the block (a caller's, in the same process) is left to its maker."""
    with _run_lock:
        before = _run["path"]
    try:
        yield
    finally:
        if before is None:
            end_run()


def content_file(folder_name: str, stem: str, suffix: str, text: str) -> Path:
    """`text` in this run's temporary folder (run_folder()/folder_name), named by its digest: written once
    (atomically), shared by the run's threads that need the same text, removed with the run's folder."""
    import hashlib
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    folder = run_folder() / folder_name
    folder.mkdir(exist_ok=True)
    path = folder / f"{stem}.{digest}{suffix}"
    if not path.exists():
        # a temporary name of its own (mkstemp), not one per process: the study's sets run in threads of
        # one process and write the same file at once (a pid-named temp file was renamed away under one)
        from .liberty.writer import write_atomic
        write_atomic(path, text)
    return path


def netlist_file() -> Path:
    return _kit_file("libs.ref", LIB, "spice", LIB + ".spice")


def lef_file() -> Path:
    return _kit_file("libs.ref", LIB, "lef", LIB + ".lef")


def shipped_liberty(corner_name: str) -> Path:
    return _kit_file("libs.ref", LIB, "lib", corner(corner_name).liberty)


def verilog_file() -> Path:
    return _kit_file("libs.ref", LIB, "verilog", LIB + ".v")


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise PiecegridError(f"'{name}' not found on PATH (needed by piecegrid)")
    return path


def full_name(cell: str) -> str:
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def short_name(cell: str) -> str:
    return cell[len(PREFIX):] if cell.startswith(PREFIX) else cell


# ---------------------------------------------------------------- netlists

@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    text: str          # the .subckt ... .ends block, verbatim
    source: Path


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.IGNORECASE)
_ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


@lru_cache(maxsize=8)
def _read_subckts(path: Path) -> dict[str, Subckt]:
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise PiecegridError(f"cannot read netlist {path}: {exc.strerror}") from None
    found: dict[str, Subckt] = {}
    i = 0
    while i < len(lines):
        m = _SUBCKT.match(lines[i].strip())
        if not m:
            if _ENDS.match(lines[i].strip()):
                raise PiecegridError(f"netlist {path}, line {i + 1}: .ends with no .subckt open")
            i += 1
            continue
        name, ports = m.group(1), tuple(p for p in m.group(2).split() if "=" not in p)
        start = i
        body = [lines[i]]
        i += 1
        # a subckt closes at its own .ends: another .subckt first, or the end of the file, means it does not
        # (read on, the next cell's .ends would close it and that cell would seem missing)
        while i < len(lines) and not _ENDS.match(lines[i].strip()):
            if _SUBCKT.match(lines[i].strip()):
                raise PiecegridError(f"netlist {path}, line {start + 1}: .subckt {name} has no .ends before the "
                                     f".subckt on line {i + 1}")
            body.append(lines[i])
            i += 1
        if i == len(lines):
            raise PiecegridError(f"netlist {path}, line {start + 1}: .subckt {name} has no .ends "
                                 f"(the file ends at line {len(lines)})")
        body.append(lines[i])
        found[name] = Subckt(name, ports, "\n".join(body) + "\n", path)
        i += 1
    return found


def subckt(cell: str, netlist: Path | None = None) -> Subckt:
    """The cell's subckt, checked: every instance must resolve to a device model or a subckt."""
    path = Path(netlist) if netlist else netlist_file()
    if not path.is_file():
        raise PiecegridError(f"netlist not found: {path}")
    table = _read_subckts(path.resolve())
    name = full_name(cell)
    if name not in table:
        raise PiecegridError(f"unknown cell {name}: no .subckt of that name in {path}")
    sub = table[name]
    for line in sub.text.splitlines()[1:-1]:
        words = line.split()
        if not words or not words[0][0].lower() == "x":
            continue
        target = next((w for w in reversed(words) if "=" not in w), None)
        if target and not target.startswith("sky130_fd_pr__") and target not in table:
            raise PiecegridError(
                f"netlist {path}: {name} instance {words[0]} calls subckt '{target}', which is not defined")
    missing = [p for p in POWER_PINS if p not in sub.ports]
    if missing:
        raise PiecegridError(f"netlist {path}: {name} lacks supply ports {missing}")
    return sub


# ---------------------------------------------------------------- LEF

@dataclass(frozen=True)
class LefMacro:
    name: str
    area: float                      # um^2
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    clocks: tuple[str, ...] = ()     # USE CLOCK pins: a flip-flop or latch
    kind: str = "CORE"               # LEF CLASS: CORE, or CORE SPACER (fill, decap), WELLTAP, ANTENNACELL


@lru_cache(maxsize=2)
def _read_lef(path: Path) -> dict[str, LefMacro]:
    macros: dict[str, LefMacro] = {}
    name = None
    pin = None
    size = None
    dirs: dict[str, str] = {}
    clocks: list[str] = []
    kind = "CORE"
    for raw in path.read_text().splitlines():
        w = raw.split()
        if not w:
            continue
        if w[0] == "MACRO":
            name, size, dirs, pin, clocks, kind = w[1], None, {}, None, [], "CORE"
        elif name and not pin and w[0] == "CLASS":
            kind = " ".join(x for x in w[1:] if x != ";")
        elif name and w[0] == "SIZE":
            size = float(w[1]) * float(w[3])
        elif name and w[0] == "PIN":
            pin = w[1]
        elif name and pin and w[0] == "DIRECTION":
            dirs[pin] = w[1]
        elif name and pin and w[:2] == ["USE", "CLOCK"]:
            clocks.append(pin)
        elif name and w[0] == "END" and len(w) > 1 and w[1] == name:
            ins = tuple(p for p, d in dirs.items() if d == "INPUT" and p not in POWER_PINS)
            outs = tuple(p for p, d in dirs.items() if d == "OUTPUT")
            macros[name] = LefMacro(name, size or 0.0, ins, outs, tuple(clocks), kind)
            name = None
    return macros


def lef_macro(cell: str) -> LefMacro:
    name = full_name(cell)
    macros = _read_lef(lef_file())
    if name not in macros:
        raise PiecegridError(f"unknown cell {name}: not in {lef_file()}")
    return macros[name]


# ---------------------------------------------------------------- what piecegrid cannot time

# fill and decap, antenna diode; a tap cell (WELLTAP) has no output, but the level shifters with a well
# tap (lpflow_lsbuf_*_isowell_tap_*) are WELLTAP too and have timing
UNTIMED_CLASSES = ("SPACER", "ANTENNACELL")


@lru_cache(maxsize=4)
def _three_state_pins(path: Path) -> dict[str, tuple[str, ...]]:
    """Cell -> its output pins with a `three_state` attribute in a shipped Liberty.

    The attribute sits in a pin group, and pins do not nest: the cell and pin heads last
    opened before it are its own.
    """
    text = path.read_text()
    cells = cell_heads(text)
    pins = [(m.start(), m.group(1)) for m in re.finditer(r'^\s*pin\s*\(\s*"?([^"\s)]+)"?\s*\)', text, re.M)]
    found: dict[str, list[str]] = {}
    for m in re.finditer(r"^\s*three_state\s*:", text, re.M):
        cell, pin = owner(cells, m.start()), owner(pins, m.start())
        if cell and pin and pin not in found.setdefault(cell, []):
            found[cell].append(pin)
    return {c: tuple(p) for c, p in found.items()}


def _first_per_cell(path: Path, pattern: str) -> dict[str, str]:
    """Cell -> group 1 of the first match of `pattern` (a multiline regex) inside each cell group of a Liberty."""
    text = path.read_text()
    cells = cell_heads(text)
    found: dict[str, str] = {}
    for m in re.finditer(pattern, text, re.M):
        cell = owner(cells, m.start())
        if cell:
            found.setdefault(cell, m.group(1))
    return found


@lru_cache(maxsize=4)
def _state_cells(path: Path) -> dict[str, str]:
    """Cell -> the first state group (ff, latch, statetable) a shipped Liberty gives it."""
    return _first_per_cell(path, r"^\s*(ff|latch|statetable|ff_bank|latch_bank)\s*\(")


@lru_cache(maxsize=4)
def _footprints(path: Path) -> dict[str, str]:
    """Cell -> the `cell_footprint` string a shipped Liberty gives it (a simple attribute of the cell group)."""
    return _first_per_cell(path, r'^\s*cell_footprint\s*:\s*"?([^";\s]+)"?\s*;')


def cell_footprint(cell: str, corner_name: str) -> tuple[str, str]:
    """(footprint, where it came from) of a cell: the `cell_footprint` the kit's shipped Liberty of the corner
    gives it (read from that file, e.g. sky130_fd_sc_hd__nand2 for nand2_1, sky130_fd_sc_hd__buf for bufbuf_8);
    where that Liberty gives none, the cell's name family, its name without the drive-strength suffix."""
    name = full_name(cell)
    shipped = shipped_liberty(corner_name)
    fp = _footprints(shipped).get(name)
    if fp:
        return fp, shipped.name
    return re.sub(r"_\d+$", "", name), "the name without its drive strength"


def state_group(cell: str, corner_name: str) -> str | None:
    """The state element (ff, latch, statetable) the kit's shipped Liberty declares for a cell, if any."""
    shipped = pdk_root() / "libs.ref" / LIB / "lib" / corner(corner_name).liberty
    return _state_cells(shipped).get(full_name(cell)) if shipped.is_file() else None


def is_untimed(lef: LefMacro) -> bool:
    """Fill, decap, tap and antenna-diode cells (no output, or LEF CLASS SPACER/ANTENNACELL): nothing to time."""
    return any(k in lef.kind.split() for k in UNTIMED_CLASSES) or not lef.outputs


def refuse_untimed(cell: str, corner_name: str) -> LefMacro:
    """Refuse, before anything runs, a cell piecegrid cannot time; its LEF macro otherwise.

    Fill, decap, tap and antenna-diode cells (LEF CLASS SPACER, WELLTAP, ANTENNACELL, or no
    output pin) have no timing; tri-state outputs (the kit's Liberty gives them `three_state`)
    are not supported yet. A tie cell (no input) passes: it gets its function and no arcs.
    """
    lef = lef_macro(cell)
    if is_untimed(lef):
        raise PiecegridError(f"{lef.name}: fill/decap/tap cell: no timing (LEF CLASS {lef.kind}, "
                             f"{len(lef.outputs)} output pins)")
    shipped = pdk_root() / "libs.ref" / LIB / "lib" / corner(corner_name).liberty
    if shipped.is_file():
        tri = _three_state_pins(shipped).get(lef.name)
        if tri:
            raise PiecegridError(f"{lef.name}: tri-state output {', '.join(tri)}: not supported yet")
    return lef
