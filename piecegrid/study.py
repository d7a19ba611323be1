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
from .errors import PiecegridError
from .library import comment, measured_record, write_grid, write_record
from .liberty.reader import shipped_cell
from .liberty.writer import write_atomic, write_library
from .models.surrogate import RUNS, Surrogate, sample_points
from .points import beyond, offgrid
from .report import characterization_report
from .runner import cores

RESAMPLE = 17          # points a side of the spline and surrogate tables written for OpenSTA


@dataclass
class ArcEvals:
    arc: object
    slew_range: tuple
    load_range: tuple
    evals: dict = field(default_factory=dict)      # kind -> Evals
    samples: object = None                         # Evals of the surrogate's runs
    shipped: dict = field(default_factory=dict)    # table -> the shipped default group's Table of this pin pair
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
    """Every evaluation point of every arc, as Points, and where each belongs. The shipped table's index points
    go to every side vector of a pin pair: the shipped default group is compared with the largest of them at
    each point (shipped_blocks), as piecegrid's own default group is written (liberty.writer.envelope)."""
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
            if shipped:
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
    return blocks + shipped_blocks(plan, default_arcs(tables, grids))


def shipped_blocks(plan: dict, defaults: dict, every: int = 1) -> list[Block]:
    """The kit's shipped default group of each pin pair against the largest of its side vectors' ngspice
    values at each shipped index point (the default group's meaning in the kit's header, `default_arc_mode :
    "worst_edges"`, and in piecegrid's own: liberty.writer.envelope); the block carries the default arc.
    every: the shipped points were run every n-th index a side (extract/shipped.py's cheaper sample)."""
    groups: dict = {}
    for arc, ae in plan.items():
        if "shipped" in ae.evals:
            groups.setdefault((arc.cell, arc.out, arc.pin, arc.sense), []).append(ae)
    blocks = []
    for key, members in groups.items():
        first = members[0].evals["shipped"]
        for ae in members[1:]:
            ev = ae.evals["shipped"]
            if not (np.array_equal(ev.slew, first.slew) and np.array_equal(ev.load, first.load)):
                raise PiecegridError(f"{key}: side vectors run at different shipped points")
        arc = defaults.get(key, members[0].arc)
        for t in TABLES:
            st = members[0].shipped[t]
            ref = np.max([ae.evals["shipped"].values[t] for ae in members], axis=0)
            blocks.append(Block(arc, t, "shipped", len(st.index_1), "shipped", "shipped", "shipped",
                                first.slew, first.load, ref, st.values[::every, ::every].ravel()))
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


def certification_record(release: dict) -> dict:
    """Per cell: each certification made (candidate, draw, seed, validation points, worst, certified), in order,
    and the held-out sample read after the release."""
    out = {}
    for c, r in release.items():
        out[kit.short_name(c)] = {
            "certified": r.chosen is not None,
            "certifications": [{"candidate": x.label, "draw": x.draw, "seed": x.seed,
                                "validation_points": sum(v.n for v in x.certificates.values()),
                                "worst": float(x.validation_worst), "certified": bool(x.certified)}
                               for x in r.certifications],
            "held_out": ({"worst": float(r.held_out[0]), "where": r.held_out[1], "points": int(r.held_out[2])}
                         if r.held_out else None)}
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
    made = len(r.certifications)
    head = (f"{c.label}" + (f" (certification {made} of {made} made for the cell)" if r.chosen and made > 1 else "")
            + ("" if r.chosen else
               f" (NOT CERTIFIED: {made} certification(s) made, the last, this one, missed {100 * RELEASE_TOLERANCE:g} %)"
               if made else f" (NOT CERTIFIED: no size up to {c.size} kept {100 * RELEASE_TOLERANCE:g} % at its "
                            f"selection runs)"))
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


