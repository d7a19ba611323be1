"""The default job (`make study`): the interpolation-loss study of the cell set at one corner.

1. characterise every cell on every grid and write a Liberty per grid;
2. simulate evaluation points no fit sees: off-grid, beyond-range, the shipped table's
   index points, and sparse space-filling samples for the surrogate;
3. fit the five models per arc and table, compare with ngspice, pick the release grid;
4. write errors.csv, plots, report.md, the committed summary, and the model libraries,
   each checked by OpenSTA and Yosys.
"""

from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit
from .characterize import TABLES, ArcTables, Characterizer, group_arcs
from .certify import Certifier, held_out
from .compare import Block, Evals, blocks_for_table, write_csv
from .grid import Grid, LOAD_MIN, SLEW_MIN, round_sig
from .library import comment, measured_record, write_grid, write_record
from .liberty.reader import shipped_cell
from .liberty.writer import write_atomic, write_library
from .models.surrogate import RUNS, Surrogate, sample_points
from .points import beyond, offgrid
from .report import characterization_report

RESAMPLE = 17          # points a side of the spline and surrogate tables written for OpenSTA


@dataclass
class ArcEvals:
    arc: object
    slew_range: tuple
    load_range: tuple
    evals: dict = field(default_factory=dict)      # kind -> Evals
    samples: object = None                         # Evals of the surrogate's runs
    shipped: dict = field(default_factory=dict)    # table -> shipped Table (default arcs only)
    surrogate_resampled: dict = field(default_factory=dict)   # table -> the largest surrogate on the RESAMPLE grid


def reference_grid(grids: list[Grid]) -> Grid:
    """The densest log/log grid run (or the densest grid): decides which side vector is worst."""
    best = max(grids, key=lambda g: (g.size, g.spacing_1 == "log", g.spacing_2 == "log"))
    return best


def default_arcs(tables: dict, grids: list[Grid]) -> dict:
    """(cell, out, pin, sense) -> the arc written as the default group on the reference grid."""
    ref = reference_grid(grids)
    return {k: members[0].arc for k, members in group_arcs(tables[ref]).items()}


def plan_evaluation(ch: Characterizer, tables: dict, grids: list[Grid], keep=None, shipped=True, log=print):
    """Every evaluation point of every arc, as Points, and where each belongs."""
    defaults = default_arcs(tables, grids)
    default_set = set(defaults.values())
    shipped_path = kit.shipped_liberty(ch.corner.name)
    plan: dict = {}
    points, owners = [], []
    for cd in ch.cells.values():
        ref_cell = shipped_cell(shipped_path, cd.name) if shipped else None
        for arc in cd.arcs:
            if keep is not None and not keep(arc):
                continue
            slew_range = (ch.ns(SLEW_MIN), ch.header.max_transition)
            load_range = (ch.pf(LOAD_MIN), cd.max_capacitance[arc.out])
            s_idx = np.unique(np.concatenate([ch.grid_indices(cd, arc.out, g)[0] for g in grids]))
            l_idx = np.unique(np.concatenate([ch.grid_indices(cd, arc.out, g)[1] for g in grids]))
            ae = ArcEvals(arc, slew_range, load_range)
            sets = {"offgrid": offgrid(slew_range, load_range, s_idx, l_idx)}
            sets["beyond"] = beyond(slew_range, load_range, sets["offgrid"])
            sets["samples"] = sample_points(slew_range, load_range, max(RUNS))
            if shipped and arc in default_set:
                try:
                    t = ref_cell.default(arc.out, arc.pin, arc.sense)
                except Exception as exc:          # say so; never compare against nothing
                    log(f"note: no shipped table for {arc.name}: {exc}")
                else:
                    ae.shipped = t.tables
                    first = t.tables["cell_rise"]
                    sets["shipped"] = [(float(s), float(ld)) for s in first.index_1 for ld in first.index_2]
            for kind, pts in sets.items():
                for s, ld in pts:
                    points += ch.points_at([arc], [s], [ld])
                    owners.append((arc, kind))
            plan[arc] = ae
    return plan, points, owners


