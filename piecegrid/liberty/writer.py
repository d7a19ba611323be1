"""Write an NLDM Liberty library (delay_model : table_lookup) from piecegrid's measurements.

The header values (units, thresholds, slew derate, nominal PVT, max_transition)
are those read from the shipped Liberty; every number in a cell group comes from
piecegrid's own ngspice runs but area (the kit's LEF) and cell_footprint (the kit's
shipped Liberty: kit.cell_footprint). Files are written atomically (temp file + rename).
"""

from __future__ import annotations

import os
import tempfile
from pathlib import Path

import numpy as np

from ..header import Header

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SUPPLIES = (("VPWR", "primary_power", "vdd"), ("VGND", "primary_ground", "gnd"),
            ("VPB", "nwell", "vdd"), ("VNB", "pwell", "gnd"))


def fmt(x: float) -> str:
    return f"{float(x):.6g}"


def quoted_list(values) -> str:
    return '"' + ", ".join(fmt(v) for v in values) + '"'


class Text:
    """Indented Liberty text, group by group."""

    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def line(self, text: str) -> None:
        self.lines.append("  " * self.depth + text)

    def attr(self, name: str, value) -> None:
        self.line(f"{name} : {value};")

    def open(self, head: str) -> None:
        self.line(head + " {")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self.line("}")

    def table(self, name: str, template: str, index_1, index_2, values: np.ndarray) -> None:
        """index_2 None: a table of one variable (values one row)."""
        self.open(f'{name} ("{template}")')
        self.line(f"index_1 ({quoted_list(index_1)});")
        if index_2 is not None:
            self.line(f"index_2 ({quoted_list(index_2)});")
        rows = [quoted_list(r) for r in np.atleast_2d(values)]
        pad = "  " * (self.depth + 1)
        self.line("values ( \\")
        for i, r in enumerate(rows):
            self.lines.append(pad + r + (", \\" if i < len(rows) - 1 else " \\"))
        self.line(");")
        self.close()

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


