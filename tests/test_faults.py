"""Planted faults: each must be caught by a value outside its tolerance on the arc that carries it,
while the unplanted library passes the same check in the same run."""

from pathlib import Path

import numpy as np
import pytest

from piecegrid import faults, kit
from piecegrid.characterize import TABLES, Characterizer
from piecegrid.compare import RELEASE_TOLERANCE, Evals
from piecegrid.proofs import paths
from piecegrid.runner import Runner, cores


def at_validation_points(release) -> dict:
    """Each default timing group's validation runs (fresh ngspice, none used to choose the indices):
    (cell, out, pin, sense) -> Evals."""
    from piecegrid.characterize import group_arcs
    ref = {}
    for r in release.values():
        for key, members in group_arcs(r.tables).items():
            # the default group is the largest of the side vectors: its own validation runs (certify._defaults)
            cert = r.default_certs.get(key) or r.chosen.certificates[members[0].arc]
            ref[key] = Evals("validation", cert.slew, cert.load, cert.ref)
    return ref


@pytest.fixture(scope="module")
def release(study_sample):
    """The written release library of the study sample and the validation runs that certified it."""
    lib = study_sample["out"] / "liberty" / "piecegrid_tt.lib"
    return lib, at_validation_points(study_sample["release"])


def failing(findings):
    return [f for f in findings if f.failed]


def plant(tmp_path, lib: Path, text: str) -> Path:
    out = tmp_path / ("planted_" + lib.name)
    out.write_text(text)
    return out


def test_the_unplanted_library_passes(release, figures):
    lib, ref = release
    found = faults.check_library(lib, ref)
    assert found and not failing(found), [f.line() for f in failing(found)]
    figures.append(f"planted faults: unplanted release library passes at its validation runs, worst "
                   f"{100 * max(f.worst for f in found):.2f} % over {len(found)} arc tables "
                   f"(tolerance {100 * RELEASE_TOLERANCE:g} %)")


def test_rise_and_fall_swapped(release, tmp_path, figures):
    lib, ref = release
    # the arc where cell_rise and cell_fall differ most, from the measured data
    diff = {k: np.max(np.abs(ev.values["cell_rise"] - ev.values["cell_fall"]) /
                      np.maximum(np.abs(ev.values["cell_fall"]), 0.01)) for k, ev in ref.items()}
    cell, out, pin, sense = max(diff, key=diff.get)
    assert diff[(cell, out, pin, sense)] > RELEASE_TOLERANCE
    bad = plant(tmp_path, lib, faults.swap_rise_fall(lib.read_text(), cell, out, pin, sense))
    caught = failing(faults.check_library(bad, ref))
    on_arc = [f for f in caught if f.cell == cell and f.arc == f"{pin}->{out} {sense}"]
    assert on_arc and {f.cell for f in caught} == {cell}
    assert not failing(faults.check_library(lib, ref))
    figures.append(f"rise/fall swapped on {kit.short_name(cell)} {pin}->{out} (rise and fall differ by up to "
                   f"{100 * diff[(cell, out, pin, sense)]:.0f} %): caught: {on_arc[0].line()}")


@pytest.mark.parametrize("unit", ["time", "capacitance"])
def test_a_unit_off_by_1000(release, tmp_path, figures, unit):
    lib, ref = release
    bad = plant(tmp_path, lib, faults.unit_off(lib.read_text(), unit))
    caught = failing(faults.check_library(bad, ref))
    assert {(f.cell, f.arc) for f in caught} == {(k[0], f"{k[2]}->{k[1]} {k[3]}") for k in ref}
    assert not failing(faults.check_library(lib, ref))
    worst = max(caught, key=lambda f: f.worst)
    figures.append(f"{unit} unit off by 1000: caught on all {len(ref)} arcs, e.g. {worst.line()}")


def test_a_transposed_table(release, tmp_path, figures):
    lib, ref = release
    cell, out, pin, sense = next(k for k in ref if "clkinv_8" in k[0])
    bad = plant(tmp_path, lib, faults.transpose_table(lib.read_text(), cell, out, pin, sense, "cell_fall"))
    caught = failing(faults.check_library(bad, ref))
    assert [(f.cell, f.table) for f in caught] == [(cell, "cell_fall")]
    figures.append(f"transposed cell_fall: caught: {caught[0].line()}")


