"""OpenSTA on a routed design (Verilog + SPEF + SDC) with a set of Liberty files: timing.tcl, read back.

What comes back: worst setup and hold slack, TNS, every endpoint's arrival and slack (setup and hold),
and paths stage by stage (pin, edge, arrival, slew, cell), each as OpenSTA printed it with 6 digits.
"""

from __future__ import annotations

import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from .. import templates
from ..checks.sta import complaints
from ..checks.tools import run_script
from ..errors import PiecegridError

HERE = Path(__file__).parent
HOLD_PATHS = 20            # worst hold paths read back: the referee takes the first through a cell
_FLOAT = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"


@dataclass(frozen=True)
class Endpoint:
    pin: str
    required: float
    arrival: float
    slack: float


@dataclass(frozen=True)
class Stage:
    pin: str                  # instance/pin, or a port
    edge: str                 # "rise" or "fall"
    arrival: float            # ns
    slew: float               # ns
    delay: float              # ns: the increment OpenSTA printed on this line (cell or wire)
    cell: str                 # library cell, or "" for a port
    load: float | None = None  # pF on an output pin (the "cap" field)


@dataclass
class Path_:
    startpoint: str
    endpoint: str
    stages: list               # Stage, data path only (from the launch pin to the endpoint)
    arrival: float
    required: float | None
    slack: float | None
    clock: Stage | None = None  # the launching flip-flop's clock pin, where the path starts at one

    @property
    def pins(self) -> list[str]:
        return [s.pin for s in self.stages]


@dataclass
class Timing:
    libraries: list
    instances: int
    wns: float
    tns: float
    hold_wns: float
    endpoints: dict = field(default_factory=dict)       # "max"/"min" -> {pin: Endpoint}
    paths: dict = field(default_factory=dict)           # "max"/"min"/"given" -> [Path_]
    text: str = ""


def _sections(text: str) -> dict:
    out = {}
    parts = re.split(r"^(PIECEGRID_(?:ENDPOINTS|PATHS) \w+)\s*$", text, flags=re.M)
    for head, body in zip(parts[1::2], parts[2::2]):
        out[head.split("_", 1)[1]] = body.split("PIECEGRID_")[0]
    return out


def parse_endpoints(text: str) -> dict[str, Endpoint]:
    out = {}
    pat = re.compile(rf"^(\S+)(?: \([^)]*\))?\s+({_FLOAT})\s+({_FLOAT})\s+({_FLOAT}) \((?:MET|VIOLATED)\)\s*$", re.M)
    for m in pat.finditer(text):
        out[m.group(1)] = Endpoint(m.group(1), float(m.group(2)), float(m.group(3)), float(m.group(4)))
    return out


_STAGE = re.compile(rf"^\s*(?:({_FLOAT})\s+)?({_FLOAT})\s+({_FLOAT})\s+({_FLOAT}) ([\^v]) (\S+)(?: \(([^)]*)\))?\s*$")


def parse_paths(text: str) -> list[Path_]:
    """Paths of `report_checks -format full -fields {slew cap input_pins}`: the data path of each."""
    paths = []
    for block in re.split(r"^Startpoint: ", text, flags=re.M)[1:]:
        start = block.split()[0]
        m = re.search(r"^Endpoint: (\S+)", block, re.M)
        end = m.group(1) if m else ""
        stages, arrival = [], None
        lines = block.splitlines()
        in_data = False
        for line in lines:
            if "data arrival time" in line and arrival is None:
                arrival = float(line.split()[0])
                break
            s = _STAGE.match(line)
            if not s:
                continue
            cap, slew, delay, at, edge, pin, cell = s.groups()
            st = Stage(pin, "rise" if edge == "^" else "fall", float(at), float(slew), float(delay),
                       cell if cell and cell not in ("in", "out", "inout") else "",
                       float(cap) if cap is not None else None)
            stages.append(st)
            in_data = True
        if not in_data or arrival is None:
            raise PiecegridError(f"OpenSTA path from {start}: no data path read back")
        # the clock path to a launching flop's clock pin is printed before its output: keep from the launch on
        launch = next((k for k, st in enumerate(stages) if st.pin.startswith(start + "/") or st.pin == start), 0)
        clock = None
        if stages[launch].pin.endswith(("/CLK", "/CLK_N", "/GATE", "/GATE_N")) and launch + 1 < len(stages):
            clock = stages[launch]
            launch += 1
        req = re.search(rf"^\s*({_FLOAT})\s+data required time", block, re.M)
        slack = re.search(rf"^\s*({_FLOAT})\s+slack", block, re.M)
        paths.append(Path_(start, end, stages[launch:], arrival, float(req.group(1)) if req else None,
                           float(slack.group(1)) if slack else None, clock))
    return paths


def run(liberties: list[Path], verilog: Path, spef: Path, sdc: Path, top: str, paths: int = 5,
        through: list | None = None, through_delay: str = "max") -> Timing:
    """through: [(pin, 'rise'|'fall'), ...] to time one given path as well (Timing.paths['given']),
    as a setup (max) or hold (min) path."""
    reads = "\n".join(f"read_liberty {{{Path(p).resolve()}}}" for p in liberties)
    thru = " ".join(f"{{{p}}} {e}" for p, e in (through or []))
    script = templates.fill(HERE / "timing.tcl", read_liberties=reads, verilog=f"{{{Path(verilog).resolve()}}}",
                            top=top, spef=f"{{{Path(spef).resolve()}}}", sdc=f"{{{Path(sdc).resolve()}}}",
                            paths=paths, hold_paths=HOLD_PATHS, through=thru, through_delay=through_delay)
    code, text, folder = run_script("sta", ["-no_init", "-no_splash", "-exit"], "timing.tcl", script)
    shutil.rmtree(folder, ignore_errors=True)
    bad = complaints(text)
    names = ", ".join(Path(p).name for p in liberties)
    if code != 0 or bad or "PIECEGRID_DONE" not in text:
        first = bad[0] if bad else (text.strip().splitlines() or ["no output"])[-1]
        raise PiecegridError(f"OpenSTA on {Path(verilog).name} with {names}: {first}")

    def value(key: str) -> float:
        m = re.search(rf"^PIECEGRID_{key} (\S+)", text, re.M)
        if not m:
            raise PiecegridError(f"OpenSTA on {Path(verilog).name} with {names}: printed no {key}")
        return float(m.group(1))
    sec = _sections(text)
    t = Timing([Path(p) for p in liberties], int(value("INSTANCES")), value("WNS"), value("TNS"), value("HOLD_WNS"),
               text=text)
    for kind in ("max", "min"):
        t.endpoints[kind] = parse_endpoints(sec.get(f"ENDPOINTS {kind}", ""))
        t.paths[kind] = parse_paths(sec.get(f"PATHS {kind}", ""))
    if through:
        t.paths["given"] = parse_paths(sec.get("PATHS given", ""))
        if not t.paths["given"]:
            raise PiecegridError(f"OpenSTA with {names}: no path through {through[0][0]} ... {through[-1][0]}")
    return t
