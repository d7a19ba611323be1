"""A flip-flop's or latch's cell group in Liberty's own names.

  ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }      (from state.py's runs)
  pin CLK: clock : true, capacitances, min_pulse_width (rise_constraint: high, fall_constraint: low)
  pin D:   capacitances, setup_rising and hold_rising (rise_constraint / fall_constraint, D's edge)
  pin DE:  (an enable, edfxtp) the same as D, the enable's edge; next_state "(D&DE) | (IQ&!DE)"
  power:   leakage_power per reachable state (when with Q) and cell_leakage_power; internal_power on CLK
           and D (their own energy) and on Q related to CLK (sequential/power.py)
  pin Q:   function "IQ", CLK -> Q rising_edge (non_unate): cell_rise, cell_fall, *_transition;
           with a clear (preset): RESET_B -> Q `clear` (SET_B -> Q `preset`), and on that pin
           recovery_rising, removal_rising, min_pulse_width (its active-low pulse)

A latch (dlxtp_1): latch ("IQ","IQ_N") { enable : "GATE"; data_in : "D"; }; GATE's min_pulse_width
rise_constraint (its high pulse); D's setup_falling and hold_falling; Q's GATE -> Q rising_edge and
D -> Q combinational (positive_unate).

Constraint tables use their own template: index_1 related_pin_transition (the clock's slew),
index_2 constrained_pin_transition (D's), the variable names OpenSTA's LibertyReader knows.
"""

from __future__ import annotations

from ..liberty.writer import (SUPPLIES, TABLES, Text, fmt, footprint_attr, leakage_groups, pin_power_group, power_template_name,
                              template_name)

CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising"}
LATCH_TIMING_TYPES = {"latch_setup": "setup_falling", "latch_hold": "hold_falling"}


def timing_types(bench) -> dict:
    """constraints.py's kinds of this cell -> Liberty timing_type: a latch's are against its enable's fall."""
    return LATCH_TIMING_TYPES if bench.latch else TIMING_TYPES


def constraint_template(n1: int, n2: int) -> str:
    return f"piecegrid_constraint_{n1}x{n2}"


def pulse_template(n: int) -> str:
    return f"piecegrid_pulse_{n}"


def flop_templates(f) -> dict:
    (c1, c2), (k1, k2) = f.cq_index, f.constraint_index
    out = {template_name(len(c1), len(c2)): (len(c1), len(c2)),
           constraint_template(len(k1), len(k2)): (len(k1), len(k2), *CONSTRAINT_VARIABLES),
           pulse_template(len(f.mpw_index)): (len(f.mpw_index), 0, CONSTRAINT_VARIABLES[0], "")}
    if f.power is not None:
        for i1, i2 in f.power.arc_index.values():
            out[power_template_name(len(i1), len(i2))] = (len(i1), len(i2))
        for pp in f.power.pins.values():
            out[power_template_name(len(pp.slews))] = (len(pp.slews), 0)
    return out


def _arc_power(t: Text, f) -> None:
    """Q's internal_power, one group per related pin (the clock; a latch's D too)."""
    for pin, tables in f.power.arcs.items():
        i1, i2 = f.power.arc_index[pin]
        t.open("internal_power ()")
        t.attr("related_pin", f'"{pin}"')
        for name in ("rise_power", "fall_power"):
            t.table(name, power_template_name(len(i1), len(i2)), i1, i2, tables[name])
        t.close()


def _pin_head(t: Text, pin: str, direction: str) -> None:
    t.open(f'pin ("{pin}")')
    t.attr("direction", direction)
    t.attr("related_power_pin", '"VPWR"')
    t.attr("related_ground_pin", '"VGND"')


def _caps(t: Text, caps: dict) -> None:
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        t.attr(key, fmt(caps[key]))


