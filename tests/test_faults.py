"""Faults in the data: the fixed list below, planted by test code (tests/faults/data.py, deliberate test faults)
into copies of the library the CI sample's characterisation wrote, on every cell of the sample (clkinv_8,
nand2_1, fa_1, buf_1), in every group where the fault applies (default and `when` groups alike), both edges;
setup and hold swapped on the CI flop (the Magic-extracted dfxtp_1). Each copy is checked by `piecegrid verify`
(piecegrid/verify.py) at the library's index points, against the runs of this session: the fault must be caught
by value on exactly the groups and tables that carry it, and the unplanted library passes the same check.

Where a fault cannot show (a swap where the two tables differ by less than the limit everywhere), the test says
so for that group with the measured difference (the sample's runs as written), and expects no catch there.

A fault is planted in every group of one cell at a time: verify compares each group with its own runs, so a
planted group cannot move another group's verdict, and the other cells of the copy must pass.
"""

from __future__ import annotations

import numpy as np
import pytest

from piecegrid import kit
from piecegrid.compare import FLOOR, RELEASE_TOLERANCE
from piecegrid.liberty.reader import TABLES
from piecegrid.targets import limit
from piecegrid.verify import read_cells
from conftest import FLOP, SAMPLE_CELLS
from tests.faults import data

# The fixed list, written once: the same faults on every run, on every cell of the sample.
FIXED_LIST = ("rise_fall_swapped", "table_transposed", "timing_sense_swapped", "power_swapped", "power_x1000")
LIBRARY_WIDE = ("time_unit_ps", "capacitance_unit_ff")
POWER = ("rise_power", "fall_power")
PAIRS = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
         "fall_transition": "rise_transition", "rise_power": "fall_power", "fall_power": "rise_power"}
POWER_LIMIT = limit("internal_power")


def label(t) -> str:
    return f"{t.related_pin}->{t.out} {t.sense}" + (f" [{t.when}]" if t.when else "")


def power_label(p) -> str:
    return f"{p.related_pin}->{p.pin}" + (f" [{p.when}]" if p.when else "")


def failing(report) -> set:
    return {(f.cell, f.arc, f.table) for f in report.failed}


def sense_swap_expected(cell, short: str) -> tuple[set, list[str]]:
    """What verify must flag when every timing group of `cell` claims the other sense: (cell, group, table or
    "timing_sense") for each, and the groups where it cannot show, with their measured difference."""
    want, cannot = set(), []
    defaults = {(t.related_pin, t.out, t.sense): t for t in cell.timing if not t.when}
    for t in cell.timing:
        other = "negative_unate" if t.sense == "positive_unate" else "positive_unate"
        planted = f"{t.related_pin}->{t.out} {other}" + (f" [{t.when}]" if t.when else "")
        o = defaults.get((t.related_pin, t.out, other))
        if t.when or o is None:
            # the runs under this group move the output the other way: the sense is caught as it is
            want.add((short, planted, "timing_sense"))
            continue
        # a non-unate pin pair's default groups, their labels exchanged: each now claims the other sense,
        # which the pair has; verify compares its tables with that sense's runs (the other default's values)
        for name in TABLES:
            d = relative(t.tables[name].values, o.tables[name].values, FLOOR)
            if d > RELEASE_TOLERANCE:
                want.add((short, planted, name))
            else:
                cannot.append(f"{short} {planted} {name} (the {t.sense} default group's tables): cannot show "
                              f"by value: the {other} default differs by at most {100 * d:.2f} % (limit "
                              f"{100 * RELEASE_TOLERANCE:g} %)")
    return want, cannot


def relative(a, ref, floor) -> float:
    a, ref = np.asarray(a, float), np.asarray(ref, float)
    return float(np.max(np.abs(a - ref) / np.maximum(np.abs(ref), floor)))


def power_floor(ch) -> float:
    from piecegrid.grid import LOAD_MIN
    from piecegrid.power.check import floor
    return floor(ch.header.nom_voltage, LOAD_MIN)        # pJ: the kit's units (pF, V)


