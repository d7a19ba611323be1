"""Input pin capacitance of a flip-flop's clock and data pins, in the combinational pins' convention
(characterize.Characterizer.measure_pin_caps): the charge the input's source delivers while the input
ramps from its start to its delay threshold, over the volts it swings there, rise_capacitance on its rising edge
and fall_capacitance on its falling one, at the same input slew and output load as combinational pins
(characterize.PIN_CAP_SLEW_NS, PIN_CAP_LOAD_PF); each the worst over the other pin's two levels;
capacitance their mean, as the kit writes it. The pin rises and, WINDOW_S after its ramp, falls in one
transient; each edge's window is its own ramp between the thresholds.

Clock pin: a fast first clock pulse stores the data value, then the clock rises and falls at the
measured slew (the output does not change). Data pin (and a clear or preset pin): with the clock low
(the master latch open, its input switching) and with it high (closed), the pin rises and falls.
An enable pin (edfxtp's DE) likewise, at both clock levels and both data levels (with D against the
stored value it moves the master's input, with D equal to it not); the data pin with the enable active.
"""

from __future__ import annotations

from ..characterize import PIN_CAP_LOAD_PF, PIN_CAP_SLEW_NS
from ..errors import MeasurementError
from ..grid import SLEW_MIN
from ..runner import Runner
from ..spice.deck import num
from .bench import Bench, Wave
from .clock_to_q import PRE_HIGH_S

WINDOW_S = 0.5e-9        # after the rising ramp ends, before the falling one starts


def _task(b: Bench, pin: str, other_level: int, data_level: int | None = None):
    fr = b.ramp(SLEW_MIN, True)
    r, f = b.ramp(PIN_CAP_SLEW_NS * 1e-9 / b.ts, True), b.ramp(PIN_CAP_SLEW_NS * 1e-9 / b.ts, False)
    other = b.data if pin == b.clock else b.clock
    waves = {b.clock: Wave(0.0), b.data: Wave(b.vdd * (data_level or 0))}
    if pin == b.clock:
        waves[b.data] = Wave(b.vdd * other_level)
        waves[b.clock].ramp(50e-12, fr, b.vdd).ramp(50e-12 + fr + PRE_HIGH_S, b.ramp(SLEW_MIN, False), 0.0)
        a1 = waves[b.clock].end + PRE_HIGH_S
    else:
        if other_level:
            waves[b.clock].ramp(50e-12, fr, b.vdd)
        a1 = 50e-12 + fr + PRE_HIGH_S
    w = waves.setdefault(pin, Wave(0.0))           # a clear/preset pin: asserted, released, asserted
    w.ramp(a1, r, b.vdd)
    a2 = w.end + WINDOW_S + 1e-12
    w.ramp(a2, f, 0.0)
    end = w.end + WINDOW_S
    (p1, q1, _), (p2, q2, _) = b.header.delay_window(True), b.header.delay_window(False)
    win = dict(a1=num(a1 + p1 * r), b1=num(a1 + q1 * r), a2=num(a2 + p2 * f), b2=num(a2 + q2 * f))
    label = f"{b.cell} pin capacitance of {pin} ({other}={other_level}" + \
        ("" if data_level is None else f", {b.data}={data_level}") + ")"
    return b.task("pin_caps.sp", "pin_caps", waves, PIN_CAP_LOAD_PF * 1e-12 / b.cf, end + 10e-12,
                  min(r, f) / 50, label, pin=pin, **win)


def measure(runner: Runner, benches: dict[str, Bench]) -> dict[str, dict]:
    """Cell -> pin -> {capacitance, rise_capacitance, fall_capacitance} (library units)."""
    plan = [(c, pin, lv, None) for c, b in benches.items() for pin in (b.clock, b.data, b.asynchronous) if pin
            for lv in (0, 1)]
    plan += [(c, b.enable, lv, dl) for c, b in benches.items() if b.enable for lv in (0, 1) for dl in (0, 1)]
    raws = runner.run([_task(benches[c], *rest) for c, *rest in plan], "pin capacitance (sequential)")
    out: dict = {}
    for (c, pin, lv, _), raw in zip(plan, raws):
        b = benches[c]
        if raw.get("q1") is None or raw.get("q2") is None:
            raise MeasurementError(f"unmeasurable point: {c} pin capacitance of {pin}: no charge measured")
        caps = out.setdefault(c, {}).setdefault(pin, {"rise_capacitance": 0.0, "fall_capacitance": 0.0})
        swing = {k: b.header.delay_window(k == "q1")[2] * b.vdd for k in ("q1", "q2")}
        caps["rise_capacitance"] = max(caps["rise_capacitance"], abs(raw["q1"]) / swing["q1"] / b.cf)
        caps["fall_capacitance"] = max(caps["fall_capacitance"], abs(raw["q2"]) / swing["q2"] / b.cf)
    for pins in out.values():
        for caps in pins.values():
            caps["capacitance"] = 0.5 * (caps["rise_capacitance"] + caps["fall_capacitance"])
    return out
