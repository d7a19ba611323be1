"""Sequential cells: flip-flops and latches characterised from the project's own ngspice runs.

One module per kind of measurement, each with its point body (.sp) beside it, apart from the
characteriser that calls them (flop.py), as CharLib keeps procedures/ apart from its characteriser:
  state.py        the state element (ff / latch, clock and data polarity) from the netlist
  clock_to_q.py   CLK->Q rising_edge tables; Q's max_capacitance
  constraints.py  setup_rising / hold_rising by bisection of the data-to-clock offset (D, and an enable);
                  a latch's setup_falling / hold_falling against its enable's closing edge
  transparent.py  a latch's D -> Q while open (combinational, as a combinational arc is measured)
  pulse_width.py  min_pulse_width of the clock, high and low, by bisection
  pin_caps.py     input pin capacitance of the clock, data (and enable, clear, preset) pins
  evidence.py     the kit's shipped tables at their index points, against the project's runs
bench.py holds the deck (cell.sp: every input a parameterised PWL) and the waveform helper;
liberty.py writes a flop's cell group.
"""

from __future__ import annotations

import re

from .. import kit
from ..errors import PiecegridError


def supported(name: str, lef, corner_name: str) -> None:
    """Refuse, before anything runs, a sequential cell piecegrid does not characterise yet (one line).

    Done: flip-flops with one clock, one data input, at most one asynchronous clear or preset and one
    output (dfxtp_*, dfrtp_*, dfstp_*), or instead of the clear or preset a loopback enable (edfxtp_1:
    next_state "(D&DE) | (IQ&!DE)"), and latches with one active-high enable, one data input and one
    output (dlxtp_1: a `latch` group in the kit's Liberty). A latch with an active-low enable (dlxtn), a
    reset (dlrtp) or two outputs, a clock gate (no ff group), both clear and preset, scan inputs (sdf*, sedf*: three
    or more inputs besides the clock) and a second output (edfxbp_1, dfxbp_*) are refused. The kit's
    Liberty only decides the refusal; the state element itself, and which pin is which, are found by
    simulation (state.py).
    """
    others = [p for p in lef.inputs if p not in lef.clocks]
    why = None
    group = kit.state_group(name, corner_name)
    text = ""
    shipped = kit.pdk_root() / "libs.ref" / kit.LIB / "lib" / kit.corner(corner_name).liberty
    if shipped.is_file():
        from ..liberty.reader import _shipped_text, cut_cell
        try:
            text = cut_cell(_shipped_text(shipped), name)
        except PiecegridError:
            text = ""
    asynchronous = [k for k in ("clear", "preset") if re.search(rf"^\s*{k}\s*:", text, re.M)]
    # a loopback enable: the ff's next_state reads its own state, "(D&DE) | (IQ&!DE)"
    loopback = re.search(r'^\s*next_state\s*:\s*"[^"]*\bIQ\b', text, re.M) is not None
    second = len(asynchronous) == 1 and not loopback or loopback and not asynchronous
    if group == "latch":
        # dlxtp: one enable, one data input, one output; not yet: an active-low enable (dlxtn), a reset (dlrtp),
        # a second output (dlxbp)
        if len(lef.clocks) != 1 or len(others) != 1 or len(lef.outputs) != 1:
            why = (f"a latch with inputs {', '.join(others)} besides the enable and outputs "
                   f"{', '.join(lef.outputs)}")
        elif re.search(r'^\s*enable\s*:\s*"\s*!', text, re.M):
            why = f"a latch with an active-low enable ({lef.clocks[0]})"
    elif len(lef.clocks) != 1 or len(others) not in (1, 2) or (len(others) == 2 and not second):
        why = f"inputs {', '.join(others)} besides the clock"
        if len(others) >= 2 and len(asynchronous) == 2:
            why += " (both clear and preset)"
        elif len(others) > 2:
            why += " (scan inputs)"
        elif len(others) == 2:
            why += " (neither one clear or preset nor a loopback enable)"
    elif len(lef.outputs) != 1:
        why = f"outputs {', '.join(lef.outputs)}"
    elif group != "ff":
        why = "no ff group in the kit's Liberty (a clock gate or other state element)"
    elif re.search(r'clocked_on\s*:\s*"\s*!', text):
        why = f"a falling-edge clock ({lef.clocks[0]})"
    if why:
        raise PiecegridError(f"{name} is sequential (clock pin {', '.join(lef.clocks)}) with {why}: not supported "
                             f"yet (piecegrid characterises combinational cells, flip-flops with one clock, one data "
                             f"input, at most one asynchronous clear or preset or one loopback enable, and one output: dfxtp, dfrtp, "
                             f"dfstp, edfxtp; and latches with one active-high enable, one data input and one output: dlxtp)")