def expected(fault: str, cell, ch) -> tuple[set, list]:
    """(the (cell, group, table) the fault must fail, [lines for the groups it cannot show on]) from the
    unplanted library's values (the sample's runs as written)."""
    short = kit.short_name(cell.name)
    want, cannot = set(), []
    if fault in ("rise_fall_swapped", "table_transposed"):
        for t in cell.timing:
            for name in TABLES:
                v = t.tables[name].values
                moved = t.tables[PAIRS[name]].values if fault == "rise_fall_swapped" else v.T
                d = relative(moved, v, FLOOR)
                if d > RELEASE_TOLERANCE:
                    want.add((short, label(t), name))
                else:
                    cannot.append(f"{short} {label(t)} {name}: cannot show: "
                                  f"{'its other edge' if fault == 'rise_fall_swapped' else 'its transpose'} differs by "
                                  f"at most {100 * d:.2f} % (limit {100 * RELEASE_TOLERANCE:g} %)")
    elif fault == "timing_sense_swapped":
        w, c = sense_swap_expected(cell, short)
        want |= w
        cannot += c
    else:
        fl = power_floor(ch)
        for p in cell.power:
            if not p.related_pin:
                continue
            for name in POWER:
                v = p.tables[name].values
                moved = p.tables[PAIRS[name]].values if fault == "power_swapped" else 1000 * v
                d = relative(moved, v, fl)
                if d > POWER_LIMIT:
                    want.add((short, power_label(p), name))
                else:
                    cannot.append(f"{short} {power_label(p)} {name}: cannot show: differs by at most {100 * d:.2f} % "
                                  f"(limit {100 * POWER_LIMIT:g} %)")
    return want, cannot


def plant(fault: str, text: str, cell: str) -> str:
    if fault == "rise_fall_swapped":
        return data.in_spans(text, data.timing_spans(text, cell), data.swap_rise_fall)
    if fault == "table_transposed":
        def every(body):
            for name in TABLES:
                body = data.transpose(body, name)
            return body
        return data.in_spans(text, data.timing_spans(text, cell), every)
    if fault == "timing_sense_swapped":
        return data.in_spans(text, data.timing_spans(text, cell), data.wrong_sense)
    if fault == "power_swapped":
        return data.in_spans(text, data.power_spans(text, cell), data.swap_power)
    if fault == "power_x1000":
        return data.in_spans(text, data.power_spans(text, cell), data.scale_power)
    raise KeyError(fault)


def test_the_unplanted_library_passes(sample_verified, figures):
    r = sample_verified
    assert r.findings and not r.failed, [f.line() for f in r.failed]
    assert {f.cell for f in r.findings} == {kit.short_name(c) for c in SAMPLE_CELLS}
    worst = max(r.findings, key=lambda f: f.worst)
    figures.append(f"verify, the sample's own library at its index points: {len(r.findings)} tables, "
                   f"{r.points} points, none over its limit; worst {worst.line()}")


@pytest.mark.parametrize("fault", FIXED_LIST)
def test_each_fault_on_every_cell_of_the_sample(fault, sample, sample_verifier, sample_verified, tmp_path, figures):
    ch, _, path = sample
    assert not sample_verified.failed
    text = path.read_text()
    _, cells = read_cells(path, list(ch.cells))
    caught_total, cannot_total = 0, 0
    for name in ch.cells:
        want, cannot = expected(fault, cells[name], ch)
        bad = tmp_path / f"{fault}_{kit.short_name(name)}.lib"
        bad.write_text(plant(fault, text, name))
        report = sample_verifier.check(bad, "index")
        got = failing(report)
        assert got == want, (name, sorted(got - want), sorted(want - got))
        caught = [f for f in report.failed if f.worst is not None or fault == "timing_sense_swapped"]
        assert len(caught) == len(report.failed)         # by value: a number over its limit (the sense: the runs')
        caught_total += len(want)
        cannot_total += len(cannot)
        for line in cannot:
            figures.append(f"{fault}: {line}")
        if want:
            top = max((f for f in report.failed if f.worst is not None), key=lambda f: f.worst, default=report.failed[0])
            figures.append(f"{fault} on every group of {kit.short_name(name)}: caught on {len(want)} tables, e.g. "
                           f"{top.line()}")
    assert caught_total > 0
    figures.append(f"{fault}: caught on {caught_total} tables over the sample's {len(ch.cells)} cells; "
                   f"{cannot_total} where it cannot show (printed above)")


@pytest.mark.parametrize("unit", LIBRARY_WIDE)
def test_a_unit_off_by_1000(unit, sample, sample_verifier, sample_verified, tmp_path, figures):
    """Every timing table of every cell fails by value: the library read in the unit it states."""
    ch, _, path = sample
    bad = tmp_path / f"{unit}.lib"
    bad.write_text(data.unit_off(path.read_text(), "time" if unit == "time_unit_ps" else "capacitance"))
    report = sample_verifier.check(bad, "index")
    timing = {(f.cell, f.arc, f.table) for f in sample_verified.findings if f.table in TABLES}
    got = failing(report)
    assert timing <= got, sorted(timing - got)
    assert all(f.worst is not None for f in report.failed)
    power = [f for f in report.findings if f.table in POWER]
    worst = min((f for f in report.failed if f.table in TABLES), key=lambda f: f.worst)
    figures.append(f"{unit}: caught on all {len(timing)} timing tables of the sample (the least caught: "
                   f"{worst.line()}); internal_power tables over their limit: "
                   f"{sum(f.failed for f in power)} of {len(power)}; {report.clipped} points moved onto the "
                   f"characterised range")