def write_release(ch: Characterizer, release: dict, path: Path, name: str, note: str = "", flops: list = (),
                  cells: list | None = None) -> Path:
    """Each cell on its own certified tables, each group carrying its certificate; input max_transition and
    output max_capacitance at the certified reach. Flip-flops (not certified: flops, their own grid) after the
    combinational cells. cells: the cells to write (the release: those gates.decide kept); default all (the
    study's candidate library, which holds every cell, certified or not, and says it is no release)."""
    keep = list(release) if cells is None else [c for c in release if c in set(cells)]
    rel_tables, defaults = [], {}
    for c in keep:
        r = release[c]
        for at in r.tables:
            at.note = release_note(r, at)
            rel_tables.append(at)
        for key, env in r.defaults.items():
            cert = r.default_certs.get(key)
            env.note = cert.comment() if cert is not None else "not validated: no validation runs of its worst vector"
            defaults[key] = env
    text = comment(ch, None) + "\n" + release_comment({c: release[c] for c in keep}) + (f"\n{note}" if note else "")
    # a cell without arcs (a tie cell) has nothing to certify: written as it is
    return write_library(path, name, ch.header, [cd for cd in ch.cells.values() if cd.name in keep or cd.name not in release],
                         group_arcs(rel_tables), text, limits={c: release[c].limits() for c in keep},
                         flops=list(flops), defaults=defaults)


CANDIDATE_NOTE = ("STUDY OUTPUT, NOT A RELEASE: every cell of the set on its certified grid, or on the best grid "
                  "tried where none certified (marked NOT CERTIFIED). The proofs run on this file; the release "
                  "library holds only what passed every gate (see the set's gates.json).")
GRID_NOTE = "STUDY OUTPUT, NOT A RELEASE: one of the study's grids, written to measure interpolation loss."