def simulate_evaluation(ch: Characterizer, plan: dict, points, owners) -> None:
    results = ch.measure_points(points, "evaluation points")
    grouped: dict = {}
    for (arc, kind), r in zip(owners, results):
        grouped.setdefault((arc, kind), []).append(r)
    for (arc, kind), rs in grouped.items():
        ev = Evals.from_results(kind, rs)
        if kind == "samples":
            plan[arc].samples = ev
        else:
            plan[arc].evals[kind] = ev


def _resample_axes(slew_range, load_range):
    return (round_sig(np.geomspace(slew_range[0], slew_range[1], RESAMPLE)),
            round_sig(np.geomspace(load_range[0], load_range[1], RESAMPLE)))


def _surrogate_job(job):
    """One arc's surrogates (each run count, each table), in a worker process: their predictions at the
    evaluation points, and the largest one resampled on the RESAMPLE x RESAMPLE log grid."""
    from threadpoolctl import threadpool_limits
    samples, slew_range, load_range, kinds = job
    out, resampled = {}, {}
    i1, i2 = _resample_axes(slew_range, load_range)
    S, L = np.meshgrid(i1, i2, indexing="ij")
    with threadpool_limits(1):          # 49-point fits: BLAS threads only fight the other workers
        for n in RUNS:
            for t in TABLES:
                model = Surrogate(samples.slew[:n], samples.load[:n], samples.values[t][:n], slew_range, load_range)
                for kind, slew, load in kinds:
                    out[(n, t, kind)] = model(slew, load)
                if n == max(RUNS):
                    resampled[t] = model(S, L)
    return out, resampled


def compare_models(tables: dict, grids: list[Grid], plan: dict, jobs: int = 1, tag: str = "",
                   progress: bool = True) -> list[Block]:
    """Every model against ngspice; the surrogates (Gaussian-process fits) in a process pool."""
    from .runner import pool_map
    blocks: list[Block] = []
    for g in grids:
        for at in tables[g]:
            ae = plan.get(at.arc)
            if ae is None:
                continue
            blocks += blocks_for_table(at, g, list(ae.evals.values()))
    arcs = list(plan)
    work = [(plan[a].samples, plan[a].slew_range, plan[a].load_range,
             [(ev.kind, ev.slew, ev.load) for ev in plan[a].evals.values()]) for a in arcs]
    fits = pool_map(_surrogate_job, work, jobs, f"{tag}: surrogate fits" if tag else "surrogate fits",
                    progress, unit="arcs")
    for arc, (preds, resampled) in zip(arcs, fits):
        ae = plan[arc]
        ae.surrogate_resampled = resampled
        for n in RUNS:
            for t in TABLES:
                for ev in ae.evals.values():
                    blocks.append(Block(arc, t, "surrogate", n, "sobol", "sobol", ev.kind,
                                        ev.slew, ev.load, ev.values[t], preds[(n, t, ev.kind)]))
        if "shipped" in ae.evals:
            ev = ae.evals["shipped"]
            for t in TABLES:
                st = ae.shipped[t]
                blocks.append(Block(arc, t, "shipped", len(st.index_1), "shipped", "shipped", "shipped",
                                    ev.slew, ev.load, ev.values[t], st.values.ravel()))
    return blocks


def release_blocks(release: dict) -> list[Block]:
    """The release tables' bilinear lookups at their validation points (point kind 'validation')."""
    from .models.bilinear import lookup
    out = []
    for r in release.values():
        c = r.best
        for at in r.tables:
            cert = c.certificates.get(at.arc)
            if cert is None:
                continue
            for t in TABLES:
                pred = lookup(*at.indices(t), at.values[t], cert.slew, cert.load).astype(float)
                out.append(Block(at.arc, t, "bilinear", c.size, "certified", c.mode.replace(" ", "_"), "validation",
                                 cert.slew, cert.load, cert.ref[t], pred))
    return out