def test_a_wrong_timing_sense_is_caught_by_the_path_check(study_sample, tmp_path, figures):
    """OpenSTA reads a wrong timing_sense silently; the timed edges against ngspice show it."""
    lib = study_sample["out"] / "liberty" / "piecegrid_tt.lib"
    cell, out, pin = "sky130_fd_sc_hd__clkinv_8", "Y", "A"
    bad = plant(tmp_path, lib, faults.wrong_sense(lib.read_text(), cell, out, pin, "negative_unate"))
    ch = study_sample["ch"]
    good = paths.time_path(paths.CI_PATHS[0], ch.cells, lib, ch.header)
    assert all(r.passed for r in good)
    wrong = paths.time_path(paths.CI_PATHS[0], ch.cells, bad, ch.header)       # no parser error: read silently
    mism = [(r.edge, s) for r in wrong for s in r.edge_mismatches]
    assert mism and not all(r.passed for r in wrong)
    first_stage = next(s for _, s in mism)
    inv = {i for i, st in enumerate(paths.CI_PATHS[0].stages, 1) if st.cell == "clkinv_8"}
    assert int(first_stage[0].split("/")[0][1:]) in inv          # the first wrong edge is at an inverter output
    figures.append(f"wrong timing_sense on clkinv_8 A->Y: caught at {first_stage[0]}: OpenSTA times "
                   f"{first_stage[3]}, ngspice sees {first_stage[4]} (edges must agree)")


def test_a_doubled_transistor_length_fails_on_the_arcs_through_it(study_sample, release, sample_cache, tmp_path,
                                                                  figures):
    """The planted netlist characterised on the release's own indices; checked, as the release is, against
    the unmodified cell's validation runs."""
    from piecegrid.characterize import ArcTables, group_arcs
    from piecegrid.liberty.writer import write_library
    lib0, ref_all = release
    cell = kit.full_name("nand2_1")
    rel = study_sample["release"][cell]
    name = "X1"
    text = kit.subckt(cell).text
    drain, gate, source, model = faults.device(text, cell, name)
    netlist = tmp_path / "nand2_1_long.spice"
    netlist.write_text(faults.double_length(text, cell, name))
    runner = Runner(sample_cache, jobs=cores(), progress=False)
    ch = Characterizer([cell], "tt", runner, netlist=netlist)
    ch.characterize()
    cd = ch.cells[cell]
    tabs = []
    for at in rel.tables:
        arc = next(a for a in cd.arcs if (a.pin, a.out, a.sense, a.side) == (at.arc.pin, at.arc.out, at.arc.sense,
                                                                             at.arc.side))
        vals, per = {}, {}
        for t in TABLES:
            i1, i2 = at.indices(t)
            res = ch.measure_points(ch.points_at([arc], i1, i2), "planted netlist")
            ev = Evals.from_results("table", res)
            vals[t] = ev.values[t].reshape(len(i1), len(i2))
            per[t] = (i1, i2)
        tabs.append(ArcTables(arc, at.index_1, at.index_2, vals, per))
    bad = write_library(tmp_path / "planted_long.lib", "planted_long", ch.header, [cd], group_arcs(tabs),
                        "planted fault: one transistor's length doubled")
    ref = {k: v for k, v in ref_all.items() if k[0] == cell}
    assert {k[2] for k in ref} == {"A", "B"}
    caught = failing(faults.check_library(bad, ref))
    # the arcs through that transistor: those its gate relates to the output it touches
    # (it pulls Y up when its gate falls, and fights the pull-down when its gate rises)
    out = next(n for n in (drain, source) if n in cd.circ.outputs)
    expected = {f"{gate}->{out}"}
    assert {f.arc.split()[0] for f in caught} == expected
    others = [f for f in faults.check_library(bad, ref) if f.arc.split()[0] not in expected]
    assert others and not failing(others)
    assert not failing(faults.check_library(lib0, ref))
    figures.append(f"nand2_1 {name} ({model.split('__')[-1]}, gate {gate}) length doubled: fails exactly on "
                   f"{sorted(expected)} ({len(caught)} tables), e.g. {max(caught, key=lambda f: f.worst).line()}")
