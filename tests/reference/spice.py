"""Our own ngspice benches: fill the templates beside this file, run ngspice, read the .meas results.

Written for the independent reference only; nothing here comes from piecegrid's own decks or runner.

* Kit: $PDK_ROOT/sky130A (no other kit is named or used). Models: libs.tech/combined/sky130.lib.spice,
  section `tt`; cells: the subckts of the netlist the library under test was characterised on, copied into
  the deck: the kit's plain libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, or a Magic-extracted
  file (the flop and latch fixtures' extracted SPICE, whose path the test passes in). A driver cell (pin
  capacitance, pincap.py) is always the kit's plain subckt, renamed `refdrv_<cell>` so that it never clashes
  with a cell of the netlist under test. A missing PDK_ROOT, kit file, netlist, cell or `ngspice` on PATH
  raises RefError (the check fails).
* ngspice runs with a `.spiceinit` of our own in its run folder (`set ngbehavior=hsa`, the kit's ngspice
  setting, and `set num_threads=1`), with OMP_NUM_THREADS=1: one thread a run.
* A deck is a set of independent *benches*: one cell instance each, with its own supplies (VPWR, VPB at
  VDD; VGND, VNB at 0), its own input sources and its own load, so many points share one ngspice process
  (and one model load). Benches never share a node, so one bench cannot disturb another.
* Every .meas named in a deck must come back as a number; a missing or failed one raises RefError naming the
  deck title and the measurement (which names cell, arc and point).
* Inputs are ideal linear ramps (the kit header: driver_model "ramp"): a 20-80 % slew s is a 0-100 % ramp
  of s / 0.6 (slew_derate_from_library 1: no derating).
"""

from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

HERE = Path(__file__).resolve().parent
PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")


class RefError(Exception):
    """The reference could not measure something: names what, where and why. Never turned into a pass."""


# ------------------------------------------------------------------ the kit

def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RefError("PDK_ROOT is not set: the reference needs the sky130A kit")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise RefError(f"{path}: no sky130A kit under PDK_ROOT")
    return path


def kit_file(rel: str) -> Path:
    path = kit_root() / rel
    if not path.is_file():
        raise RefError(f"{path}: kit file missing")
    return path


def models() -> Path:
    return kit_file("libs.tech/combined/sky130.lib.spice")