# ------------------------------------------------------------------ libraries of the models

@dataclass
class LinearFit:
    arc: object
    k1: dict
    k2: dict


def release_note(r, at) -> str:
    """The comment of one timing group of the release library: its certificate and reach."""
    from .compare import RELEASE_TOLERANCE
    c = r.best
    cert = c.certificates.get(at.arc)
    head = (f"{c.label}" + ("" if r.chosen else f" (NOT CERTIFIED: no size up to {c.size} keeps "
                                                  f"{100 * RELEASE_TOLERANCE:g} %)"))
    text = head + ("\n" + cert.comment() if cert else "\nnot validated: its selection runs already missed")
    reach = r.reach.get(at.arc)
    if reach is not None:
        text += (f"\nwithin {100 * RELEASE_TOLERANCE:g} % up to {reach:g}x the last index_1 and index_2 "
                 f"(extrapolation reach; max_transition/max_capacitance stop there)")
    return text


def release_comment(release: dict) -> str:
    from .compare import RELEASE_TOLERANCE
    lines = [f"Release grid per cell: the smallest table size whose bilinear tables stay within "
             f"{100 * RELEASE_TOLERANCE:g} % of ngspice at fresh validation points (see each timing group):"]
    for c, r in release.items():
        b = r.best
        lines.append(f"{kit.short_name(c)}: {b.label}, worst {100 * r.worst:.2f} %"
                     + ("" if r.chosen else " NOT CERTIFIED"))
    return "\n".join(lines)


def write_release(ch: Characterizer, release: dict, path: Path, name: str, note: str = "", flops: list = ()) -> Path:
    """The certified release: each cell on its own certified tables, each group carrying its certificate;
    input max_transition and output max_capacitance at the certified reach. Flip-flops (not certified:
    flops, their own grid) after the combinational cells."""
    rel_tables = []
    for c, r in release.items():
        for at in r.tables:
            at.note = release_note(r, at)
            rel_tables.append(at)
    text = comment(ch, None) + "\n" + release_comment(release) + (f"\n{note}" if note else "")
    return write_library(path, name, ch.header, list(ch.cells.values()), group_arcs(rel_tables), text,
                         limits={c: r.limits() for c, r in release.items()}, flops=list(flops))


