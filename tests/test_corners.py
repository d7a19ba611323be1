"""The ss and ff corners on the CI sample (buf_1), from fresh ngspice runs: each corner's own supply,
temperature and thresholds, the shipped comparison on raw tables (the gate: a corner that misses it is not
released and stands on the list), the certified tables, a whole path against ngspice at that corner, and the
three corners' candidate libraries read together as OpenSTA scenes."""

import numpy as np
import pytest

from piecegrid.characterize import TABLES
from piecegrid.header import read_header
from piecegrid import kit
from piecegrid.liberty.reader import read_library
from piecegrid.proofs.paths import TOLERANCE, PathSpec, Stage, Wire

from conftest import corner_study

# three buffers with RC wires and side fanout: every stage a cell the corner sample characterises
BUF_PATH = PathSpec("buf3_rc", (Stage("buf_1", "A", (("buf_1", "A"),)), Stage("buf_1", "A"), Stage("buf_1", "A")),
                    slew=0.2, load=0.02, wire=Wire())


@pytest.fixture(scope="module", params=["ss", "ff"])
def corner(request, sample_cache, tmp_path_factory):
    return corner_study(request.param, sample_cache, tmp_path_factory, (BUF_PATH,))


def test_the_corner_s_own_supply_temperature_and_thresholds(corner):
    lib = corner["out"] / "liberty" / f"piecegrid_{corner['corner']}_candidate.lib"
    header = read_header(kit.shipped_liberty(corner["corner"]))
    text = lib.read_text()
    assert f"nom_voltage : {header.nom_voltage:g};" in text
    assert f"nom_temperature : {header.nom_temperature:g};" in text
    assert f'voltage_map ("VPWR", {header.nom_voltage:g});' in text
    ch = corner["ch"]
    circ = next(iter(ch.cells.values())).circ
    assert (circ.vdd, circ.temperature, circ.models_section) == (header.nom_voltage, header.nom_temperature,
                                                                corner["corner"])
    # not tt's numbers: the supply and temperature of the corner differ from tt's
    tt = read_header(kit.shipped_liberty("tt"))
    assert (header.nom_voltage, header.nom_temperature) != (tt.nom_voltage, tt.nom_temperature)


def test_shipped_tables_of_the_corner_raw_gate_decides_its_release(corner, figures):
    """The plain bound (25 % median per table) on the raw shipped tables at ss and ff. Where it holds, the
    corner's release library is written and holds buf_1; where it misses, no release library of the corner
    exists and the set's record (gates.json, what `piecegrid unmet` reads) lists the missed tables with their
    measured medians. The corner tracking factor k is printed beside it as a diagnosis, applied to nothing."""
    import json
    from piecegrid import targets, tracking, unmet
    sh = [b for b in corner["blocks"] if b.model == "shipped"]
    assert sh, "no shipped comparison ran"
    bound = targets.shipped_median("plain")
    medians = {}
    for table in TABLES:
        raw = float(np.median(tracking.tracked_errors(sh, table, 1.0)))
        k = tracking.factor(corner["corner"], "plain", table)
        medians[table] = raw
        figures.append(f"{corner['corner']} buf_1 {table}: shipped median {100 * raw:.1f} % raw (bound "
                       f"{100 * bound:g} %); {100 * np.median(tracking.tracked_errors(sh, table, k)):.1f} % after "
                       f"k = {k:.3f} (diagnosis)")
    missed = {t: m for t, m in medians.items() if m > bound}
    lib = corner["out"] / "liberty" / f"piecegrid_{corner['corner']}.lib"
    record = json.loads((corner["out"] / "gates.json").read_text())
    got = {v["where"]: v for v in record["verdicts"] if v["gate"] == "shipped_median"}
    assert set(got) == set(TABLES)
    for t in TABLES:
        assert got[t]["measured"] == pytest.approx(medians[t], rel=1e-9) and got[t]["met"] == (t not in missed)
    rows = unmet.gate_rows(corner["out"] / "gates.json", targets.read())
    if missed:
        assert not lib.exists() and not record["release"]["written"]
        for t, m in missed.items():
            row = next(r for r in rows if r.where.endswith(f"/ {t}") and r.what.startswith("shipped_median"))
            assert row.measured == f"{100 * m:.2f} %" and "not released" in row.reason
        figures.append(f"{corner['corner']}: not released, listed: " + ", ".join(
            f"{t} {100 * m:.1f} %" for t, m in missed.items()))
    else:
        _, cells = read_library(lib)
        assert set(cells) == {kit.full_name("buf_1")} and record["release"]["written"]
        assert not [r for r in rows if r.what.startswith("shipped_median")]