def test_setup_and_hold_swapped_on_the_flop(flop, flop_verifier, flop_verified, tmp_path, figures):
    _, f, _, path, _ = flop
    assert flop_verified.findings and not flop_verified.failed, [x.line() for x in flop_verified.failed]
    _, cells = read_cells(path, [FLOP])
    groups = {t.timing_type: t for t in cells[FLOP].timing if t.timing_type in ("setup_rising", "hold_rising")}
    want = set()
    for tt, other in (("setup_rising", "hold_rising"), ("hold_rising", "setup_rising")):
        for name in ("rise_constraint", "fall_constraint"):
            d = relative(groups[other].tables[name].values, groups[tt].tables[name].values, FLOOR)
            if d > RELEASE_TOLERANCE:
                want.add(("dfxtp_1", f"CLK->D {tt}", name))
            else:
                figures.append(f"setup/hold swapped: dfxtp_1 {tt} {name}: cannot show: differs by at most "
                               f"{100 * d:.2f} %")
    bad = tmp_path / "swapped.lib"
    bad.write_text(data.swap_setup_hold(path.read_text(), FLOP))
    report = flop_verifier.check(bad, "index")
    assert failing(report) == want and want
    assert all(x.worst is not None for x in report.failed)
    figures.append(f"setup/hold swapped on dfxtp_1: caught on {len(want)} tables, e.g. "
                   f"{max(report.failed, key=lambda x: x.worst).line()}")


def test_the_clock_edge_swapped_on_the_flop(flop, flop_verifier, flop_verified, tmp_path, figures):
    """A swapped timing type on the flop's clock -> Q arc: rising_edge written as falling_edge. The state runs say
    the flop captures on the rising edge: caught on that arc, its tables still compared (and passing)."""
    _, _, _, path, _ = flop
    assert not flop_verified.failed
    bad = tmp_path / "falling.lib"
    bad.write_text(data.swap_clock_edge(path.read_text(), FLOP))
    report = flop_verifier.check(bad, "index")
    assert failing(report) == {("dfxtp_1", "CLK->Q falling_edge", "timing_type")}, [x.line() for x in report.failed]
    assert {f.table for f in report.findings if f.arc == "CLK->Q falling_edge"} >= set(TABLES) | {"timing_type"}
    figures.append(f"clock edge swapped on dfxtp_1: caught: {report.failed[0].line()}")


def test_a_wrong_timing_sense_is_also_caught_by_the_path_check(study_sample, tmp_path, figures):
    """OpenSTA reads a wrong timing_sense silently; the timed edges against ngspice show it too."""
    from piecegrid.proofs import paths
    lib = study_sample["out"] / "liberty" / "piecegrid_tt_candidate.lib"     # the library the proofs time
    cell = "sky130_fd_sc_hd__clkinv_8"
    text = lib.read_text()
    bad = tmp_path / "planted.lib"
    bad.write_text(data.in_spans(text, data.timing_spans(text, cell), data.wrong_sense))
    ch = study_sample["ch"]
    good = paths.time_path(paths.CI_PATHS[0], ch.cells, lib, ch.header)
    # the edges OpenSTA times agree with ngspice's on the unplanted library (the arrival's own 10 % is the
    # timed_path gate's, tested in test_proofs.py)
    assert good and not any(r.edge_mismatches for r in good)
    wrong = paths.time_path(paths.CI_PATHS[0], ch.cells, bad, ch.header)       # no parser error: read silently
    mism = [(r.edge, s) for r in wrong for s in r.edge_mismatches]
    assert mism and not all(r.passed for r in wrong)
    first_stage = next(s for _, s in mism)
    inv = {i for i, st in enumerate(paths.CI_PATHS[0].stages, 1) if st.cell == "clkinv_8"}
    assert int(first_stage[0].split("/")[0][1:]) in inv          # the first wrong edge is at an inverter output
    figures.append(f"wrong timing_sense on clkinv_8 A->Y: the path check catches it at {first_stage[0]}: OpenSTA "
                   f"times {first_stage[3]}, ngspice sees {first_stage[4]} (edges must agree)")