def model_libraries(ch: Characterizer, tables: dict, grids: list[Grid], plan: dict, out: Path,
                    release: dict) -> list[Path]:
    """The release library, the linear (generic_cmos) model, and spline/surrogate tables resampled."""
    from .models.linear import Linear
    from .models.spline import Spline
    corner = ch.tag
    cells = list(ch.cells.values())
    paths = [write_release(ch, release, out / f"piecegrid_{corner}.lib", f"piecegrid_{corner}")]
    ref = reference_grid(grids)
    groups = group_arcs(tables[ref])
    lin, lin_tables = {}, []
    for k, members in groups.items():
        m = members[0]
        fits = {t: Linear(m.index_1, m.index_2, m.values[t]) for t in TABLES}
        lin[k] = [LinearFit(m.arc, {t: f.k1 for t, f in fits.items()}, {t: f.k2 for t, f in fits.items()})]
        # the same model as 2x2 tables: rows equal (slew ignored), bilinear reproduces K1 + K2 x load
        # exactly, also past the range; ABC can map with this form, not with generic_cmos
        i1 = np.array([m.index_1[0], m.index_1[-1]])
        i2 = np.array([m.index_2[0], m.index_2[-1]])
        lin_tables.append(ArcTables(m.arc, i1, i2, {t: np.tile(f(i1[:1], i2), (2, 1)) for t, f in fits.items()}))
    paths.append(write_library(out / f"piecegrid_{corner}_linear.lib", f"piecegrid_{corner}_linear", ch.header,
                               cells, lin, f"Linear model K1 + K2 x load fitted on the {ref.name} tables "
                                           f"(default groups); generic_cmos.", delay_model="generic_cmos"))
    paths.append(write_library(out / f"piecegrid_{corner}_linear_table.lib", f"piecegrid_{corner}_linear_table",
                               ch.header, cells, group_arcs(lin_tables),
                               f"The linear model of piecegrid_{corner}_linear.lib as 2x2 tables (slew "
                               f"ignored), which bilinear lookup reproduces exactly."))
    spl, sur = [], []
    for k, members in groups.items():
        m = members[0]
        i1, i2 = _resample_axes((m.index_1[0], m.index_1[-1]), (m.index_2[0], m.index_2[-1]))
        S, L = np.meshgrid(i1, i2, indexing="ij")
        spl.append(ArcTables(m.arc, i1, i2, {t: Spline(m.index_1, m.index_2, m.values[t], "log")(S, L)
                                             for t in TABLES}))
        ae = plan.get(m.arc)
        if ae is not None and ae.surrogate_resampled:
            sur.append(ArcTables(m.arc, i1, i2, dict(ae.surrogate_resampled)))
    paths.append(write_library(out / f"piecegrid_{corner}_spline{RESAMPLE}.lib", f"piecegrid_{corner}_spline{RESAMPLE}",
                               ch.header, cells, group_arcs(spl),
                               f"Cubic spline (log axes) of the {ref.name} tables resampled on "
                               f"{RESAMPLE}x{RESAMPLE} log indices."))
    if sur:
        sur_cells = [cd for cd in cells if any(t.arc.cell == cd.name for t in sur)]
        paths.append(write_library(out / f"piecegrid_{corner}_surrogate{max(RUNS)}.lib",
                                   f"piecegrid_{corner}_surrogate{max(RUNS)}", ch.header, sur_cells, group_arcs(sur),
                                   f"Gaussian-process surrogate fitted to {max(RUNS)} ngspice runs per arc, "
                                   f"resampled on {RESAMPLE}x{RESAMPLE} log indices."))
    return paths


# ------------------------------------------------------------------ the job

def run_proofs(ch, tables, grids, release_lib: Path, reference_dir: Path | None, out: Path, path_specs):
    from .proofs import run as proofs
    p = proofs.Proofs()
    p.dcalc = proofs.dcalc_proof(release_lib)
    if reference_dir is not None and Path(reference_dir).is_dir():
        fixture = out / "reference_inv_x2.lib"
        from .proofs.reference import find_text, fixture_liberty
        write_atomic(fixture, fixture_liberty(find_text(reference_dir)))
        p.reference_ours, p.reference_sta = proofs.reference_proof(reference_dir, fixture)
    else:
        p.reference_note = f"reference folder {reference_dir} not found: not recomputed in this run."
    sides = {(a.cell, a.pin): a.side for a in default_arcs(tables, grids).values()}
    p.paths = proofs.path_proof(path_specs, ch.cells, release_lib, ch.header, sides)
    return p


