"""What every measurement kind shares: the kit's operating point and thresholds, points off the table index,
and the bench builders for one input edge.

Operating point and thresholds come from the kit's shipped Liberty header
(libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib): nom_voltage 1.8, nom_temperature 25,
input/output_threshold_pct_* 50, slew_lower/upper_threshold_pct_* 20/80, slew_derate_from_library 1,
time_unit 1ns, capacitive_load_unit 1pf, leakage_power_unit 1nW (energy unit of internal_power, which the
header does not state: pJ = pF x V^2, as the Liberty manual derives it from the capacitance and voltage
units). The written library must declare the same; `header_checks` says where it does not.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from .spice import Bench, RefError, pwl, ramp, shipped_liberty


@dataclass(frozen=True)
class Header:
    vdd: float
    temp: float
    lo: float        # slew lower threshold (fraction)
    hi: float        # slew upper threshold (fraction)
    mid_in: float    # delay threshold on the input (fraction)
    mid_out: float   # delay threshold on the output (fraction)


HEADER_KEYS = {"nom_voltage": "1.8", "nom_temperature": "25", "input_threshold_pct_rise": "50",
               "input_threshold_pct_fall": "50", "output_threshold_pct_rise": "50",
               "output_threshold_pct_fall": "50", "slew_lower_threshold_pct_rise": "20",
               "slew_lower_threshold_pct_fall": "20", "slew_upper_threshold_pct_rise": "80",
               "slew_upper_threshold_pct_fall": "80", "slew_derate_from_library": "1",
               "time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}


def _header_value(text: str, key: str) -> str:
    m = re.search(rf"^\s*{key}\s*:\s*\"?([^\";]+)\"?\s*;", text, re.M)
    if not m:
        raise RefError(f"header has no {key}")
    return m.group(1).strip()


@lru_cache(maxsize=1)
def kit_header() -> Header:
    """The kit's tt header, read from the shipped Liberty (the first 200 lines: the header)."""
    text = "\n".join(shipped_liberty().read_text().splitlines()[:200])
    vals = {k: _header_value(text, k) for k in HEADER_KEYS}
    for k in ("input_threshold_pct_fall", "output_threshold_pct_fall", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_fall"):
        if float(vals[k]) != float(vals[k.replace("fall", "rise")]):
            raise RefError(f"kit header: {k} differs from its rise twin; the reference assumes them equal")
    if float(vals["slew_derate_from_library"]) != 1.0:
        raise RefError("kit header: slew_derate_from_library is not 1; the reference assumes 1")
    return Header(float(vals["nom_voltage"]), float(vals["nom_temperature"]),
                  float(vals["slew_lower_threshold_pct_rise"]) / 100, float(vals["slew_upper_threshold_pct_rise"]) / 100,
                  float(vals["input_threshold_pct_rise"]) / 100, float(vals["output_threshold_pct_rise"]) / 100)


def header_checks(lib_text: str) -> list[str]:
    """The written header's units and thresholds that differ from the kit's (empty: all agree)."""
    kit = "\n".join(shipped_liberty().read_text().splitlines()[:200])
    out = []
    for key in HEADER_KEYS:
        want = _header_value(kit, key)
        try:
            got = _header_value(lib_text, key)
        except RefError:
            out.append(f"{key} missing (kit: {want})")
            continue
        try:
            same = float(re.sub(r"[a-zA-Z]+$", "", got)) == float(re.sub(r"[a-zA-Z]+$", "", want)) and \
                re.sub(r"[-+.\d]", "", got).lower() == re.sub(r"[-+.\d]", "", want).lower()
        except ValueError:
            same = got == want
        if not same:
            out.append(f"{key} {got} (kit: {want})")
    m = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*\"?(\w+)\"?\s*\)", lib_text)
    if not m or float(m.group(1)) != 1.0 or m.group(2).lower() != "pf":
        out.append("capacitive_load_unit is not (1, pf)")
    return out


def between(axis, k: int, frac: float = 0.5) -> float:
    """The point `frac` of the way (log scale when both ends are positive) from axis[k] to axis[k+1]."""
    a, b = float(axis[k]), float(axis[k + 1])
    if a > 0 and b > 0:
        return float(np.exp(np.log(a) + frac * (np.log(b) - np.log(a))))
    return a + frac * (b - a)


def edge_bench(tag: str, cell: str, what: str, pin: str, rising: bool, slew: float, vector: dict[str, int],
               loads: dict[str, float], h: Header, start: float = 0.1) -> Bench:
    """A bench whose `pin` makes one ideal ramp (20-80 % time `slew` ns) at `start` ns from a DC start; the other
    inputs held at `vector`."""
    v0, v1 = (0.0, h.vdd) if rising else (h.vdd, 0.0)
    drives = {p: f"{h.vdd * v:g}" for p, v in vector.items() if p != pin}
    drives[pin] = pwl(ramp(v0, v1, start, slew), v0)
    return Bench(tag, cell, what, drives, dict(loads))


def cross(bench: Bench, key: str, pin: str, frac: float, rising: bool, h: Header, after: float = 0.0,
          nth: int = 1, optional: bool = False) -> str:
    return bench.meas("tran", "crossing", key, optional, node=bench.node(pin), volts=f"{frac * h.vdd:.6g}",
                      edge="RISE" if rising else "FALL", nth=nth, after=f"{after:.6g}")


def charge(bench: Bench, key: str, source_pin: str, t0: float, t1: float) -> str:
    return bench.meas("tran", "charge", key, source=bench.source(source_pin), t0=f"{t0:.6g}", t1=f"{t1:.6g}")


def final(bench: Bench, key: str, pin: str, at: float) -> str:
    return bench.meas("tran", "final", key, node=bench.node(pin), at=f"{at:.6g}")


def tran(tstop: float, tmax: float = 0.002) -> str:
    return f".tran {tmax:.6g}n {tstop:.6g}n 0 {tmax:.6g}n"


def extreme(bench: Bench, key: str, pin: str, t0: float, t1: float, largest: bool) -> str:
    return bench.meas("tran", "max" if largest else "min", key, node=bench.node(pin), t0=f"{t0:.6g}",
                      t1=f"{t1:.6g}")
