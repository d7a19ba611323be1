"""`piecegrid unmet`: the one list of what is not done, one row each.

Read from the committed run records under reports/ and the register of targets (targets.toml):

* every gate a study set missed (reports/gates-<corner>[_extracted].json): what it keeps out of the release;
* the whole study's wall time against its goal, failed sets and the scenes proof (reports/release.json);
* every report that names no run of its own, or whose run is older than a change that moved its numbers;
* every self-made test case that fails and stays in the suite as a listed miss (register [[miss]]);
* every part of the mission not built yet: features (register [[feature]]), the corners the kit ships that
  piecegrid does not know, the kits, and the planted faults (tests/faults/<name>.patch).

A record or register that is missing or garbled is one line naming the file (and line), exit 1: a list that
cannot be read is never an empty list. `--release` exits 1 while the list holds a row (no release is cut).
"""

from __future__ import annotations

import json
from dataclasses import dataclass
from fnmatch import fnmatch
from pathlib import Path

from . import kit, provenance, targets
from .errors import PiecegridError

REPO = Path(__file__).resolve().parent.parent
REPORTS = REPO / "reports"
FAULTS = REPO / "tests" / "faults"


@dataclass
class Row:
    what: str
    target: str
    measured: str
    where: str
    run: str
    reason: str

    def cells(self) -> list[str]:
        return [self.what, self.target, self.measured, self.where, self.run, self.reason]


def _pct(x) -> str:
    return "not measured" if x is None else f"{100 * x:.2f} %"


def _load_json(path: Path):
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PiecegridError(f"{path}: missing (a run record `piecegrid unmet` reads)") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise PiecegridError(f"{path}:1: cannot read ({exc})") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as exc:
        raise PiecegridError(f"{path}:{exc.lineno}: not JSON ({exc.msg})") from None


def _need(d: dict, key: str, kind, path: Path, what: str = ""):
    if not isinstance(d, dict) or key not in d or not isinstance(d[key], kind) or isinstance(d[key], bool) and kind is not bool:
        raise PiecegridError(f"{path}:1: {what or 'the record'} wants '{key}'")
    return d[key]


def _changes(register: dict) -> list[dict]:
    return register.get("change", [])


def _stale_reason(name: str, date: str, register: dict) -> str:
    """The newest change that moved numbers after a report's run, or ''."""
    later = [c for c in _changes(register) if c["date"] > date
             and any(fnmatch(name, g) for g in c.get("reports", ["*"]))]
    if not later:
        return ""
    c = max(later, key=lambda c: c["date"])
    return f"older than {c['commit']} ({c['date']}): {c['what']}"


# ------------------------------------------------------------------ the study's records

def gate_rows(path: Path, register: dict) -> list[Row]:
    rec = _load_json(path)
    run = provenance.from_record(_need(rec, "run", dict, path), f"{path}:1")
    corner, kind = _need(rec, "corner", str, path), _need(rec, "netlists", str, path)
    verdicts = _need(rec, "verdicts", list, path)
    release = _need(rec, "release", dict, path)
    rows = []
    for k, v in enumerate(verdicts):
        for key, typ in (("gate", str), ("where", str), ("met", bool), ("detail", str)):
            if not isinstance(v, dict) or not isinstance(v.get(key), typ):
                raise PiecegridError(f"{path}:1: verdict {k} wants '{key}'")
        if v["met"]:
            continue
        lim = v.get("limit")
        measured = v.get("measured")
        if v["gate"] == "dcalc":
            target, got = "0 tables disagreeing", "not measured" if measured is None else f"{measured:g} tables"
        else:
            target, got = (f"≤ {100 * lim:g} %" if isinstance(lim, (int, float)) else "?"), _pct(measured)
        left = ("left out of the release" if v.get("cell") else
                "the set is not released") if v["gate"] in ("release_worst", "shipped_median", "timed_path",
                                                             "dcalc") else ""
        rows.append(Row(f"{v['gate']} ({corner} {kind})", target, got, f"{corner} / {kind} / {v['where']}",
                        run.label(), "; ".join(x for x in (v["detail"], left) if x)))
    mission = set(register["mission"]["cells"])
    missing = sorted(mission - set(_need(rec, "cells", list, path)))
    for c in missing:
        rows.append(Row(f"cell {c} at {corner} {kind}", "characterised", "not in the set", f"{corner} / {kind}",
                        run.label(), "the set's record names no such cell"))
    if not _need(release, "written", bool, path, "'release'"):
        if not any(r.reason.endswith("the set is not released") for r in rows):
            rows.append(Row(f"release ({corner} {kind})", "written", "not written", f"{corner} / {kind}",
                            run.label(), "no cell passed"))
    stale = _stale_reason(path.name, run.date, register)
    if stale:
        rows.append(Row(f"stale record {path.name}", "rerun after every change that moved numbers", run.date,
                        f"reports/{path.name}", run.label(), stale))
    return rows


