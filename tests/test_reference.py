"""Issue 19: the Liberty piecegrid writes, entry type by entry type, against an INDEPENDENT reference.

The reference (tests/reference/) has its own ngspice benches and its own reading of each Liberty convention;
it never reads or imports piecegrid's measurement code. It checks the libraries the suite's session fixtures
have already characterised (no characterisation of its own), each against the netlist it was characterised on:

* `sample` (tests/conftest.py): clkinv_8, nand2_1, fa_1, buf_1 on the kit's plain netlists, 5x5 log/log;
  the reference checks nand2_1 (one output, input-pin power) and fa_1 (two outputs, `when` groups, SUM's
  arcs split into a positive_unate and a negative_unate group). clkinv_8 and buf_1 are not checked here.
* `flop` (tests/conftest.py): the Magic-extracted dfxtp_1 (CLK->Q 3x3 log/log, constraints and pulse width
  on the kit's 3-point index); its extracted SPICE file is what the reference simulates. The same library's
  extracted nand2_1, clkinv_8 and buf_1 are not checked here.
* `latch` (tests/test_sequential_latch.py, imported below): the Magic-extracted dlxtp_1, 3x3; its
  extracted SPICE file likewise.

* `reference` measures every entry type (tests/reference/run.py: off the index on 5-point tables, at index
  points on 3-point ones) with 2 ngspice processes, and builds one check per value.
* test_entry_type: every check of an entry type agrees within that type's tolerance
  (tests/reference/run.py TOLERANCES, each with its reason); the figures (median / worst) go to `figures`.
* test_planted: each of four deliberate errors -- a factor of 2, rise and fall swapped, the timing sense
  swapped, a min written for a max -- is planted by a TEXT EDIT in a copy of each library the entry type's
  checks read (never a switch in the product), and the same checks must flag it. Where an error has no
  meaning for an entry type (a timing sense on a capacitance), PLANT_NOT_APPLICABLE says why;
  test_plant_matrix holds the matrix complete.
* test_report writes reports/entry-types.md (first line: the run, piecegrid.provenance).
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from tests.reference import run as R  # noqa: E402
from tests.reference.compare import summarise  # noqa: E402
from tests.reference.liberty import Library  # noqa: E402
from tests.reference.report import write_report  # noqa: E402

from tests.test_sequential_latch import latch  # noqa: E402,F401 - the session fixture, see the docstring

JOBS = 2


@pytest.fixture(scope="session")
def sources(sample, flop, latch) -> list:
    """The fixtures' libraries, each with the netlist it was characterised on."""
    _, _, sample_lib = sample
    _, _, flop_netlist, flop_lib, _ = flop
    latch_ch, _, latch_lib, _ = latch
    if latch_ch.netlist is None:
        raise AssertionError("the latch fixture's characterizer names no extracted netlist")
    return [R.Source("sample", Path(sample_lib), None, comb=R.COMBINATIONAL),
            R.Source("flop", Path(flop_lib), str(flop_netlist), seq=(R.dff(str(flop_netlist)),)),
            R.Source("latch", Path(latch_lib), str(latch_ch.netlist), seq=(R.dlat(str(latch_ch.netlist)),))]


@pytest.fixture(scope="session")
def reference(sources):
    return R.measure(sources, jobs=JOBS)


def _libraries(reference) -> dict[str, Library]:
    return {k: Library(Path(p).read_text(), str(p)) for k, p in reference.libraries.items()}


@pytest.fixture(scope="session")
def results(reference):
    libs = _libraries(reference)
    return [c.compare(libs[c.lib], reference.tolerances.get(c.entry)) for c in reference.checks]


# ------------------------------------------------------------------ a small walker over the Liberty text

_GROUP = re.compile(r'([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*("?)([^"()]*)\2\s*\)\s*\{')