def run_study(cells, corner, grids, runner, out: Path, netlist=None, header_liberty=None, log=print,
              keep=None, checks=True, reference_dir: Path | None = None, path_specs=None, kind: str = "plain",
              liberty_dir: Path | None = None):
    """keep(arc) -> bool narrows the arcs tabulated and evaluated (the CI sample); default: all.

    out holds the report, errors.csv, plots and measured.json of this corner and netlist kind;
    the Liberty files go to liberty_dir (default out/liberty), named by Characterizer.tag, so that
    the sets of several corners and netlist kinds sit side by side there."""
    from .cli import check_libraries
    from .plots import error_maps, plot_all
    from .report import study_report, summary_report
    t0 = time.monotonic()
    phases: dict = {}
    clock = [t0]

    phase_points: dict = {}
    counted = [0]

    def phase(name: str) -> None:
        """Close a phase: its wall time and the ngspice points it added go into the record and the report."""
        now = time.monotonic()
        phases[name] = round(now - clock[0], 1)
        phase_points[name] = len(runner.used) - counted[0]
        counted[0] = len(runner.used)
        clock[0] = now
        log(f"{name}: {phases[name]:.0f} s, {phase_points[name]} ngspice points")

    out = Path(out)
    ch = Characterizer(cells, corner, runner, netlist, header_liberty, kind)
    lib_dir = Path(liberty_dir) if liberty_dir is not None else out / "liberty"
    ch.characterize()
    phase("logic, max_capacitance, pin capacitance")
    tables = ch.tables(grids, keep)
    paths = [write_grid(ch, g, tables[g], lib_dir) for g in grids]
    phase("tables of the grids")
    plan, points, owners = plan_evaluation(ch, tables, grids, keep, log=log)
    simulate_evaluation(ch, plan, points, owners)
    phase("evaluation runs")
    blocks = compare_models(tables, grids, plan, runner.jobs, runner.tag, runner.progress)
    phase("model fits and errors")
    certifier = Certifier(ch, [a for cd in ch.cells.values() for a in cd.arcs if keep is None or keep(a)], grids,
                          log)
    release = certifier.run()
    for cell, got in held_out(ch, release).items():
        release[cell].held_out = got
    blocks += release_blocks(release)
    phase("certified release grids")
    paths += model_libraries(ch, tables, grids, plan, lib_dir, release)
    for p in paths:
        log(f"wrote {p}")
    if checks:
        check_libraries(paths, log)
    phase("model libraries, OpenSTA and Yosys checks")
    from .proofs.paths import STUDY_PATHS
    proofs = run_proofs(ch, tables, grids, lib_dir / f"piecegrid_{ch.tag}.lib", reference_dir, lib_dir,
                        STUDY_PATHS if path_specs is None else path_specs)
    phase("proofs against OpenSTA")
    write_csv(out / "errors.csv", blocks)
    plots = plot_all(blocks, tables, grids, plan, out / "plots") + error_maps(certifier, release, out / "plots")
    phase("errors.csv and plots")
    record = measured_record(ch, tables)
    record["wall_time_s"] = round(time.monotonic() - t0, 1)
    # the set's own work outside ngspice batches (fits, placement, checks, reports): what running the sets at
    # once overlaps with the others' ngspice runs
    record["python_s"] = round(record["wall_time_s"] - runner.waited, 1)
    record["phases_s"] = phases
    record["phase_points"] = phase_points
    # the 5-point axes are every other value of the 9-point ones (same ends, same rounding): shared runs
    named = [(at.arc, float(s), float(ld)) for g in grids for at in tables[g]
             for s in at.index_1 for ld in at.index_2]
    record["grid_points_named"], record["grid_points_distinct"] = len(named), len(set(named))
    write_record(out / "measured.json", record)
    characterization = characterization_report(record, ch)
    write_atomic(out / "characterization.md", characterization)
    from .proofs.run import report_section
    report = study_report(ch, grids, blocks, release, record, plots) + "\n" + report_section(proofs)
    write_atomic(out / "report.md", report)
    from .proofs.run import summary_section
    summary = summary_report(ch, grids, blocks, release, record) + "\n" + summary_section(proofs)
    log(f"wrote {out / 'errors.csv'}, {out / 'report.md'}, {len(plots)} plots")
    return ch, tables, blocks, release, paths, proofs, certifier, summary, characterization, record


# ------------------------------------------------------------------ across corners and netlist kinds

SHIPPED_MEDIAN_BOUND = {"plain": 0.25, "extracted": 0.10}    # the mission's bounds against the shipped tables
RELEASE_BOUND = 0.05


def set_factors(done: list) -> dict:
    """(kind, corner) -> ({table: k}, where from): fresh when this run holds tt and the corner of that netlist
    kind for every cell (the study's own shipped blocks), else the committed reports/shipped-tracking.json."""
    from . import tracking
    by_kind: dict = {}
    for _, blocks, _, record in done:
        by_kind.setdefault(record.get("netlist_kind", "plain"), {})[record["corner"]] = blocks
    out = {}
    for kind, corners in by_kind.items():
        fresh = tracking.factors(corners) if "tt" in corners and len(corners) > 1 else {}
        for corner in corners:
            if corner in fresh:
                out[(kind, corner)] = (fresh[corner], "this run")
            elif corner == "tt":
                out[(kind, corner)] = ({t: 1.0 for t in TABLES}, "tt")
            else:
                out[(kind, corner)] = ({t: tracking.factor(corner, kind, t) for t in TABLES}, "committed")
    return out