def release_rows(path: Path, register: dict) -> list[Row]:
    rec = _load_json(path)
    run = provenance.from_record(_need(rec, "run", dict, path), f"{path}:1")
    wall = _need(rec, "wall_time_s", (int, float), path) / 60
    jobs, cores = _need(rec, "jobs", int, path), _need(rec, "cores", int, path)
    used, sim = _need(rec, "ngspice_points_used", int, path), _need(rec, "ngspice_points_simulated", int, path)
    sets = _need(rec, "sets", list, path)
    goal = targets.limits()["study_wall"]
    want = {f"{c}{'' if k == 'plain' else '_' + k}" for c in register["mission"]["corners"]
            for k in register["mission"]["netlists"]}
    rows = []
    conditions = []
    if set(sets) != want:
        conditions.append(f"sets run: {', '.join(sets)}, not the six")
    if cores != 8 or jobs != 8:
        conditions.append(f"{jobs} ngspice processes on {cores} cores, the goal is on 8")
    if sim < used:
        conditions.append(f"{used - sim} of {used} points from the cache, the goal is from an empty cache")
    if wall > goal.value or conditions:
        rows.append(Row("study wall time", f"≤ {goal.value:g} min on 8 cores, empty cache ({goal.source})",
                        f"{wall:.1f} min", "make study (tt, ss, ff x plain, extracted)", run.label(),
                        "; ".join(conditions) or "over the goal"))
    for f in _need(rec, "failed", list, path):
        rows.append(Row("study set did not run to its end", "every set finishes", "failed", "make study",
                        run.label(), str(f)))
    for s in _need(rec, "scenes", list, path):
        if not s.get("agrees"):
            rows.append(Row("OpenSTA scenes", "arrival in a scene equals the library's alone",
                            f"{s.get('together')} ns together, {s.get('alone')} ns alone",
                            f"scene {s.get('scene')} {s.get('edge')}", run.label(), "scenes proof"))
    stale = _stale_reason(path.name, run.date, register)
    if stale:
        rows.append(Row(f"stale record {path.name}", "rerun after every change that moved numbers", run.date,
                        f"reports/{path.name}", run.label(), stale))
    return rows


# ------------------------------------------------------------------ every report names its run

def report_rows(folder: Path, register: dict, skip: set) -> list[Row]:
    legacy = {x["file"]: x for x in register.get("legacy", [])}
    for name in legacy:
        if not (folder / name).is_file():
            raise PiecegridError(f"{targets.REGISTER}: [[legacy]] {name}: no such report in {folder}")
    rows = []
    for path in sorted(p for p in folder.iterdir() if p.is_file()):
        if path.name in skip:
            continue
        if path.name in legacy:
            x = legacy[path.name]
            stale = _stale_reason(path.name, x["date"], register) if x.get("simulated", True) else ""
            rows.append(Row(f"report {path.name} names no run of its own", "first lines name command, commit, date",
                            "no run header", f"reports/{path.name}",
                            f"as committed in {x['commit']}, {x['date']} (not the run)",
                            "; ".join(y for y in (stale, f"rerun: {x['command']}") if y)))
            continue
        if path.suffix == ".md":
            run = provenance.read_header(path)
        elif path.suffix == ".json":
            run = provenance.from_record(_need(_load_json(path), "run", dict, path), f"{path}:1")
        else:
            raise PiecegridError(f"{path}: a report piecegrid does not know (want .md or .json)")
        stale = _stale_reason(path.name, run.date, register)
        if stale:
            rows.append(Row(f"stale report {path.name}", "rerun after every change that moved numbers", run.date,
                            f"reports/{path.name}", run.label(), stale))
    return rows


# ------------------------------------------------------------------ the mission's parts

