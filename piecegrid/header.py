"""The shipped Liberty's library header: units, thresholds, slew derate, nominal PVT.

Read with liberty-parser from the text before the first cell group (the whole
shipped file is 12 MB; its header is what we need). Every Liberty piecegrid
writes carries these values, and every measurement uses them.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, asdict
from pathlib import Path

from liberty.parser import parse_liberty

from .errors import PiecegridError

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit_scale(text: str, base: str) -> float:
    """'1ns' -> 1e-9 (for base 's'); '1kohm' -> 1e3 (for base 'ohm')."""
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([fpnumk]?)" + base + r"\s*", str(text).strip('"'), re.IGNORECASE)
    if not m:
        raise PiecegridError(f"cannot read unit '{text}' (expected a number and {base})")
    prefix = m.group(2)
    if prefix not in _SCALE and prefix.lower() in _SCALE:
        prefix = prefix.lower()
    return float(m.group(1)) * _SCALE[prefix]


@dataclass(frozen=True)
class Header:
    source: str
    library: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    cap_unit_value: float
    cap_unit_name: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_upper_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    default_max_transition: float
    operating_conditions: str

    # SI scale of one Liberty unit
    @property
    def time_s(self) -> float:
        return _unit_scale(self.time_unit, "s")

    @property
    def cap_f(self) -> float:
        return self.cap_unit_value * _unit_scale("1" + self.cap_unit_name, "f")

    @property
    def power_w(self) -> float:
        """One leakage_power_unit in watts. (internal_power tables have no unit of their own: they are in
        capacitive_load_unit x voltage_unit^2, pJ here, which is how OpenSTA's report_power reads them.)"""
        return _unit_scale(self.leakage_power_unit, "W")

    @property
    def max_transition(self) -> float:
        return self.default_max_transition

    def ramp_time(self, slew: float, rising: bool) -> float:
        """Full 0-100 % ramp (in library time units) whose threshold-to-threshold time is the index value."""
        lo, hi = ((self.slew_lower_threshold_pct_rise, self.slew_upper_threshold_pct_rise) if rising
                  else (self.slew_lower_threshold_pct_fall, self.slew_upper_threshold_pct_fall))
        return slew * self.slew_derate_from_library / ((hi - lo) / 100.0)

    def delay_window(self, rising: bool) -> tuple[float, float, float]:
        """From the start of a linear 0-100 % input ramp of this direction to where it crosses its delay
        threshold (input_threshold_pct_rise / _fall), as fractions of the ramp's length (start, end), and the
        fraction of the supply it swings there: the window an input pin's rise_capacitance /
        fall_capacitance is measured over (characterize.py), the charge that brings the pin to the point
        its driver's delay is measured at."""
        f = (self.input_threshold_pct_rise if rising else 100.0 - self.input_threshold_pct_fall) / 100.0
        return 0.0, f, f

    def output_levels(self, rising: bool, vdd: float) -> tuple[float, float, float]:
        """(delay threshold, lower and upper slew thresholds) of an output edge, in volts at supply vdd."""
        if rising:
            pct = (self.output_threshold_pct_rise, self.slew_lower_threshold_pct_rise, self.slew_upper_threshold_pct_rise)
        else:
            pct = (self.output_threshold_pct_fall, self.slew_lower_threshold_pct_fall, self.slew_upper_threshold_pct_fall)
        return tuple(vdd * x / 100.0 for x in pct)

    def as_dict(self) -> dict:
        return asdict(self)


_NEEDED_FLOATS = [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process",
    "default_max_transition",
]
_NEEDED_UNITS = ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"]


def header_text(path: Path) -> str:
    """Text of the library group without its cells, closed so that it parses."""
    try:
        with open(path) as fh:
            chunks = []
            for line in fh:
                if re.match(r"\s*cell\s*\(", line):
                    break
                chunks.append(line)
    except OSError as exc:
        raise PiecegridError(f"cannot read Liberty {path}: {exc.strerror}") from None
    text = "".join(chunks).rstrip()
    if text.endswith("}"):       # a library with no cells is already closed
        return text + "\n"
    return text + "\n}\n"


def read_header(path: Path) -> Header:
    path = Path(path)
    try:
        lib = parse_liberty(header_text(path))
    except PiecegridError:
        raise
    except Exception as exc:  # liberty-parser raises lark errors of several kinds
        first = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        raise PiecegridError(f"malformed Liberty header in {path}: {first}") from None
    values = {}
    for key in _NEEDED_FLOATS:
        v = lib.get(key)
        if v is None:
            raise PiecegridError(f"Liberty header {path}: '{key}' is missing")
        try:
            values[key] = float(v)
        except (TypeError, ValueError):
            raise PiecegridError(f"Liberty header {path}: '{key}' is not a number ({v})") from None
    for key in _NEEDED_UNITS:
        v = lib.get(key)
        if v is None:
            raise PiecegridError(f"Liberty header {path}: '{key}' is missing")
        values[key] = str(v).strip('"')
    cap = lib.get("capacitive_load_unit")
    if not cap or len(cap) != 2:
        raise PiecegridError(f"Liberty header {path}: 'capacitive_load_unit' is missing")
    opc = str(lib.get("default_operating_conditions", "")).strip('"')
    hdr = Header(source=path.name, library=str(lib.args[0]).strip('"'),
                 cap_unit_value=float(cap[0]), cap_unit_name=str(cap[1]).strip('"'),
                 operating_conditions=opc, **values)
    hdr.time_s, hdr.cap_f, hdr.power_w  # fail now, not mid-run, on a unit we cannot read
    _check_supported(hdr, path)
    return hdr


# What piecegrid measures and writes in: the kit's own units. Every fixed value in piecegrid
# (first index 0.01 ns and 0.0005 pF, search loads, floors) is stated in these.
SUPPORTED = 'time_unit "1ns", capacitive_load_unit (1, pf) and voltage_unit "1V", the kit\'s units'


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-9 * abs(b)


def _check_supported(h: Header, path: Path) -> None:
    """Refuse, before anything is simulated, a header piecegrid would not measure right in."""
    where = f"Liberty header {path.name}"
    if not _same(h.time_s, 1e-9):
        raise PiecegridError(f'{where}: time_unit "{h.time_unit}" is not supported (piecegrid supports {SUPPORTED})')
    if not _same(h.cap_f, 1e-12):
        raise PiecegridError(f"{where}: capacitive_load_unit ({h.cap_unit_value:g}, {h.cap_unit_name}) is not "
                             f"supported (piecegrid supports {SUPPORTED})")
    if not _same(_unit_scale(h.voltage_unit, "V"), 1.0):
        raise PiecegridError(f'{where}: voltage_unit "{h.voltage_unit}" is not supported '
                             f"(piecegrid supports {SUPPORTED})")
    for kind in ("rise", "fall"):
        lo, hi = getattr(h, f"slew_lower_threshold_pct_{kind}"), getattr(h, f"slew_upper_threshold_pct_{kind}")
        if not 0 <= lo < hi <= 100:
            raise PiecegridError(f"{where}: slew thresholds ({kind}) {lo:g} % to {hi:g} % are not "
                                 f"0 <= lower < upper <= 100")
        for which in ("input", "output"):
            v = getattr(h, f"{which}_threshold_pct_{kind}")
            if not 0 < v < 100:
                raise PiecegridError(f"{where}: {which}_threshold_pct_{kind} {v:g} is not between 0 and 100")
    for key in ("slew_derate_from_library", "nom_voltage", "default_max_transition"):
        if not getattr(h, key) > 0:
            raise PiecegridError(f"{where}: {key} {getattr(h, key):g} is not positive")