def release_overview(done: list) -> str:
    """One table over the sets run: corner x netlist kind x table, the shipped tables' median and worst
    |error| against our ngspice (raw, and after the corner tracking factor k, piecegrid/tracking.py), the
    release grid's certified worst, and the ngspice cost of each set.

    done: (tag, blocks, release, record) per set, in run order."""
    from . import tracking
    from .report import md_table
    ks = set_factors(done)
    rows, cells_rows = [], []
    for tag, blocks, release, record in done:
        kind = record.get("netlist_kind", "plain")
        bound = SHIPPED_MEDIAN_BOUND[kind]
        k, source = ks[(kind, record["corner"])]
        certified = [r for r in release.values() if r.chosen]
        worst = max((r.worst for r in release.values()), default=float("nan"))
        rel = (f"{100 * worst:.2f} % ({len(certified)}/{len(release)} cells certified)" if release else "-")
        cost = (f"{record['ngspice_points_used']} points, "
                f"{record.get('ngspice_seconds_used', 0) / 3600:.2f} h ngspice, {record.get('wall_time_s', 0) / 60:.0f} min wall")
        for t in TABLES:
            raw = tracking.tracked_errors(blocks, t, 1.0)
            if not raw.size:
                rows.append([record["corner"], kind, t, "-", "-", "-", "-", "-", rel, cost])
                continue
            med = float(np.median(tracking.tracked_errors(blocks, t, k[t])))
            rows.append([record["corner"], kind, t, f"{100 * np.median(raw):.1f} %", f"{100 * raw.max():.1f} %",
                         f"{k[t]:.3f} ({source})", f"{100 * med:.1f} %",
                         f"{'holds' if med <= bound else 'MISSED'} (≤ {100 * bound:.0f} %)", rel, cost])
        if record["corner"] != "tt":
            sh = [b for b in blocks if b.model == "shipped"]
            for c in sorted({kit.short_name(b.arc.cell) for b in sh}):
                mine = [b for b in sh if kit.short_name(b.arc.cell) == c]
                cells_rows.append([record["corner"], kind, c] + [
                    f"{100 * np.median(tracking.tracked_errors(mine, t, 1.0)):.1f} / "
                    f"{100 * np.median(tracking.tracked_errors(mine, t, k[t])):.1f}" for t in TABLES])
    head = ["corner", "netlists", "table", "shipped median", "shipped worst", "tracking k", "median after k",
            "median bound", "release worst", "ngspice cost"]
    text = ("# piecegrid release: every corner and netlist kind run\n\n"
            "Shipped: the kit's shipped tables at their own index points against this project's ngspice, "
            "(shipped - ngspice) / max(|ngspice|, 0.01 ns), default timing groups. Release worst: the largest "
            "certified worst error of the release grid over the cells (validation runs no fit saw; 5 % rule).\n\n"
            "Tracking k: the shipped corner's shipped/ngspice ratio over the same at tt (pooled median over the "
            "cell set, per netlist kind and table; piecegrid/tracking.py). The shipped ss tables are slower, "
            "and the ff tables mostly faster, than the kit's ss and ff models make the same netlists, by more "
            "than at tt and with the same sign on every cell: not a grid or netlist loss, so the median bound "
            "at ss and ff is read after k; the raw median is the column before it.\n\n"
            + md_table(head, rows) + "\n")
    if cells_rows:
        text += ("\n## Per cell at ss and ff: shipped median raw / after k (%)\n\n"
                 + md_table(["corner", "netlists", "cell"] + list(TABLES), cells_rows) + "\n")
    return text