def shipped_corners() -> list[str]:
    """The corners the kit ships for sky130_fd_sc_hd: its Liberty files, noise-data copies left out."""
    folder = kit.pdk_root() / "libs.ref" / kit.LIB / "lib"
    if not folder.is_dir():
        raise PiecegridError(f"{folder}: missing (the kit's shipped Liberty)")
    names = sorted(p.name.removeprefix(kit.PREFIX).removesuffix(".lib") for p in folder.glob(f"{kit.PREFIX}*.lib")
                   if not p.name.endswith("_ccsnoise.lib"))
    if not names:
        raise PiecegridError(f"{folder}: no shipped Liberty")
    return names


def mission_rows(register: dict) -> list[Row]:
    from .cli import CELLS, NETLISTS
    m = register["mission"]
    rows = []
    here = "read from the code and the kit by `piecegrid unmet`"
    for c in m["cells"]:
        if c not in CELLS:
            rows.append(Row(f"cell {c}", "in the study's cell set", "absent", "piecegrid/cli.py CELLS", here, "not built"))
    for c in m["corners"]:
        if c not in kit.CORNERS:
            rows.append(Row(f"corner {c}", "known to piecegrid", "absent", "piecegrid/kit.py CORNERS", here, "not built"))
    for k in m["netlists"]:
        if k not in NETLISTS:
            rows.append(Row(f"netlist kind {k}", "known to piecegrid", "absent", "piecegrid/cli.py", here, "not built"))
    if m.get("every_shipped_corner"):
        known = {Path(c.liberty).stem.removeprefix(kit.PREFIX) for c in kit.CORNERS.values()}
        for name in shipped_corners():
            if name not in known:
                rows.append(Row(f"corner {name}", "characterised, compared with its own shipped tables",
                                "not known to piecegrid", f"{kit.LIB} shipped Liberty", here, "not built (issue 25)"))
    for k in m["kits"]:
        if k != kit.LIB:
            rows.append(Row(f"kit {k}", "characterised, compared with its own shipped tables", "not known to piecegrid",
                            "piecegrid/kit.py", here, "not built (issue 24)"))
    for f in m["faults"]:
        if not (FAULTS / f"{f}.patch").is_file():
            rows.append(Row(f"planted fault {f}", "a patch applied to a copy of the code, caught by value on every "
                            "cell of the sample", "no patch", f"tests/faults/{f}.patch", here, "not built (issue 20)"))
    for x in register.get("feature", []):
        issue = f" (issue {x['issue']})" if "issue" in x else ""
        rows.append(Row(x["what"], "built", x["measured"], "the mission", x["run"], f"not built{issue}"))
    return rows


def miss_rows(register: dict) -> list[Row]:
    lim = targets.limits()
    rows = []
    for x in register.get("miss", []):
        L = lim[x["limit"]]
        target = f"≤ {100 * L.value:g} %" if L.unit == "fraction" else f"≤ {L.value:g} {L.unit}"
        rows.append(Row(x["what"], target, x["measured"], x["test"], x["run"],
                        f"listed miss '{x['id']}': the test stays in, marked, and does not fail CI"))
    return rows


# ------------------------------------------------------------------ the list

def collect(reports: Path = REPORTS, register_path: Path | None = None) -> list[Row]:
    register = targets.read(register_path or targets.REGISTER)
    reports = Path(reports)
    if not reports.is_dir():
        raise PiecegridError(f"{reports}: missing (the committed run records)")
    rows: list[Row] = []
    sets = [f"{c}{'' if k == 'plain' else '_' + k}" for k in register["mission"]["netlists"]
            for c in register["mission"]["corners"]]
    for tag in sets:
        rows += gate_rows(reports / f"gates-{tag}.json", register)
    rows += release_rows(reports / "release.json", register)
    rows += report_rows(reports, register, {f"gates-{t}.json" for t in sets} | {"release.json"})
    rows += miss_rows(register)
    rows += mission_rows(register)
    return rows


def render(rows: list[Row]) -> str:
    from .report import md_table
    head = f"piecegrid unmet: {len(rows)} row{'s' if len(rows) != 1 else ''} (what is not met or not built yet)"
    if not rows:
        return head + "\n"
    return head + "\n\n" + md_table(["what", "target", "measured", "where", "run", "reason"],
                                    [[c.replace("|", "/") for c in r.cells()] for r in rows]) + "\n"