def write_atomic(path: Path, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix="." + path.name + ".", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(tmp, 0o666 & ~umask)      # mkstemp makes 0600; a library is for others to read
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return path


def library_header(t: Text, name: str, h: Header, comment: str, templates: dict[str, tuple],
                   delay_model: str = "table_lookup") -> None:
    t.open(f'library ("{name}")')
    for c in comment.splitlines():
        t.line(f"/* {c} */")
    t.line('technology ("cmos");')
    t.attr("delay_model", delay_model)
    for unit in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        t.attr(unit, f'"{getattr(h, unit)}"')
    t.line(f'capacitive_load_unit ({fmt(h.cap_unit_value)}, "{h.cap_unit_name}");')
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage"):
        t.attr(key, fmt(getattr(h, key)))
    t.attr("default_max_transition", fmt(h.default_max_transition))
    t.attr("default_input_pin_cap", "0")
    t.attr("default_output_pin_cap", "0")
    t.attr("default_inout_pin_cap", "0")
    t.attr("default_cell_leakage_power", "0")
    t.attr("default_leakage_power_density", "0")
    t.attr("default_fanout_load", "1")
    opc = h.operating_conditions or "nominal"
    t.open(f'operating_conditions ("{opc}")')
    t.attr("process", fmt(h.nom_process))
    t.attr("voltage", fmt(h.nom_voltage))
    t.attr("temperature", fmt(h.nom_temperature))
    t.close()
    t.attr("default_operating_conditions", f'"{opc}"')
    for pin, _, rail in SUPPLIES:
        t.line(f'voltage_map ("{pin}", {fmt(h.nom_voltage if rail == "vdd" else 0.0)});')
    for tname, spec in templates.items():
        # (n1, n2) of a delay or power table, or (n1, n2, variable_1, variable_2) with n2 = 0 for one variable
        n1, n2, *variables = spec
        power = tname.startswith(POWER_TEMPLATE)
        v1, v2 = variables or ("input_transition_time" if power else "input_net_transition",
                               "total_output_net_capacitance")
        t.open(f'{"power_lut_template" if power else "lu_table_template"} ("{tname}")')
        t.attr("variable_1", v1)
        if n2:
            t.attr("variable_2", v2)
        t.line(f"index_1 ({quoted_list(range(1, n1 + 1))});")
        if n2:
            t.line(f"index_2 ({quoted_list(range(1, n2 + 1))});")
        t.close()


POWER_TEMPLATE = "piecegrid_power_"


def power_template_name(n1: int, n2: int = 0) -> str:
    """A power_lut_template: input_transition_time x total_output_net_capacitance, or the first alone."""
    return f"{POWER_TEMPLATE}{n1}x{n2}" if n2 else f"{POWER_TEMPLATE}inputs_{n1}"


def power_templates(cells: list, groups: dict) -> dict[str, tuple]:
    """The power_lut_templates the cells' internal_power tables need (none for a cell without power)."""
    out = {}
    for members in groups.values():
        if "rise_power" in getattr(members[0], "values", {}):
            i1, i2 = _power_indices(members[0])
            out[power_template_name(len(i1), len(i2))] = (len(i1), len(i2))
    for cd in cells:
        for pp in getattr(cd, "pin_power", {}).values():
            out[power_template_name(len(pp.slews))] = (len(pp.slews), 0)
    return out


def _power_indices(tables) -> tuple:
    return tables.indices("rise_power") if hasattr(tables, "indices") else (tables.index_1, tables.index_2)


def power_groups(t: Text, groups: dict, cell: str, out: str) -> None:
    """One internal_power group per related_pin of `out`: the mean of its side vectors' tables.

    No `when`: OpenSTA (power/Power.cc, findInputDuty) ignores `when` on an output's internal_power
    whose function depends on related_pin and weighs each group by that pin's share of all groups,
    so k `when` groups of one pin would count that pin k times. The mean is the expected energy of a
    toggle of the pin with the side inputs equally likely; the kit writes one group a pin too.
    """
    pins: dict = {}
    for (c, o, pin, _), members in groups.items():
        if c == cell and o == out and "rise_power" in members[0].values:
            pins.setdefault(pin, []).extend(members)
    for pin, members in pins.items():
        i1, i2 = _power_indices(members[0])
        for m in members[1:]:
            a, b = _power_indices(m)
            if not (np.array_equal(a, i1) and np.array_equal(b, i2)):
                raise ValueError(f"{cell} {pin}->{out}: internal power of its side vectors on different indices")
        t.open("internal_power ()")
        if len(members) > 1:
            t.line(f"/* mean over {len(members)} side vectors: {', '.join(m.arc.when or '-' for m in members)} */")
        t.attr("related_pin", f'"{pin}"')
        for name in ("rise_power", "fall_power"):
            t.table(name, power_template_name(len(i1), len(i2)), i1, i2,
                    np.mean([m.values[name] for m in members], axis=0))
        t.close()


def pin_power_group(t: Text, pp) -> None:
    """An input pin's own energy per toggle (no output switching), over input_transition_time."""
    t.open("internal_power ()")
    t.line(f"/* no output switching: mean over side vectors {', '.join(pp.vectors)} */")
    name = power_template_name(len(pp.slews))
    for table, vals in (("rise_power", pp.rise), ("fall_power", pp.fall)):
        t.open(f'{table} ("{name}")')
        t.line(f"index_1 ({quoted_list(pp.slews)});")
        t.line(f"values ({quoted_list(vals)});")
        t.close()
    t.close()


def leakage_groups(t: Text, states: list) -> None:
    """leakage_power per input vector (when) and cell_leakage_power, their mean."""
    for st in states:
        t.open("leakage_power ()")
        t.attr("value", fmt(st.value))
        if st.when:
            t.attr("when", f'"{st.when}"')
        t.close()
    t.attr("cell_leakage_power", fmt(sum(st.value for st in states) / len(states)))


def template_name(n1: int, n2: int) -> str:
    return f"piecegrid_{n1}x{n2}"


def timing_group(t: Text, arc, tables, template: str, when: bool, note: str = "") -> None:
    """tables: ArcTables-like (index_1, index_2, values)."""
    t.open("timing ()")
    for line in note.splitlines():
        t.line(f"/* {line} */")
    t.attr("related_pin", f'"{arc.pin}"')
    t.attr("timing_sense", arc.sense)
    t.attr("timing_type", "combinational")
    if when and arc.side:
        t.attr("when", f'"{arc.when}"')
        t.attr("sdf_cond", f'"{arc.sdf_cond}"')
    for name in TABLES:
        i1, i2 = tables.indices(name) if hasattr(tables, "indices") else (tables.index_1, tables.index_2)
        t.table(name, template, i1, i2, tables.values[name])
    t.close()


def _note(m) -> str:
    return getattr(m, "note", "") or ""


def envelope(members: list, default=None):
    """The default timing group of a pin pair with several side vectors: per table and per point the largest
    of the vectors' values, delay and transition alike (the kit header's `default_arc_mode : "worst_edges"`:
    a default arc bounds every condition it stands for, so a tool that knows no condition is never
    optimistic). The vectors must share the table's indices; where they do not (a release placed per
    vector), `default` is that envelope measured on the worst vector's indices (certify.py) and is used as
    it is. A single vector is its own default."""
    from ..characterize import ArcTables
    from ..errors import PiecegridError
    if default is not None:
        return default
    head = members[0]
    if len(members) == 1:
        return head
    for m in members[1:]:
        for name in TABLES:
            a, b = head.indices(name), m.indices(name)
            if not (np.array_equal(a[0], b[0]) and np.array_equal(a[1], b[1])):
                raise PiecegridError(f"{head.arc.cell} {head.arc.pin}->{head.arc.out} {head.arc.sense}: side vectors "
                                     f"on different indices of {name} and no default group measured on one of them")
    values = {name: np.max([np.asarray(m.values[name], dtype=float) for m in members], axis=0) for name in TABLES}
    per = {name: head.indices(name) for name in TABLES} if head.per_table else None
    return ArcTables(head.arc, head.index_1, head.index_2, values, per)


def nldm_timing(t: Text, members: list, conditional: bool = False, default=None) -> None:
    """The default group (the envelope of the side vectors, see envelope()), then every vector as a `when`
    group.

    conditional: write the `when` groups even for a single vector (a non-unate pin pair, whose
    senses each hold under their own side inputs), so every group can be selected by its condition.
    """
    tmpl = template_name(len(members[0].index_1), len(members[0].index_2))
    worst = members[0]
    dflt = envelope(members, default)
    note = (f"default group: per table and point the largest of {len(members)} side vectors' values "
            f"({', '.join(m.arc.when for m in members)})") if len(members) > 1 else ""
    note = "\n".join(x for x in (note, _note(dflt) if dflt is not worst else _note(worst)) if x)
    timing_group(t, worst.arc, dflt, tmpl, when=False, note=note)
    if len(members) > 1 or (conditional and worst.arc.side):
        for m in members:
            timing_group(t, m.arc, m, tmpl, when=True, note=_note(m))


def footprint_attr(t: Text, cd) -> None:
    """cell_footprint, from the kit (kit.cell_footprint: the shipped Liberty's string, else the name family);
    a cell without one is an error, not a cell written without it."""
    from ..errors import PiecegridError
    if not getattr(cd, "footprint", ()):
        raise PiecegridError(f"{cd.name}: no cell_footprint (kit.cell_footprint was not read for it)")
    footprint, source = cd.footprint
    t.attr("cell_footprint", f'"{footprint}"')
    if not source.endswith(".lib"):
        t.line(f"/* cell_footprint: {source} */")


def cell_group(t: Text, cd, groups: dict, timing=nldm_timing, limits: dict | None = None,
               defaults: dict | None = None) -> None:
    """groups: (cell, out, pin, sense) -> [ArcTables], worst first (see characterize.group_arcs);
    defaults: the same keys -> the default group's tables where measured apart (see envelope()).

    limits: pin -> {max_transition | max_capacitance: value}, where they differ from the
    characterisation's (the release library stops them at the tables' certified reach).
    """
    limits = limits or {}
    t.open(f'cell ("{cd.name}")')
    footprint_attr(t, cd)
    t.attr("area", fmt(cd.area))
    if getattr(cd, "leakage", None):
        leakage_groups(t, cd.leakage)
    for pin, kind, rail in SUPPLIES:
        t.open(f'pg_pin ("{pin}")')
        t.attr("pg_type", kind)
        t.attr("voltage_name", f'"{pin}"')
        t.close()
    for pin in cd.circ.inputs:
        caps = cd.pin_caps[pin]
        t.open(f'pin ("{pin}")')
        t.attr("direction", "input")
        t.attr("related_power_pin", '"VPWR"')
        t.attr("related_ground_pin", '"VGND"')
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            t.attr(key, fmt(caps[key]))
        if "max_transition" in limits.get(pin, {}):
            t.attr("max_transition", fmt(limits[pin]["max_transition"]))
        if timing is nldm_timing and pin in getattr(cd, "pin_power", {}):
            pin_power_group(t, cd.pin_power[pin])
        t.close()
    for out in cd.circ.outputs:
        t.open(f'pin ("{out}")')
        t.attr("direction", "output")
        t.attr("related_power_pin", '"VPWR"')
        t.attr("related_ground_pin", '"VGND"')
        t.attr("function", f'"{cd.functions[out]}"')
        if out in cd.max_capacitance:      # a tie cell's output has no arc, so no measured limit
            t.attr("max_capacitance", fmt(limits.get(out, {}).get("max_capacitance", cd.max_capacitance[out])))
            t.attr("max_transition", fmt(cd.measurer.h.max_transition))
        senses: dict = {}
        for (cell, o, pin, sense) in groups:
            if cell == cd.name and o == out:
                senses.setdefault(pin, set()).add(sense)
        for (cell, o, pin, sense), members in groups.items():
            if cell == cd.name and o == out:
                if timing is nldm_timing:
                    timing(t, members, conditional=len(senses[pin]) > 1,
                           default=(defaults or {}).get((cell, o, pin, sense)))
                else:
                    timing(t, members)
        if timing is nldm_timing:
            power_groups(t, groups, cd.name, out)
        t.close()
    t.close()


def linear_timing(t: Text, members: list) -> None:
    """generic_cmos: delay = intrinsic + resistance x load (members carry .k1/.k2 per table)."""
    fit = members[0]
    t.open("timing ()")
    t.attr("related_pin", f'"{fit.arc.pin}"')
    t.attr("timing_sense", fit.arc.sense)
    t.attr("timing_type", "combinational")
    t.attr("intrinsic_rise", fmt(fit.k1["cell_rise"]))
    t.attr("rise_resistance", fmt(fit.k2["cell_rise"]))
    t.attr("intrinsic_fall", fmt(fit.k1["cell_fall"]))
    t.attr("fall_resistance", fmt(fit.k2["cell_fall"]))
    t.close()


def write_library(path: Path, name: str, header: Header, cells: list, groups: dict, comment: str,
                  delay_model: str = "table_lookup", limits: dict | None = None, flops: list = (),
                  defaults: dict | None = None) -> Path:
    """limits: cell name -> pin -> {max_transition | max_capacitance} (see cell_group);
    flops: sequential cells (piecegrid.sequential.flop.FlopData), written after the combinational ones;
    defaults: (cell, out, pin, sense) -> the default group's tables where measured apart (envelope())."""
    t = Text()
    if delay_model == "table_lookup":
        sizes = sorted({(len(m[0].index_1), len(m[0].index_2)) for m in groups.values()})
        templates = {template_name(a, b): (a, b) for a, b in sizes}
        templates.update(power_templates(cells, groups))
        timing = nldm_timing
    else:
        templates, timing = {}, linear_timing
    if flops:
        from ..sequential.liberty import flop_group, flop_templates
        for f in flops:
            templates.update(flop_templates(f))
    library_header(t, name, header, comment, templates, delay_model)
    for cd in cells:
        cell_group(t, cd, groups, timing, (limits or {}).get(cd.name), defaults)
    for f in flops:
        flop_group(t, f)
    t.close()
    return write_atomic(path, t.text())
