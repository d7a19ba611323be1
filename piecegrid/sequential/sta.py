"""Small sequential designs with the project's tables: the 4-bit counter (counter.v) mapped by Yosys
(dfflibmap -liberty for the flip-flops, abc -liberty for the logic, counter.ys) and the 4-bit enable
register (enable_register.v, dfflibmap alone: the enable must land on edfxtp's DE,
enable_register.ys) and the 4-bit latch register (latch_register.v/.ys: dlxtp_1), each timed by OpenSTA (counter.tcl: report_checks for setup and hold at every
flip-flop's data pins, D and DE).

Each check OpenSTA reports is tied back to the library: its "library setup time" / "library hold
time" must be the bilinear lookup (OpenSTA's own, models/bilinear.py) of the flop's setup_rising /
hold_rising table at the clock and data slews the report prints, rise_constraint for a rising D.
"""

from __future__ import annotations

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import templates
from ..checks.sta import complaints
from ..checks.tools import run_script
from ..errors import PiecegridError
from ..models.bilinear import lookup

HERE = Path(__file__).parent
PERIOD_NS = 2.0
CLOCK_SLEW_NS = 0.2
INPUT_SLEW_NS = 0.3
INPUT_DELAY_NS = 0.2
LOAD_PF = 0.005


@dataclass(frozen=True)
class Design:
    top: str
    verilog: str          # beside this file
    script: str           # the Yosys script beside this file
    inputs: str           # data inputs OpenSTA drives (Tcl list)
    paths: int            # report_checks -group_path_count


COUNTER = Design("counter4", "counter.v", "counter.ys", "en", 8)
ENABLE_REGISTER = Design("enable_register4", "enable_register.v", "enable_register.ys", "en d*", 16)
LATCH_REGISTER = Design("latch_register4", "latch_register.v", "latch_register.ys", "d*", 8)


def map_counter(liberty: Path, folder: Path, design: Design = COUNTER) -> tuple[Path, dict[str, int]]:
    """The mapped netlist (written in `folder`) and the cells it uses."""
    liberty = Path(liberty).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = (folder / f"{design.top}_mapped.v").resolve()
    script = templates.fill(HERE / design.script, design=HERE / design.verilog, liberty=liberty, stat="report.txt",
                            netlist=netlist)
    code, out, work = run_script("yosys", ["-q", "-s"], design.script, script)
    try:
        stat = (work / "report.txt").read_text() if (work / "report.txt").exists() else ""
    finally:
        shutil.rmtree(work, ignore_errors=True)
    err = [ln for ln in out.splitlines() if "ERROR" in ln]
    if code != 0 or err or not netlist.is_file():
        raise PiecegridError(f"Yosys mapping {design.top} with {liberty.name}: "
                             f"{(err or out.strip().splitlines() or ['failed'])[0]}")
    cells = {m.group(2): int(m.group(1)) for m in re.finditer(r"^\s+(\d+)\s+[\d.]*\s*(\S+)\s*$", stat, re.M)}
    cells.pop("cells", None)
    generic = [c for c in cells if c.startswith("$")]
    if generic:
        raise PiecegridError(f"Yosys mapping {design.top} with {liberty.name}: unmapped cells {generic}")
    return netlist, cells


@dataclass
class Check:
    kind: str            # setup or hold
    endpoint: str        # e.g. _7_/D
    cell: str
    data_rise: bool
    data_slew: float
    clock_slew: float
    value: float         # the library setup / hold time OpenSTA used
    slack: float

    @property
    def pin(self) -> str:
        return self.endpoint.rsplit("/", 1)[-1]


def _paths(text: str) -> list[str]:
    return [p for p in re.split(r"\n(?=Startpoint:)", text) if p.startswith("Startpoint:")]