def _mask(text: str) -> str:
    """The text with comments blanked (same length), so braces inside them do not count."""
    out = list(text)
    for m in re.finditer(r"/\*.*?\*/", text, re.S):
        out[m.start():m.end()] = " " * (m.end() - m.start())
    return "".join(out)


def groups(text: str) -> list[dict]:
    """Every group: name, arg, start (of its name), body (after '{'), end (after its '}'), parent index."""
    masked = _mask(text)
    found, stack = [], []
    opens = {m.end() - 1: m for m in _GROUP.finditer(masked)}
    for pos, ch in enumerate(masked):
        if ch == "{":
            m = opens.get(pos)
            g = {"name": m.group(1) if m else "?", "arg": m.group(3) if m else "", "start": m.start() if m else pos,
                 "body": pos + 1, "end": None, "parent": stack[-1] if stack else None}
            found.append(g)
            stack.append(len(found) - 1)
        elif ch == "}":
            found[stack.pop()]["end"] = pos + 1
    return found


def _attr(text: str, g: dict, key: str) -> str | None:
    """A simple attribute of group g itself (not of its children)."""
    body = text[g["body"]:g["end"] - 1]
    depth, own = 0, []
    for line in body.splitlines():
        if depth == 0:
            own.append(line)
        depth += line.count("{") - line.count("}")
    m = re.search(rf"^\s*{key}\s*:\s*\"?([^\";]*)\"?\s*;", "\n".join(own), re.M)
    return m.group(1).strip() if m else None


def _chain(gs: list[dict], k: int) -> list[dict]:
    out = []
    while k is not None:
        out.append(gs[k])
        k = gs[k]["parent"]
    return out


def _edit(text: str, edits: list[tuple[int, int, str]]) -> str:
    for a, b, new in sorted(edits, reverse=True):
        text = text[:a] + new + text[b:]
    return text