def model_libraries(ch: Characterizer, tables: dict, grids: list[Grid], plan: dict, out: Path,
                    release: dict) -> list[Path]:
    """The release library, the linear (generic_cmos) model, and spline/surrogate tables resampled."""
    from .models.linear import Linear
    from .models.spline import Spline
    corner = ch.tag
    cells = list(ch.cells.values())
    paths = [write_release(ch, release, out / f"piecegrid_{corner}_candidate.lib", f"piecegrid_{corner}_candidate",
                           CANDIDATE_NOTE)]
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
                               cells, lin, f"STUDY OUTPUT, NOT A RELEASE. Linear model K1 + K2 x load fitted on the {ref.name} tables "
                                           f"(default groups); generic_cmos.", delay_model="generic_cmos"))
    paths.append(write_library(out / f"piecegrid_{corner}_linear_table.lib", f"piecegrid_{corner}_linear_table",
                               ch.header, cells, group_arcs(lin_tables),
                               f"STUDY OUTPUT, NOT A RELEASE. The linear model of piecegrid_{corner}_linear.lib as 2x2 tables (slew "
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
                               f"STUDY OUTPUT, NOT A RELEASE. Cubic spline (log axes) of the {ref.name} tables resampled on "
                               f"{RESAMPLE}x{RESAMPLE} log indices."))
    if sur:
        sur_cells = [cd for cd in cells if any(t.arc.cell == cd.name for t in sur)]
        paths.append(write_library(out / f"piecegrid_{corner}_surrogate{max(RUNS)}.lib",
                                   f"piecegrid_{corner}_surrogate{max(RUNS)}", ch.header, sur_cells, group_arcs(sur),
                                   f"STUDY OUTPUT, NOT A RELEASE. Gaussian-process surrogate fitted to {max(RUNS)} ngspice runs per arc, "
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


@dataclass
class StudyResult:
    """What one set of the study (a corner and netlist kind) produced and decided."""
    ch: Characterizer
    tables: dict
    blocks: list
    release: dict
    paths: list                 # every Liberty written
    proofs: object
    certifier: Certifier
    summary: str
    characterization: str
    record: dict
    verdicts: list              # gates.Verdict, every gate measured
    decision: object            # gates.Decision: what the release holds, what was left out
    release_path: Path | None   # the release library, None when nothing passed

    def gates_record(self, run=None) -> dict:
        """The set's gates as data (reports/gates-<tag>.json): read by `piecegrid unmet`."""
        from .gates import gates_record
        return gates_record(self, run)


class StudyError(PiecegridError):
    pass


def run_study(cells, corner, grids, runner, out: Path, netlist=None, header_liberty=None, log=print,
              keep=None, checks=True, reference_dir: Path | None = None, path_specs=None, kind: str = "plain",
              liberty_dir: Path | None = None) -> StudyResult:
    """keep(arc) -> bool narrows the arcs tabulated and evaluated (the CI sample); default: all.

    out holds the report, errors.csv, plots, measured.json and gates.json of this corner and netlist kind;
    the Liberty files go to liberty_dir (default out/liberty), named by Characterizer.tag, so that the sets of
    several corners and netlist kinds sit side by side there. Any failure is a StudyError naming the step
    (the traceback of an unexpected one goes to out/error.log)."""
    step = ["start"]
    try:
        return _run_study(step, cells, corner, grids, runner, out, netlist, header_liberty, log, keep, checks,
                          reference_dir, path_specs, kind, liberty_dir)
    except PiecegridError as exc:
        raise StudyError(f"step '{step[0]}': {exc}") from None
    except Exception as exc:        # a bug or a tool's surprise: one line here, the traceback kept on file
        import traceback
        Path(out).mkdir(parents=True, exist_ok=True)
        trace = Path(out) / "error.log"
        trace.write_text(traceback.format_exc())
        raise StudyError(f"step '{step[0]}': {type(exc).__name__}: {' '.join(str(exc).split())} "
                         f"(traceback in {trace})") from None


def _run_study(step, cells, corner, grids, runner, out, netlist, header_liberty, log, keep, checks,
               reference_dir, path_specs, kind, liberty_dir) -> StudyResult:
    from .cli import check_libraries
    from .gates import cell_verdicts, decide, proof_verdicts, shipped_verdicts
    from .plots import error_maps, plot_all
    from .report import gates_section, study_report, summary_report
    t0 = time.monotonic()
    phases: dict = {}
    clock = [t0]

    phase_points: dict = {}
    counted = [0]

    def phase(name: str, following: str = "") -> None:
        """Close a phase: its wall time and the ngspice points it added go into the record and the report."""
        now = time.monotonic()
        phases[name] = round(now - clock[0], 1)
        phase_points[name] = len(runner.used) - counted[0]
        counted[0] = len(runner.used)
        clock[0] = now
        log(f"{name}: {phases[name]:.0f} s, {phase_points[name]} ngspice points")
        step[0] = following

    out = Path(out)
    step[0] = "logic, max_capacitance, pin capacitance"
    ch = Characterizer(cells, corner, runner, netlist, header_liberty, kind)
    lib_dir = Path(liberty_dir) if liberty_dir is not None else out / "liberty"
    ch.characterize()
    phase("logic, max_capacitance, pin capacitance", "tables of the grids")
    tables = ch.tables(grids, keep)
    paths = [write_grid(ch, g, tables[g], lib_dir, note=GRID_NOTE) for g in grids]
    phase("tables of the grids", "evaluation runs")
    plan, points, owners = plan_evaluation(ch, tables, grids, keep, log=log)
    simulate_evaluation(ch, plan, points, owners)
    phase("evaluation runs", "model fits and errors")
    blocks = compare_models(tables, grids, plan, runner.jobs, runner.tag, runner.progress)
    phase("model fits and errors", "certified release grids")
    certifier = Certifier(ch, [a for cd in ch.cells.values() for a in cd.arcs if keep is None or keep(a)], grids,
                          log)
    release = certifier.run()
    drawn: dict = {}
    for cell, got in held_out(ch, release, seen=certifier.store, drawn=drawn).items():
        release[cell].held_out = got
        release[cell].held_out_points = {at.arc: drawn[at.arc] for at in release[cell].tables}
    blocks += release_blocks(release)
    phase("certified release grids", "model libraries, OpenSTA and Yosys checks")
    paths += model_libraries(ch, tables, grids, plan, lib_dir, release)
    for p in paths:
        log(f"wrote {p}")
    if checks:
        check_libraries(paths, log)
    phase("model libraries, OpenSTA and Yosys checks", "proofs against OpenSTA")
    from .proofs.paths import STUDY_PATHS
    candidate = lib_dir / f"piecegrid_{ch.tag}_candidate.lib"
    proofs = run_proofs(ch, tables, grids, candidate, reference_dir, lib_dir,
                        STUDY_PATHS if path_specs is None else path_specs)
    phase("proofs against OpenSTA", "gates and the release library")
    verdicts = cell_verdicts(release) + shipped_verdicts(blocks, kind) + proof_verdicts(proofs)
    decision = decide(list(release), verdicts)
    release_path = lib_dir / f"piecegrid_{ch.tag}.lib"
    if decision.released:
        write_release(ch, release, release_path, f"piecegrid_{ch.tag}", cells=decision.kept)
        if checks:
            check_libraries([release_path], log)
        log(f"wrote {release_path}: {len(decision.kept)} of {len(release)} cells")
    else:
        if release_path.exists():            # a release of an earlier run must not stand for this one
            release_path.unlink()
            log(f"removed {release_path}: this run releases nothing")
        release_path = None
    for line in decision.lines():
        log(line)
    phase("gates and the release library", "errors.csv and plots")
    write_csv(out / "errors.csv", blocks)
    plots = plot_all(blocks, tables, grids, plan, out / "plots") + error_maps(certifier, release, out / "plots")
    phase("errors.csv and plots", "reports")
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
    record["certification"] = certification_record(release)
    # distinct ngspice points the release rule added, per purpose (dense, table, selection, validation, ...)
    record["certification_points"] = dict(certifier.added)
    write_record(out / "measured.json", record)
    characterization = characterization_report(record, ch)
    write_atomic(out / "characterization.md", characterization)
    from .proofs.run import report_section, summary_section
    gates_text = gates_section(verdicts, decision, release_path)
    report = study_report(ch, grids, blocks, release, record, plots) + "\n" + gates_text + "\n" + report_section(proofs)
    write_atomic(out / "report.md", report)
    summary = (summary_report(ch, grids, blocks, release, record) + "\n" + gates_text + "\n"
               + summary_section(proofs))
    result = StudyResult(ch, tables, blocks, release, paths, proofs, certifier, summary, characterization, record,
                         verdicts, decision, release_path)
    import json
    from .provenance import this_run
    write_atomic(out / "gates.json", json.dumps(result.gates_record(this_run()), indent=1, sort_keys=True) + "\n")
    log(f"wrote {out / 'errors.csv'}, {out / 'report.md'}, {out / 'gates.json'}, {len(plots)} plots")
    return result


# ------------------------------------------------------------------ across corners and netlist kinds

def set_factors(results: list) -> dict:
    """(kind, corner) -> ({table: k}, where from), a diagnosis only (never applied to a gate): fresh when this
    run holds tt and the corner of that netlist kind, else the committed reports/shipped-tracking.json."""
    from . import tracking
    by_kind: dict = {}
    for r in results:
        by_kind.setdefault(r.ch.kind, {})[r.ch.corner.name] = r.blocks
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


def release_overview(results: list, wall_s: float, jobs: int, failed: list = ()) -> str:
    """One table over the sets run: corner x netlist kind x table, the shipped tables' median and worst |error|
    against our ngspice on raw tables (the gate), what each set's release holds, and the ngspice cost; the
    corner tracking factor k beside it as a diagnosis (piecegrid/tracking.py), never applied to the gate."""
    from . import tracking
    from .report import md_table
    ks = set_factors(results)
    rows, cells_rows, release_rows = [], [], []
    for r in results:
        corner, kind, record = r.ch.corner.name, r.ch.kind, r.record
        k, source = ks[(kind, corner)]
        cost = (f"{record['ngspice_points_used']} points, "
                f"{record.get('ngspice_seconds_used', 0) / 3600:.2f} h ngspice, {record.get('wall_time_s', 0) / 60:.0f} min wall")
        for v in (v for v in r.verdicts if v.gate == "shipped_median"):
            t = v.where
            raw = tracking.tracked_errors(r.blocks, t, 1.0)
            after = tracking.tracked_errors(r.blocks, t, k[t])
            rows.append([corner, kind, t, f"{100 * v.measured:.1f} %" if raw.size else "-",
                         f"{100 * raw.max():.1f} %" if raw.size else "-", f"≤ {100 * v.limit:g} %",
                         "holds" if v.met else "**MISSED**",
                         f"{k[t]:.3f} ({source})", f"{100 * np.median(after):.1f} %" if after.size else "-"])
        worst = [v for v in r.verdicts if v.gate == "release_worst"]
        d = r.decision
        release_rows.append([corner, kind, f"{sum(v.met for v in worst)}/{len(worst)}",
                             f"{100 * max(v.measured for v in worst):.2f} %" if worst else "-",
                             r.release_path.name if r.release_path is not None else "**none**",
                             f"{len(d.kept)}/{len(d.cells)}" if d.released else "0",
                             "; ".join(d.lines()) or "-", cost])
        if corner != "tt":
            sh = [b for b in r.blocks if b.model == "shipped"]
            for c in sorted({kit.short_name(b.arc.cell) for b in sh}):
                mine = [b for b in sh if kit.short_name(b.arc.cell) == c]
                cells_rows.append([corner, kind, c] + [
                    f"{100 * np.median(tracking.tracked_errors(mine, t, 1.0)):.1f} / "
                    f"{100 * np.median(tracking.tracked_errors(mine, t, k[t])):.1f}" for t in TABLES])
    text = ("# piecegrid release: every corner and netlist kind run\n\n"
            f"Whole run: {wall_s / 60:.1f} min wall, {len(results)} sets at once sharing {jobs} ngspice processes "
            f"on {cores()} cores" + (f"; **{len(failed)} set(s) did not run to their end**: "
                                             + "; ".join(failed) if failed else "") + ".\n\n"
            "## The shipped tables, raw (the gate)\n\n"
            "The kit's shipped tables at their own index points against this project's ngspice, "
            "(shipped - ngspice) / max(|ngspice|, 0.01 ns), default timing groups: the median per table over the "
            "set's cells, on raw tables, against the mission's bound (25 % plain, 10 % Magic-extracted). A set "
            "that misses it is not released. Tracking k (a diagnosis, not applied to any gate): the corner's "
            "shipped/ngspice ratio over the same at tt (pooled median over the cells, per netlist kind and table, "
            "piecegrid/tracking.py), and the median after dividing the shipped tables by it; reports/corner-gap.md "
            "measures what model section, supply, temperature or netlist kind moves the ratio.\n\n"
            + md_table(["corner", "netlists", "table", "shipped median", "shipped worst", "bound", "verdict",
                        "tracking k (diagnosis)", "median after k (diagnosis)"], rows) + "\n\n"
            "## What each release holds\n\n"
            "Certified: cells whose bilinear tables hold 5 % at validation runs no fit saw (release_worst, "
            "recomputed from the tables written). Release: the file written, and its cells; what was left out "
            "and why.\n\n"
            + md_table(["corner", "netlists", "certified", "worst certified", "release file", "cells released",
                        "left out", "ngspice cost"], release_rows) + "\n")
    if cells_rows:
        text += ("\n## Per cell at ss and ff: shipped median raw / after k (%, k a diagnosis)\n\n"
                 + md_table(["corner", "netlists", "cell"] + list(TABLES), cells_rows) + "\n")
    return text


def release_record(results: list, wall_s: float, jobs: int, sets: list, failed: list, scenes: list, run) -> dict:
    """The whole run as data (reports/release.json): wall time, cores, the sets, the scenes proof."""
    return {"run": run.record(), "wall_time_s": round(wall_s, 1), "jobs": jobs, "cores": cores(),
            "sets": [f"{c}{'' if k == 'plain' else '_' + k}" for c, k in sets],
            "sets_finished": [r.ch.tag for r in results], "failed": list(failed),
            "ngspice_points_used": sum(r.record["ngspice_points_used"] for r in results),
            "ngspice_points_simulated": sum(r.record["ngspice_points"] for r in results),
            "ngspice_seconds_used": round(sum(r.record.get("ngspice_seconds_used", 0) for r in results), 1),
            "scenes": [{"scene": x.scene, "edge": x.edge, "together": x.together, "alone": x.alone,
                        "agrees": bool(x.agrees)} for x in scenes]}