def cell_netlist() -> Path:
    return kit_file("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def shipped_liberty() -> Path:
    return kit_file("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


@lru_cache(maxsize=None)
def _netlist_text(path: str) -> str:
    p = Path(path)
    if not p.is_file():
        raise RefError(f"{p}: netlist missing")
    return p.read_text()


@lru_cache(maxsize=None)
def subckt(cell: str, netlist: str | None = None) -> tuple[str, tuple[str, ...]]:
    """(text, ports) of the subckt `cell` (full name) in `netlist` (a path; None: the kit's plain netlist)."""
    path = str(netlist) if netlist else str(cell_netlist())
    text = _netlist_text(path)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise RefError(f"{cell}: no .subckt in {path}")
    return m.group(0), tuple(m.group(1).split())


def driver_subckt(cell: str) -> tuple[str, str, tuple[str, ...]]:
    """(name, text, ports) of the kit's plain subckt `cell` renamed refdrv_<short name> (a driver cell)."""
    text, ports = subckt(cell)
    name = "refdrv_" + cell.removeprefix(PREFIX)
    return name, re.sub(rf"^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{name}", text, count=1, flags=re.M | re.I), ports


# ------------------------------------------------------------------ templates

@lru_cache(maxsize=None)
def template(name: str) -> str:
    return (HERE / name).read_text()


@lru_cache(maxsize=None)
def meas_line(kind: str, section: str) -> str:
    """The .meas line of `[section]` in meas_<kind>.sp."""
    lines = template(f"meas_{kind}.sp").splitlines()
    for i, line in enumerate(lines):
        if line.startswith(f"* [{section}]"):
            return lines[i + 1]
    raise RefError(f"meas_{kind}.sp: no section [{section}]")


def ramp(v0: float, v1: float, start: float, slew: float) -> list[tuple[float, float]]:
    """PWL corners (ns, V) of an ideal ramp from v0 to v1 whose 20-80 % time is `slew` ns, starting at `start`."""
    return [(start, v0), (start + slew / 0.6, v1)]


def pwl(points: list[tuple[float, float]], v_init: float) -> str:
    pts = [(0.0, v_init)] + [(t, v) for t, v in points if t > 0]
    out, last, last_v = [], -1.0, None
    for t, v in pts:
        if abs(t - last) < 1e-9 and v == last_v:
            continue                      # a triangle pulse: the ramp down starts where the ramp up ends
        if t <= last:
            raise RefError(f"PWL times not increasing: {pts}")
        out.append(f"{t:.9g}n {v:.6g}")
        last, last_v = t, v
    return "PWL(" + " ".join(out) + ")"


@dataclass
class Bench:
    """One cell instance with its own supplies, drives, loads and measurements."""

    tag: str                      # unique in its deck, letters and digits
    cell: str                     # full cell name ("": no cell under test, only `extra` elements)
    what: str                     # cell, arc and point, for messages
    drives: dict[str, str]        # pin -> source value text ("1.8" or "PWL(...)")
    loads: dict[str, float] = field(default_factory=dict)      # pin -> pF
    measures: list[str] = field(default_factory=list)          # filled .meas lines
    names: list[str] = field(default_factory=list)             # .meas names owned by this bench
    optional: set[str] = field(default_factory=set)            # names that may fail (a search's failing try)
    netlist: str | None = None    # the file holding `cell` (None: the kit's plain netlist)
    extra: list[str] = field(default_factory=list)             # more element lines (a driver cell, a probe)
    wired: set[str] = field(default_factory=set)               # pins connected by `extra`, not a source
    subckts: dict[str, str] = field(default_factory=dict)      # name -> text of subckts `extra` uses

    def node(self, pin: str) -> str:
        return f"{self.tag}_{pin}"

    def source(self, pin: str) -> str:
        """The voltage source driving `pin` (an input or a supply port)."""
        return f"{self.tag}_{pin}"

    def meas(self, kind: str, section: str, key: str, optional: bool = False, **values) -> str:
        name = f"{self.tag}_{key}".lower()
        self.measures.append(meas_line(kind, section).format(name=name, **values))
        self.names.append(name)
        if optional:
            self.optional.add(name)
        return name

    def text(self, vdd: float) -> str:
        instance = "* (no cell under test)"
        if self.cell:
            _, ports = subckt(self.cell, self.netlist)
            missing = [p for p in ports if p not in SUPPLY_PORTS and p not in self.drives and p not in self.loads
                       and p not in self.wired]
            if missing:
                raise RefError(f"{self.what}: pins {missing} neither driven nor loaded")
            instance = f"X{self.tag} {' '.join(f'{self.tag}_{p}' for p in ports)} {self.cell}"
        drives = "\n".join(f"V{self.tag}_{p} {self.tag}_{p} 0 {v}" for p, v in self.drives.items())
        loads = "\n".join(f"C{self.tag}_{p} {self.tag}_{p} 0 {c:.9g}p" for p, c in self.loads.items())
        return template("bench.sp").format(tag=self.tag, what=self.what, vdd=vdd, instance=instance,
                                           drives=drives, loads=loads,
                                           extra="\n".join(self.extra), measures="\n".join(self.measures))


@dataclass
class Deck:
    title: str
    benches: list[Bench]
    analysis: str                  # ".tran ..." or ".dc ..."
    precise: bool = False          # leakage: tight absolute tolerances
    gmin: str = "1e-12"

    def text(self, vdd: float, temp: float) -> str:
        return template("deck.sp").format(
            title=self.title, kit=kit_root(), models=models(), corner="tt", temp=temp,
            reltol="1e-4", abstol="1e-16" if self.precise else "1e-13", vntol="1e-7", chgtol="1e-17",
            method="gear", gmin=self.gmin,
            subckts="\n".join(deck_subckts(self.benches).values()),
            benches="\n".join(b.text(vdd) for b in self.benches), analysis=self.analysis)


def deck_subckts(benches) -> dict[str, str]:
    """name -> text of every subckt the benches use; one cell from two different netlists in one deck raises."""
    out: dict[str, str] = {}
    for b in benches:
        needed = dict(b.subckts)
        if b.cell:
            needed[b.cell] = subckt(b.cell, b.netlist)[0]
        for name, text in needed.items():
            if out.get(name, text) != text:
                raise RefError(f"{b.what}: subckt {name} from two different netlists in one deck")
            out[name] = text
    return out


NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEAS_RE = re.compile(rf"^\s*(\w+)\s*=\s*({NUM})", re.M)


def stored(text: str) -> tuple[Path | None, str | None]:
    """(file, its text) of an earlier run of exactly this deck text, when PIECEGRID_REF_CACHE names a folder
    (a developer's option: CI leaves it unset, and every deck runs afresh)."""
    folder = os.environ.get("PIECEGRID_REF_CACHE")
    if not folder:
        return None, None
    path = Path(folder) / (hashlib.sha256(text.encode()).hexdigest() + ".out")
    return path, path.read_text() if path.exists() else None


def run(deck: Deck, vdd: float, temp: float, keep: Path | None = None) -> dict[str, float]:
    """Run one deck in its own folder; every bench's .meas as {name: value} (s, C, V, A)."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise RefError("ngspice not on PATH: the reference cannot run")
    text = deck.text(vdd, temp)
    cache, log = stored(text)
    if log is not None:
        return _measures(deck, log, 0, "")
    with tempfile.TemporaryDirectory(prefix="pgref-") as tmp:
        folder = Path(tmp)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        (folder / "deck.sp").write_text(text)
        env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
        proc = subprocess.run([exe, "-b", "-o", "deck.log", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, check=False)
        log = (folder / "deck.log").read_text(errors="replace") if (folder / "deck.log").exists() else ""
        if keep is not None:
            keep.mkdir(parents=True, exist_ok=True)
            safe = re.sub(r"[^A-Za-z0-9_.-]+", "_", deck.title)[:120]
            (keep / f"{safe}.sp").write_text(text)
            (keep / f"{safe}.log").write_text(log)
    out = _measures(deck, log, proc.returncode, proc.stderr)
    if cache is not None:
        cache.parent.mkdir(parents=True, exist_ok=True)
        cache.write_text(log)
    return out


def _measures(deck: Deck, log: str, returncode: int, stderr: str) -> dict[str, float]:
    got = {m.group(1).lower(): float(m.group(2)) for m in MEAS_RE.finditer(log)}
    wanted = [n for b in deck.benches for n in b.names]
    optional = {n for b in deck.benches for n in b.optional}
    missing = [n for n in wanted if n not in got and n not in optional]
    if returncode != 0 or missing:
        bench_of = {n: b.what for b in deck.benches for n in b.names}
        where = "; ".join(f"{n} ({bench_of[n]})" for n in missing[:6])
        tail = " | ".join(l.strip() for l in log.splitlines() if "rror" in l or "fail" in l)[:600]
        raise RefError(f"ngspice deck '{deck.title}': exit {returncode}; {len(missing)} measurement(s) "
                       f"missing: {where}; log: {tail or stderr[-400:]}")
    return {n: got.get(n, float("nan")) for n in wanted}


class Pool:
    """Runs decks with at most `jobs` ngspice processes at once, across every thread that uses it."""

    def __init__(self, vdd: float, temp: float, jobs: int = 1, keep: Path | None = None):
        self.vdd, self.temp, self.jobs, self.keep = vdd, temp, jobs, keep
        self.slots = threading.Semaphore(jobs)
        self.lock = threading.Lock()
        self.decks = 0
        self.seconds = 0.0
        self.log: list[tuple[str, float]] = []       # (deck title, seconds)

    @contextmanager
    def timed(self, title: str = "search"):
        """One ngspice slot, counted, for a process run outside `run` (the searches)."""
        with self.slots:
            t = time.perf_counter()
            try:
                yield
            finally:
                with self.lock:
                    self.decks += 1
                    self.seconds += time.perf_counter() - t
                    self.log.append((title, time.perf_counter() - t))

    def _one(self, deck: Deck) -> dict[str, float]:
        with self.slots:
            t = time.perf_counter()
            r = run(deck, self.vdd, self.temp, self.keep)
            with self.lock:
                self.decks += 1
                self.seconds += time.perf_counter() - t
                self.log.append((deck.title, time.perf_counter() - t))
            return r

    def __call__(self, decks: list[Deck]) -> dict[str, float]:
        """All decks' measurements merged (names are unique by bench tag)."""
        if len(decks) == 1 or self.jobs == 1:
            results = [self._one(d) for d in decks]
        else:
            with ThreadPoolExecutor(max_workers=len(decks)) as ex:
                results = list(ex.map(self._one, decks))
        out: dict[str, float] = {}
        for r in results:
            clash = set(out) & set(r)
            if clash:
                raise RefError(f"measurement names used twice across decks: {sorted(clash)[:4]}")
            out.update(r)
        return out
