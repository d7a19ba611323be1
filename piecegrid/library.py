"""From measured tables to Liberty files: one library per grid, plus a record of what was measured."""

from __future__ import annotations

import json
from collections import Counter
from pathlib import Path

from .characterize import ArcTables, Characterizer, group_arcs
from .grid import Grid
from .liberty.writer import write_atomic, write_library


def library_name(tag: str, grid: Grid) -> str:
    """tag: the corner, with _extracted for Magic-extracted netlists (Characterizer.tag)."""
    return f"piecegrid_{tag}_{grid.name}"


def comment(ch: Characterizer, grid: Grid | None) -> str:
    h = ch.header
    source = (f"the kit's {ch.kind} netlists" if getattr(ch, "netlist", None) is None else
              f"the {ch.kind} netlists of {ch.netlist.name}" if ch.kind != "plain" else f"the netlists of {ch.netlist.name}")
    from . import kit
    text = (f"Written by piecegrid. From piecegrid's own ngspice runs of {source} ({ch.corner.name}, "
            f"{h.nom_voltage:g} V, {h.nom_temperature:g} C):\n"
            f"every table (delay, transition, power, constraint), capacitance, max_capacitance, leakage and function.\n"
            f"From the kit's LEF ({kit.LIB}.lef): area. From the kit's shipped Liberty "
            f"({kit.corner(ch.corner.name).liberty}): cell_footprint.\n"
            f"From {h.source}: units, thresholds, slew derate, operating conditions and max_transition "
            f"(its default_max_transition), matched.")
    if grid is not None:
        text += f"\nGrid {grid.size}x{grid.size}: index_1 {grid.spacing_1}, index_2 {grid.spacing_2}."
    if getattr(ch, "flops", None):
        from .sequential.constraints import CRITERION
        text += f"\nSetup, hold and min_pulse_width: {CRITERION}."
    return text


def write_grid(ch: Characterizer, grid: Grid, tables: list[ArcTables], out_dir: Path,
               name: str | None = None, note: str = "") -> Path:
    """note: more lines for the library's comment (e.g. what the characterisation cost)."""
    name = name or library_name(ch.tag, grid)
    groups = group_arcs(tables)
    return write_library(Path(out_dir) / f"{name}.lib", name, ch.header, list(ch.cells.values()),
                         groups, comment(ch, grid) + (f"\n{note}" if note else ""),
                         flops=list(getattr(ch, "flops", {}).values()))


def cost_note(runner) -> str:
    """What the results a library rests on cost in ngspice (cached points counted at their own cost)."""
    return (f"ngspice: {len(runner.used)} points, {sum(runner.cost.values()):.0f} s of ngspice process time "
            f"({runner.simulated} simulated in this run, {runner.jobs} jobs).")


def measured_record(ch: Characterizer, tables_by_grid: dict) -> dict:
    """What was measured, per cell: function, arcs, max_capacitance, pin caps, worst side vectors."""
    cells = {}
    for cd in ch.cells.values():
        worst = {}
        for grid, tables in tables_by_grid.items():
            for (cell, out, pin, sense), members in group_arcs(tables).items():
                if cell == cd.name:
                    worst.setdefault(f"{pin}->{out} {sense}", {})[grid.name] = {
                        "worst": members[0].arc.when or "-",
                        "vectors": [m.arc.when or "-" for m in members]}
        cells[cd.name] = {
            "area": cd.area,
            "functions": cd.functions,
            "arcs": [a.name for a in cd.arcs],
            "max_capacitance": cd.max_capacitance,
            "pin_capacitance": cd.pin_caps,
            "pin_capacitance_worst_vector": cd.pin_cap_vectors,
            "worst_side_vector": worst,
        }
    return {"corner": ch.corner.name, "netlist_kind": ch.kind, "tag": ch.tag, "header": ch.header.as_dict(), "cells": cells,
            "ngspice_points": ch.runner.simulated, "ngspice_processes": ch.runner.processes,
            "ngspice_points_used": len(ch.runner.used), "jobs": ch.runner.jobs,
            "ngspice_seconds_used": round(sum(ch.runner.cost.values()), 1),
            "ngspice_points_timed": len(ch.runner.cost),
            "ngspice_seconds_simulated": round(ch.runner.simulated_seconds, 1),
            "ngspice_points_per_cell": dict(sorted(Counter(ch.runner.owner[k] for k in ch.runner.used).items())),
            "ngspice_seconds_per_cell": _seconds_per_cell(ch.runner)}


def _seconds_per_cell(runner) -> dict[str, float]:
    out: Counter = Counter()
    for k, sec in runner.cost.items():
        if k in runner.used:
            out[runner.owner[k]] += sec
    return {c: round(v, 1) for c, v in sorted(out.items())}


def cost_record(record: dict) -> dict:
    """What the study cost, per cell and phase: committed beside the summary, read by `make bench`."""
    keys = ("corner", "jobs", "wall_time_s", "python_s", "phases_s", "phase_points", "ngspice_points_used", "ngspice_seconds_used",
            "ngspice_points_timed", "ngspice_points", "ngspice_seconds_simulated", "ngspice_points_per_cell", "ngspice_seconds_per_cell",
            "certification_points", "certification")
    return {k: record[k] for k in keys if k in record}


def write_record(path: Path, record: dict) -> Path:
    return write_atomic(Path(path), json.dumps(record, indent=1, sort_keys=True) + "\n")