def flop_group(t: Text, f) -> None:
    b = f.bench
    t.open(f'cell ("{f.name}")')
    footprint_attr(t, f)
    t.attr("area", fmt(f.area))
    for pin, kind, _ in SUPPLIES:
        t.open(f'pg_pin ("{pin}")')
        t.attr("pg_type", kind)
        t.attr("voltage_name", f'"{pin}"')
        t.close()
    if f.power is not None:
        leakage_groups(t, f.power.leakage)
    head, attrs = f.state.group()
    t.open(head)
    for k, v in attrs.items():
        t.attr(k, f'"{v}"')
    t.close()
    _pin_head(t, b.clock, "input")
    t.attr("clock", "true")
    _caps(t, f.pin_caps[b.clock])
    if f.power is not None:
        pin_power_group(t, f.power.pins[b.clock])
    t.open("timing ()")
    t.attr("related_pin", f'"{b.clock}"')
    t.attr("timing_type", "min_pulse_width")
    for table in ("rise_constraint", "fall_constraint"):       # a latch: the enable's high pulse only
        if table in f.mpw:
            t.table(table, pulse_template(len(f.mpw_index)), f.mpw_index, None, f.mpw[table])
    t.close()
    t.close()
    _constrained_pin(t, f, b.data, f.constraint)
    if b.enable:
        _constrained_pin(t, f, b.enable, f.enable_constraint)
    if b.asynchronous:
        _async_pin(t, f)
    _pin_head(t, b.out, "output")
    t.attr("function", '"IQ"')           # Q is the stored state; next_state carries any inversion
    t.attr("max_capacitance", fmt(f.max_capacitance))
    t.attr("max_transition", fmt(b.header.max_transition))
    c1, c2 = f.cq_index
    t.open("timing ()")
    t.attr("related_pin", f'"{b.clock}"')
    t.attr("timing_sense", "non_unate")
    t.attr("timing_type", "rising_edge")
    for table in TABLES:
        t.table(table, template_name(len(c1), len(c2)), c1, c2, f.cq[table])
    t.close()
    if f.power is not None:
        _arc_power(t, f)
    if b.latch:                 # open, the latch passes D to Q
        t.open("timing ()")
        t.attr("related_pin", f'"{b.data}"')
        t.attr("timing_sense", "positive_unate")
        t.attr("timing_type", "combinational")
        for table in TABLES:
            t.table(table, template_name(len(c1), len(c2)), c1, c2, f.transparent[table])
        t.close()
    if b.asynchronous:          # RESET_B falling pulls Q down (positive_unate); SET_B falling pushes it up
        t.open("timing ()")
        t.attr("related_pin", f'"{b.asynchronous}"')
        t.attr("timing_sense", "positive_unate" if b.forced == 0 else "negative_unate")
        t.attr("timing_type", f.state.asynchronous)
        for table in sorted(f.async_arc, key=TABLES.index):
            t.table(table, template_name(len(c1), len(c2)), c1, c2, f.async_arc[table])
        t.close()
    t.close()
    t.close()


def _constrained_pin(t: Text, f, pin: str, tables: dict) -> None:
    """D (or an enable): its capacitances, setup_rising and hold_rising against the clock."""
    i1, i2 = f.constraint_index
    _pin_head(t, pin, "input")
    _caps(t, f.pin_caps[pin])
    if f.power is not None and pin in f.power.pins:
        pin_power_group(t, f.power.pins[pin])
    for kind, ttype in timing_types(f.bench).items():
        t.open("timing ()")
        t.attr("related_pin", f'"{f.bench.clock}"')
        t.attr("timing_type", ttype)
        for table in ("rise_constraint", "fall_constraint"):
            t.table(table, constraint_template(len(i1), len(i2)), i1, i2, tables[kind][table])
        t.close()
    t.close()


def _async_pin(t: Text, f) -> None:
    """The clear/preset pin: recovery_rising and removal_rising against CLK (its release rises), and the
    narrowest active (low) pulse."""
    b = f.bench
    i1, i2 = f.constraint_index
    _pin_head(t, b.asynchronous, "input")
    _caps(t, f.pin_caps[b.asynchronous])
    if f.power is not None and b.asynchronous in f.power.pins:
        pin_power_group(t, f.power.pins[b.asynchronous])
    for kind in ("recovery", "removal"):
        t.open("timing ()")
        t.attr("related_pin", f'"{b.clock}"')
        t.attr("timing_type", f"{kind}_rising")
        t.table("rise_constraint", constraint_template(len(i1), len(i2)), i1, i2,
                f.async_constraint[kind]["rise_constraint"])
        t.close()
    t.open("timing ()")
    t.attr("related_pin", f'"{b.asynchronous}"')
    t.attr("timing_type", "min_pulse_width")
    t.table("fall_constraint", pulse_template(len(f.mpw_index)), f.mpw_index, None,
            f.async_constraint["min_pulse_width"]["fall_constraint"])
    t.close()
    t.close()