def _values(text: str, g: dict) -> tuple[int, int, np.ndarray]:
    """(start, end, array) of the values ( ... ) of a table group."""
    m = re.search(r"values\s*\((.*?)\)\s*;", text[g["body"]:g["end"]], re.S)
    assert m, f"no values in {g['name']}"
    nums = [float(x) for x in re.findall(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", m.group(1))]
    return g["body"] + m.start(1), g["body"] + m.end(1), np.array(nums)


def _values_text(arr: np.ndarray, rows: int) -> str:
    rows = max(rows, 1)
    k = len(arr) // rows
    return ", \\\n".join('"' + ", ".join(f"{v:.6g}" for v in arr[i * k:(i + 1) * k]) + '"' for i in range(rows))


def _index_len(text: str, g: dict) -> int:
    m = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", text[g["body"]:g["end"]])
    return len(m.group(1).split(",")) if m else 1


def _where(text: str, gs: list[dict], k: int) -> dict:
    """cell, pin (and its direction), and the timing / internal_power group around group k."""
    info = {"cell": None, "pin": None, "direction": None, "timing": None, "power": None}
    for g in _chain(gs, k):
        if g["name"] == "cell" and info["cell"] is None:
            info["cell"] = g["arg"].removeprefix("sky130_fd_sc_hd__")
        elif g["name"] == "pin" and info["pin"] is None:
            info["pin"] = g["arg"]
            info["direction"] = _attr(text, g, "direction")
        elif g["name"] == "timing" and info["timing"] is None:
            info["timing"] = {"type": _attr(text, g, "timing_type") or "combinational",
                              "related": _attr(text, g, "related_pin"), "when": _attr(text, g, "when"),
                              "sense": _attr(text, g, "timing_sense"), "g": g}
        elif g["name"] == "internal_power" and info["power"] is None:
            info["power"] = {"related": _attr(text, g, "related_pin"), "g": g}
    return info


# ------------------------------------------------------------------ where each entry type lives in the text

COMB = tuple(R.COMBINATIONAL)


def _timing(i, cells, types, when=None):
    t = i["timing"]
    return (i["cell"] in cells and t is not None and t["type"] in types
            and (when is None or bool(t["when"]) == when))


def _power(i, cells, direction, related=None):
    p = i["power"]
    return (i["cell"] in cells and p is not None and i["direction"] == direction
            and (related is None or p["related"] == related))


# entry type -> (the two table names, which groups hold them)
TABLES = {
    "cell_rise/cell_fall": (("cell_rise", "cell_fall"), lambda i: _timing(i, COMB, ("combinational",), False)),
    "rise/fall_transition": (("rise_transition", "fall_transition"),
                             lambda i: _timing(i, COMB, ("combinational",), False)),
    "cell_rise/cell_fall (when)": (("cell_rise", "cell_fall"), lambda i: _timing(i, COMB, ("combinational",), True)),
    "rise/fall_transition (when)": (("rise_transition", "fall_transition"),
                                    lambda i: _timing(i, COMB, ("combinational",), True)),
    "flop CLK->Q cell_rise/cell_fall": (("cell_rise", "cell_fall"), lambda i: _timing(i, ("dfxtp_1",), ("rising_edge",))),
    "flop CLK->Q rise/fall_transition": (("rise_transition", "fall_transition"),
                                         lambda i: _timing(i, ("dfxtp_1",), ("rising_edge",))),
    "latch GATE->Q cell_rise/cell_fall": (("cell_rise", "cell_fall"), lambda i: _timing(i, ("dlxtp_1",), ("rising_edge",))),
    "latch GATE->Q rise/fall_transition": (("rise_transition", "fall_transition"),
                                           lambda i: _timing(i, ("dlxtp_1",), ("rising_edge",))),
    "latch D->Q cell_rise/cell_fall": (("cell_rise", "cell_fall"), lambda i: _timing(i, ("dlxtp_1",), ("combinational",))),
    "latch D->Q rise/fall_transition": (("rise_transition", "fall_transition"),
                                        lambda i: _timing(i, ("dlxtp_1",), ("combinational",))),
    "internal_power output": (("rise_power", "fall_power"), lambda i: _power(i, COMB, "output")),
    "internal_power Q<-CLK (flop)": (("rise_power", "fall_power"), lambda i: _power(i, ("dfxtp_1",), "output", "CLK")),
    "internal_power Q<-GATE (latch)": (("rise_power", "fall_power"),
                                       lambda i: _power(i, ("dlxtp_1",), "output", "GATE")),
    "internal_power Q<-D (latch)": (("rise_power", "fall_power"), lambda i: _power(i, ("dlxtp_1",), "output", "D")),
    "internal_power input": (("rise_power", "fall_power"),
                             lambda i: _power(i, COMB + ("dfxtp_1", "dlxtp_1"), "input")),
    "setup_rising": (("rise_constraint", "fall_constraint"), lambda i: _timing(i, ("dfxtp_1",), ("setup_rising",))),
    "hold_rising": (("rise_constraint", "fall_constraint"), lambda i: _timing(i, ("dfxtp_1",), ("hold_rising",))),
    "setup_falling": (("rise_constraint", "fall_constraint"), lambda i: _timing(i, ("dlxtp_1",), ("setup_falling",))),
    "hold_falling": (("rise_constraint", "fall_constraint"), lambda i: _timing(i, ("dlxtp_1",), ("hold_falling",))),
    "min_pulse_width": (("rise_constraint", "fall_constraint"),
                        lambda i: _timing(i, ("dfxtp_1", "dlxtp_1"), ("min_pulse_width",))),
}
# entry type -> (attribute names, group name, which groups)
ATTRS = {
    "rise/fall_capacitance": (("rise_capacitance", "fall_capacitance"), "pin", lambda t, g: _attr(t, g, "direction") == "input"),
    "capacitance": (("capacitance",), "pin", lambda t, g: _attr(t, g, "direction") == "input"),
    "cell_leakage_power": (("cell_leakage_power",), "cell", lambda t, g: True),
    "max_capacitance": (("max_capacitance",), "pin", lambda t, g: _attr(t, g, "direction") == "output"),
    "leakage_power": (("value",), "leakage_power", lambda t, g: True),
}


def _tables(text: str, entry: str) -> list[tuple[dict, dict, list[dict]]]:
    """(parent group, its info, [its table groups of the entry]) for every group holding the entry's tables."""
    names, pred = TABLES[entry]
    gs = groups(text)
    out = {}
    for k, g in enumerate(gs):
        if g["name"] in names:
            info = _where(text, gs, k)
            if pred(info):
                parent = gs[g["parent"]]
                out.setdefault(parent["start"], (parent, info, []))[2].append(g)
    assert out, f"{entry}: no tables found in the written library"
    return list(out.values())


def _attr_spans(text: str, entry: str) -> list[tuple[int, int, str]]:
    keys, group, pred = ATTRS[entry]
    spans = []
    for g in groups(text):
        if g["name"] != group or not pred(text, g):
            continue
        body = text[g["body"]:g["end"] - 1]
        depth, pos = 0, g["body"]
        for line in body.splitlines(keepends=True):
            if depth == 0:
                m = re.match(rf"(\s*)({'|'.join(keys)})(\s*:\s*)([^;]+);", line)
                if m:
                    spans.append((pos + m.start(4), pos + m.end(4), m.group(2)))
            depth += line.count("{") - line.count("}")
            pos += len(line)
    assert spans, f"{entry}: no attribute found in the written library"
    return spans


def _scalar(x: str) -> float:
    return float(x.strip().strip('"'))


# ------------------------------------------------------------------ the four planted errors (text edits only)

def plant_factor_two(text: str, entry: str) -> str:
    """Deliberate test bug: every value of the entry type in the written library multiplied by 2.

    Tables: every number of their values(); attributes: the value; max_transition: default_max_transition and
    every pin's max_transition."""
    if entry in TABLES:
        edits = []
        for _, _, tabs in _tables(text, entry):
            for g in tabs:
                a, b, arr = _values(text, g)
                edits.append((a, b, _values_text(2 * arr, _index_len(text, g) if "index_2" in text[g["body"]:g["end"]]
                                                 else 1)))
        return _edit(text, edits)
    if entry in ATTRS:
        return _edit(text, [(a, b, f"{2 * _scalar(text[a:b]):.6g}") for a, b, _ in _attr_spans(text, entry)])
    if entry == "max_transition":
        return re.sub(r"((?:default_)?max_transition\s*:\s*)([-+.\deE]+)", lambda m: f"{m.group(1)}{2 * float(m.group(2)):g}",
                      text)
    raise KeyError(entry)


def plant_swap_rise_fall(text: str, entry: str) -> str:
    """Deliberate test bug: the rise and fall entries swapped (table group names, or attribute values).

    ff / latch groups: the clock's active edge or level inverted (clocked_on "!(CLK)", enable "!(GATE)")."""
    if entry in TABLES:
        names = TABLES[entry][0]
        edits = []
        for _, _, tabs in _tables(text, entry):
            for g in tabs:
                other = names[1] if g["name"] == names[0] else names[0]
                edits.append((g["start"], g["start"] + len(g["name"]), other))
        return _edit(text, edits)
    if entry == "rise/fall_capacitance":
        spans = _attr_spans(text, entry)
        edits = []
        for (a, b, k), (c, d, k2) in zip(spans[::2], spans[1::2]):
            assert {k, k2} == {"rise_capacitance", "fall_capacitance"}, (k, k2)
            edits += [(a, b, text[c:d]), (c, d, text[a:b])]
        return _edit(text, edits)
    if entry == "ff group":
        return re.sub(r'(clocked_on\s*:\s*)"([^"]*)"', r'\1"!(\2)"', text)
    if entry == "latch group":
        return re.sub(r'(enable\s*:\s*)"([^"]*)"', r'\1"!(\2)"', text)
    raise KeyError(entry)


def plant_swap_sense(text: str, entry: str) -> str:
    """Deliberate test bug: the timing sense swapped (negative_unate <-> positive_unate, non_unate ->
    positive_unate), or the logic inverted where the sense lives in an expression (function, next_state,
    data_in)."""
    if entry == "timing_sense":
        swap = {"negative_unate": "positive_unate", "positive_unate": "negative_unate", "non_unate": "positive_unate"}
        return re.sub(r"(timing_sense\s*:\s*)\"?(\w+)\"?", lambda m: m.group(1) + swap[m.group(2)], text)
    if entry == "function":
        gs = groups(text)
        edits = []
        for g in gs:
            if g["name"] == "pin" and _attr(text, g, "direction") == "output":
                cell = _where(text, gs, gs.index(g))["cell"]
                if cell in COMB:
                    m = re.search(r'(function\s*:\s*)"([^"]*)"', text[g["body"]:g["end"]])
                    edits.append((g["body"] + m.start(2), g["body"] + m.end(2), f"!({m.group(2)})"))
        return _edit(text, edits)
    if entry == "ff group":
        return re.sub(r'(next_state\s*:\s*)"([^"]*)"', r'\1"!(\2)"', text)
    if entry == "latch group":
        return re.sub(r'(data_in\s*:\s*)"([^"]*)"', r'\1"!(\2)"', text)
    raise KeyError(entry)


def plant_min_for_max(text: str, entry: str) -> str:
    """Deliberate test bug: a min written where the entry wants a max.

    max_capacitance: the smallest load index of the cell's tables; max_transition: the smallest slew index;
    the default (no `when`) timing group of an arc with several side vectors: the BEST vector's tables (the
    per-point min over its `when` groups) instead of the worst; setup/hold: both sides (rise_constraint and
    fall_constraint) the per-point min of the two; min_pulse_width: high and low pulse the per-point min."""
    gs = groups(text)
    if entry == "max_capacitance":
        edits = []
        for a, b, _ in _attr_spans(text, entry):
            cell = next(g for g in gs if g["name"] == "cell" and g["start"] < a < g["end"])
            m = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", text[cell["body"]:cell["end"]])
            edits.append((a, b, m.group(1).split(",")[0].strip()))
        return _edit(text, edits)
    if entry == "max_transition":
        smallest = min(float(m.group(1).split(",")[0]) for m in re.finditer(r"index_1\s*\(\s*\"([^\"]*)\"", text))
        return re.sub(r"((?:default_)?max_transition\s*:\s*)([-+.\deE]+)", lambda m: f"{m.group(1)}{smallest:g}",
                      text)
    if entry in ("cell_rise/cell_fall", "rise/fall_transition"):
        names = TABLES[entry][0]
        edits = []
        with_when = _tables(text, entry.replace("/", "/") + " (when)")
        for parent, info, tabs in _tables(text, entry):
            same = [(p, i, t) for p, i, t in with_when if i["cell"] == info["cell"] and i["pin"] == info["pin"]
                    and i["timing"]["related"] == info["timing"]["related"]
                    and i["timing"]["sense"] == info["timing"]["sense"]]
            if not same:
                continue
            for g in tabs:
                a, b, arr = _values(text, g)
                best = np.min([_values(text, next(t for t in tabs2 if t["name"] == g["name"]))[2]
                               for _, _, tabs2 in same], axis=0)
                edits.append((a, b, _values_text(best, _index_len(text, g))))
        return _edit(text, edits)          # unchanged where no arc has `when` groups (test_planted: some must)
    if entry in ("setup_rising", "hold_rising", "setup_falling", "hold_falling", "min_pulse_width"):
        edits = []
        for parent, info, tabs in _tables(text, entry):
            if len(tabs) != 2:
                continue          # a latch's min_pulse_width has the high pulse only
            vals = [_values(text, g) for g in tabs]
            low = np.minimum(vals[0][2], vals[1][2])
            rows = _index_len(text, tabs[0]) if "index_2" in text[tabs[0]["body"]:tabs[0]["end"]] else 1
            edits += [(a, b, _values_text(low, rows)) for a, b, _ in vals]
        return _edit(text, edits)          # unchanged where no group has both sides (a latch's pulse width)
    raise KeyError(entry)


PLANTS = {"factor 2": plant_factor_two, "rise/fall swapped": plant_swap_rise_fall,
          "timing sense swapped": plant_swap_sense, "min for max": plant_min_for_max}

# entry types and the planted errors that have no meaning for them (with why); every other pair is planted
_NO_SENSE = "no timing sense or logic in the entry"
_NO_MAX = "the entry is no max (a measured value or a mean), so no min can stand for it"
_NO_PAIR = "the entry has no rise/fall pair"
_NO_NUMBER = "the entry is no number"
PLANT_NOT_APPLICABLE = {
    ("cell_rise/cell_fall (when)", "min for max"): "a `when` group is one side vector: no max over vectors",
    ("rise/fall_transition (when)", "min for max"): "a `when` group is one side vector: no max over vectors",
    ("internal_power output", "min for max"): "the group without `when` is the MEAN over side vectors",
    ("internal_power input", "min for max"): "the MEAN over holding side vectors",
    ("rise/fall_capacitance", "min for max"): "one written number per pin and edge, the largest over side "
                                              "vectors; a copy with the least would need per-side values, which "
                                              "only the reference's runs hold: not planted",
    ("capacitance", "min for max"): "the mean of rise and fall",
    ("capacitance", "rise/fall swapped"): "one value for both edges",
    ("leakage_power", "rise/fall swapped"): _NO_PAIR,
    ("leakage_power", "min for max"): "one state's value",
    ("cell_leakage_power", "rise/fall swapped"): _NO_PAIR,
    ("cell_leakage_power", "min for max"): "the MEAN of the states",
    ("max_capacitance", "rise/fall swapped"): _NO_PAIR,
    ("max_transition", "rise/fall swapped"): _NO_PAIR,
    ("function", "factor 2"): _NO_NUMBER, ("function", "rise/fall swapped"): "an expression has no edges",
    ("function", "min for max"): _NO_NUMBER,
    ("timing_sense", "factor 2"): _NO_NUMBER, ("timing_sense", "rise/fall swapped"): "one sense for both edges",
    ("timing_sense", "min for max"): _NO_NUMBER,
    ("ff group", "factor 2"): _NO_NUMBER, ("ff group", "min for max"): _NO_NUMBER,
    ("latch group", "factor 2"): _NO_NUMBER, ("latch group", "min for max"): _NO_NUMBER,
}
for _e in list(TABLES) + list(ATTRS) + ["max_transition"]:
    PLANT_NOT_APPLICABLE.setdefault((_e, "timing sense swapped"), _NO_SENSE)
for _e in TABLES:
    if _e not in ("cell_rise/cell_fall", "rise/fall_transition", "setup_rising", "hold_rising", "setup_falling",
                  "hold_falling", "min_pulse_width"):
        PLANT_NOT_APPLICABLE.setdefault((_e, "min for max"), _NO_MAX)


# ------------------------------------------------------------------ the tests

# Entry types the product disagrees with go in LISTED, each marked a listed miss (its AssertionError does not fail
# CI while its [[miss]] row is in piecegrid/targets.toml, tests/conftest.py). None at this commit; until
# 2026-12-17 two were: the pin capacitances (the charge between the 20-80 % crossings, 4.6 to 34 % from the
# equivalent capacitance a driver sees, tests/reference/pincap.py) and fa_1 SUM's default groups (one side
# vector's whole tables where the default is the worst vector per table and point, the header's
# default_arc_mode worst_edges: cell_rise up to 17 % low, fall_transition 11 %). On the way (2026-12-17, not
# committed) the capacitances also missed by 4.7 to 9.8 % where the reference took the MEAN over side vectors and
# piecegrid the largest, and a 0.1 ns ramp was compared with drives that gave the pin 15-60 ps: the reference
# now takes the largest and drives the pin at 55-125 ps (pincap.py says why).
LISTED: dict = {}       # entry type -> [[miss]] id in piecegrid/targets.toml, for a comparison the product misses
REPAIRED = tuple(e for e in LISTED if "capacitance" in e)   # planted capacitance errors start from the reference's own
                                                             # values where the product misses (repair_capacitance)


def _entry_params():
    return [pytest.param(e, marks=pytest.mark.listed_miss(LISTED[e])) if e in LISTED else e for e in R.ENTRIES]


def _line(s) -> str:
    tol = "exact" if s.tol is None else f"{100 * s.tol.rel:g} %"
    return (f"reference {s.entry} ({', '.join(s.cells)}): median {100 * s.median:.2f} %, worst {100 * s.worst:.2f} % "
            f"at {s.points} points (tolerance {tol})" if s.tol is not None else
            f"reference {s.entry} ({', '.join(s.cells)}): {s.points} checks, "
            f"{'all exact' if s.ok else f'{len(s.failures)} wrong'} (tolerance exact)")


def test_header_matches_kit(reference):
    """The written header declares the kit's units and thresholds (the reference measures with those)."""
    assert reference.header == [], f"written header differs from the kit's: {reference.header}"


def test_every_entry_type_measured(reference):
    got = {c.entry for c in reference.checks}
    assert got == set(R.ENTRIES), f"measured {sorted(got - set(R.ENTRIES))}, missing {sorted(set(R.ENTRIES) - got)}"


@pytest.mark.parametrize("entry", _entry_params())
def test_entry_type(entry, reference, results, figures):
    sums = summarise([r for r in results if r.check.entry == entry], reference.tolerances)
    assert entry in sums, f"{entry}: no check measured"
    s = sums[entry]
    figures.append(_line(s))
    assert s.ok, f"{entry}: {len(s.failures)} of {s.points} outside tolerance:\n" + "\n".join(s.failures)


PLANT_PAIRS = [(e, k) for e in R.ENTRIES for k in PLANTS if (e, k) not in PLANT_NOT_APPLICABLE]


def test_plant_matrix():
    """Every entry type meets every planted error, or PLANT_NOT_APPLICABLE says why not."""
    for e in R.ENTRIES:
        for k in PLANTS:
            assert (e, k) in PLANT_NOT_APPLICABLE or (e, k) in PLANT_PAIRS, (e, k)
    assert not set(PLANT_NOT_APPLICABLE) & set(PLANT_PAIRS)
    assert {e for e, _ in PLANT_NOT_APPLICABLE} <= set(R.ENTRIES), "a not-applicable row names no entry type"


PLANTED: list[str] = []


def repair_capacitance(text: str, reference, key: str) -> str:
    """The copy a planted error starts from, for the capacitance entry types the product disagrees with (LISTED):
    every checked pin's capacitance, rise_capacitance and fall_capacitance in library `key` set to the
    reference's own values, so the planted error is the only thing left to find. (Not a planted error: the
    baseline.)"""
    want: dict[tuple[str, str, str], float] = {}
    for c in reference.checks:
        if c.lib != key:
            continue
        if c.entry == "rise/fall_capacitance":
            pin, name = c.where.split()
            want[(c.cell.removeprefix("sky130_fd_sc_hd__"), pin, name)] = float(c.measured)
        elif c.entry == "capacitance":
            want[(c.cell.removeprefix("sky130_fd_sc_hd__"), c.where, "capacitance")] = float(c.measured)
    gs = groups(text)
    edits = []
    for k, g in enumerate(gs):
        if g["name"] != "pin":
            continue
        cell = _where(text, gs, k)["cell"]
        body = text[g["body"]:g["end"]]
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            m = re.search(rf"^(\s*{name}\s*:\s*)([^;]+);", body, re.M)
            if m and (cell, g["arg"], name) in want:
                edits.append((g["body"] + m.start(2), g["body"] + m.end(2), f"{want[(cell, g['arg'], name)]:.6g}"))
    return _edit(text, edits)


@pytest.mark.parametrize("entry,error", PLANT_PAIRS, ids=[f"{e}-{k}" for e, k in PLANT_PAIRS])
def test_planted(entry, error, reference, results, figures):
    """The error is planted in a copy of every library the entry type's checks read."""
    checks = [c for c in reference.checks if c.entry == entry]
    keys = sorted({c.lib for c in checks})
    texts = {k: Path(reference.libraries[k]).read_text() for k in keys}
    base = {k: repair_capacitance(t, reference, k) if entry in REPAIRED else t for k, t in texts.items()}
    base_libs = {k: Library(t, f"baseline copy of {k}") for k, t in base.items()}
    before = {id(c): c.compare(base_libs[c.lib], reference.tolerances.get(entry)) for c in checks}
    assert any(r.ok for r in before.values()), f"{entry}: no check agrees before planting: nothing to plant on"
    planted = {k: PLANTS[error](t, entry) for k, t in base.items()}
    assert any(planted[k] != base[k] for k in keys), f"{error} on {entry}: the edit changed nothing"
    libs = {k: Library(t, f"copy of {k} with {error} on {entry}") for k, t in planted.items()}
    after = [c.compare(libs[c.lib], reference.tolerances.get(entry)) for c in checks]
    flagged = [r for r in after if not r.ok and before[id(r.check)].ok]
    line = f"planted {error} on {entry}: flagged {len(flagged)} of {len(after)} checks"
    missed = [r for r in after if r.ok]
    if missed and not checks[0].exact:
        # e.g. where rise and fall measure closer than the tolerance a swap cannot show: say so, with the figures
        notes = [f"{r.check.cell.removeprefix('sky130_fd_sc_hd__')} {r.check.where}: measured "
                 f"{float(r.check.measured):.4g}, planted copy {float(r.written):.4g} ({100 * r.err:.1f} %)"
                 for r in missed[:3]]
        line += f"; {len(missed)} not flagged (within tolerance after the edit), e.g. " + "; ".join(notes)
    elif missed:
        line += (f"; {len(missed)} not flagged (the edit leaves what they read meaning the same: "
                 + "; ".join(f"{r.check.cell.removeprefix('sky130_fd_sc_hd__')} {r.check.where}" for r in missed[:3])
                 + ")")
    figures.append(line)
    PLANTED.append(line)
    assert flagged, f"{line}: nothing flagged"


def test_report(reference, results, figures):
    """reports/entry-types.md from this run's measurements (the planted lines of this session, if they ran)."""
    reused = [f"{k}={os.environ[k]}" for k in ("PIECEGRID_TEST_CACHE", "PIECEGRID_REF_CACHE") if os.environ.get(k)]
    command = " ".join(reused + ["pytest tests/test_reference.py"])
    path = write_report(reference, results, command=command, extra=list(PLANTED))
    first = path.read_text().split("\n", 1)[0]
    assert first.startswith(f"<!-- piecegrid run: command `{command}`"), first
    figures.extend(f"reference note: {n}" for n in reference.notes)
    figures.append(f"reference: {reference.decks} ngspice processes, {reference.ngspice_seconds:.0f} s of ngspice, "
                   f"{reference.wall_seconds:.0f} s wall; wrote {path.relative_to(REPO)}")