_PIN = re.compile(r"^\s*([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
_LIB = re.compile(r"^\s*([-\d.]+)\s+([-\d.]+)\s+library (setup|hold) time\s*$")
# a latch's setup check: OpenSTA prints it in the path's "Time Borrowing Information", one number
_BORROW_LIB = re.compile(r"^\s*library (setup) time\s+([-\d.]+)\s*$")
_SLACK = re.compile(r"^\s*([-\d.]+)\s+slack")
_CLOCK = re.compile(r"^\s*([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+clock \S+ \((rise|fall) edge\)\s*$")


class _Borrowed:
    """A latch's library setup time read from the borrowing section, shaped as a _LIB match (group 1)."""

    def __init__(self, value: str):
        self.value = value

    def group(self, k: int) -> str:
        return self.value


def parse_checks(report: str, kind: str) -> list[Check]:
    checks = []
    for path in _paths(report):
        lines = path.splitlines()
        arrival = next(i for i, ln in enumerate(lines) if "data arrival time" in ln)
        data = [m for m in map(_PIN.match, lines[:arrival]) if m]
        clock = [m for m in map(_CLOCK.match, lines[arrival:]) if m]    # the capturing edge, with its slew
        lib = [m for m in map(_LIB.match, lines) if m]
        if not lib:                 # (setup, value) -> the same groups as _LIB's (delay, time, kind)
            lib = [_Borrowed(m.group(2)) for m in map(_BORROW_LIB.match, lines) if m]
        slack = [m for m in map(_SLACK.match, lines) if m]
        if not (data and clock and lib and slack):
            raise PiecegridError(f"OpenSTA {kind} report: cannot read the path to {lines[1] if len(lines) > 1 else '?'}")
        d, c, lb = data[-1], clock[-1], lib[0]
        delay = float(lb.group(1))
        checks.append(Check(kind, d.group(5), d.group(6), d.group(4) == "^", float(d.group(1)), float(c.group(1)),
                            -delay if kind == "setup" else delay, float(slack[0].group(1))))
    return checks


def time_counter(liberty: Path, netlist: Path, design: Design = COUNTER) -> tuple[list[Check], str]:
    script = templates.fill(HERE / "counter.tcl", liberty=Path(liberty).resolve(), netlist=Path(netlist).resolve(),
                            period=PERIOD_NS, clock_slew=CLOCK_SLEW_NS, input_delay=INPUT_DELAY_NS,
                            input_slew=INPUT_SLEW_NS, load=LOAD_PF, top=design.top, inputs=design.inputs,
                            paths=design.paths)
    code, out, work = run_script("sta", ["-no_init", "-no_splash", "-exit"], "counter.tcl", script)
    shutil.rmtree(work, ignore_errors=True)
    bad = complaints(out)
    if code != 0 or bad or "PIECEGRID_STA_DONE" not in out:
        raise PiecegridError(f"OpenSTA timing {design.top}: {(bad or out.strip().splitlines() or ['no output'])[0]}")
    setup = out.split("PIECEGRID_SETUP", 1)[1].split("PIECEGRID_HOLD", 1)[0]
    hold = out.split("PIECEGRID_HOLD", 1)[1].split("PIECEGRID_STA_DONE", 1)[0]
    checks = parse_checks(setup, "setup") + parse_checks(hold, "hold")
    if not any(c.kind == "setup" for c in checks) or not any(c.kind == "hold" for c in checks):
        raise PiecegridError(f"OpenSTA timing {design.top}: no setup or no hold check reported")
    return checks, out


def expected(check: Check, flop) -> float:
    """The flop's own table at the slews OpenSTA printed (index_1 clock slew, index_2 data slew), the
    data pin's or the enable's as the endpoint says."""
    table = "rise_constraint" if check.data_rise else "fall_constraint"
    i1, i2 = flop.constraint_index
    tables = flop.enable_constraint if check.pin == flop.bench.enable else flop.constraint
    kind = ("latch_" + check.kind) if flop.bench.latch else check.kind      # a latch's: against the enable's fall
    return float(lookup(i1, i2, tables[kind][table], check.clock_slew, check.data_slew))