def test_committed_tracking_factor_reproduced_by_fresh_runs(corner, study_sample, figures):
    """buf_1's own k (its shipped/ngspice ratio at the corner over the same at tt) from this session's fresh
    runs equals the committed per-cell figure the pooled factor was built from, at the same points. The committed
    runs used the earlier time-step rule (Gear, transition/50); today's (trapezoidal, /35) and that one are each
    within 0.14 % of a /400 reference (docs/ngspice.md, "How it runs ngspice"), so a median ratio may move by up to
    about twice that: 0.5 % is allowed, far below the factors' own spread over cells (ss 1.02-1.32)."""
    from piecegrid import tracking
    fresh = tracking.factors({"tt": study_sample["blocks"], corner["corner"]: corner["blocks"]})
    committed = tracking.load()["plain"][corner["corner"]]["cells"]["buf_1"]
    for table in TABLES:
        got = fresh[corner["corner"]]["cells"]["buf_1"][table]
        figures.append(f"{corner['corner']} buf_1 {table}: own tracking k {got:.4f} fresh, {committed[table]:.4f} committed")
        assert got == pytest.approx(committed[table], rel=5e-3), (corner["corner"], table)


def test_certified_tables_of_the_corner_within_5_percent_at_unseen_points(corner, figures):
    """Every cell certified at the corner, read back from the candidate library and, where the corner is
    released, from the release library: within 5 % at its validation runs."""
    from piecegrid.compare import RELEASE_TOLERANCE, rel_error
    from piecegrid.models.bilinear import lookup
    release = corner["release"]
    assert release, "no certified tables"
    libs = [corner["out"] / "liberty" / f"piecegrid_{corner['corner']}_candidate.lib"]
    if corner["result"].release_path is not None:
        libs.append(corner["result"].release_path)
    for lib in libs:
        _, cells = read_library(lib)
        for cell, r in release.items():
            assert r.chosen is not None, f"{corner['corner']} {cell}: no certified grid (worst {100 * r.worst:.2f} %)"
            for at in r.tables:
                cert = r.chosen.certificates[at.arc]
                groups = cells[at.arc.cell].arcs(at.arc.out, at.arc.pin, at.arc.sense)
                g = next(g for g in groups if g.when == at.arc.when) if at.arc.when else groups[0]
                for t in TABLES:
                    tab = g.tables[t]
                    e = np.abs(rel_error(lookup(tab.index_1, tab.index_2, tab.values, cert.slew, cert.load),
                                         cert.ref[t])).max()
                    assert e <= RELEASE_TOLERANCE, (lib.name, at.arc.name, t, e)
    for cell, r in release.items():
        figures.append(f"certified tables at {corner['corner']}: {kit.short_name(cell)} {r.chosen.label} "
                       f"worst {100 * r.worst:.2f} % at {r.validation_points} validation points "
                       f"({', '.join(p.name for p in libs)})")


def test_whole_path_against_ngspice_at_the_corner(corner, figures):
    paths = corner["proofs"].paths
    assert {(r.name, r.edge) for r in paths} == {("buf3_rc", "rise"), ("buf3_rc", "fall")}
    for r in paths:
        figures.append(f"{corner['corner']} path {r.name} input {r.edge}: OpenSTA {r.sta_arrival:.4f} ns, "
                       f"ngspice {r.spice_arrival:.4f} ns, error {100 * r.error:+.2f} %")
        assert abs(r.error) <= TOLERANCE, (corner["corner"], r.edge, r.error)
        assert not r.edge_mismatches


def test_three_corners_read_together_as_scenes(study_sample, sample_cache, tmp_path_factory, figures):
    from piecegrid.proofs.scenes import scenes_proof
    libs = {"tt": study_sample["out"] / "liberty" / "piecegrid_tt_candidate.lib"}
    for c in ("ss", "ff"):
        libs[c] = (corner_study(c, sample_cache, tmp_path_factory, (BUF_PATH,))["out"] / "liberty"
                   / f"piecegrid_{c}_candidate.lib")
    rows = scenes_proof(libs, BUF_PATH, study_sample["ch"].cells)
    for r in rows:
        figures.append(f"scene {r.scene} {BUF_PATH.name} {r.edge}: {r.together:.6f} ns together, {r.alone:.6f} alone")
        assert r.agrees, (r.scene, r.edge, r.together, r.alone)
    arrival = {(r.scene, r.edge): r.together for r in rows}
    for edge in ("rise", "fall"):        # the corners keep their order: ss slowest, ff fastest
        assert arrival[("ss", edge)] > arrival[("tt", edge)] > arrival[("ff", edge)]
