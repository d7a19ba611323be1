"""Several corners in one OpenSTA run: the release libraries read as scenes (`define_scene`).

A multi-corner timer must give, in each scene, what the corner's library gives alone. One path of
the proofs (with its SPEF) is timed in every scene at once (scenes.tcl) and alone with each
library (path_sta.tcl); arrivals must agree to OpenSTA's printed digits, and neither run may warn.
The path's agreement with ngspice at each corner is the path proof of that corner's study.
"""

from __future__ import annotations

import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import templates
from ..checks.sta import complaints
from ..checks.tools import run_script
from ..errors import PiecegridError
from .paths import PathSpec, build, parse_report, run_sta, spef, verilog, wired

HERE = Path(__file__).parent
AGREE = 2e-6          # ns: OpenSTA prints 6 digits


@dataclass
class SceneRow:
    scene: str
    edge: str
    together: float       # ns, arrival in the multi-scene run
    alone: float          # ns, arrival with the scene's library alone

    @property
    def agrees(self) -> bool:
        return abs(self.together - self.alone) <= AGREE


def _library_name(path: Path) -> str:
    for line in Path(path).read_text().splitlines():
        s = line.strip()
        if s.startswith("library"):
            return s.split("(", 1)[1].split(")", 1)[0].strip().strip('"')
    raise PiecegridError(f"{path}: no library group")


def _cell_names(path: Path) -> set:
    return set(re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', Path(path).read_text(), re.M))


def scenes_proof(libraries: dict[str, Path], spec: PathSpec, cells: dict, sides=None) -> list[SceneRow]:
    """libraries: scene name (corner) -> release Liberty; cells: CellData of the path's cells (pins, sides).
    A library that lacks a cell of the path is refused first, naming its scene: read together with libraries
    that hold it, OpenSTA gave no warning (measured: a cut of the kit's ss Liberty without buf_1, read with the
    tt and ff cuts that hold it; which tables it then timed the ss scene with was not looked into), and read
    alone it names the missing module but not the scene (tests/test_proofs.py)."""
    c = build(spec, cells, sides)
    needed = sorted({i.cell for i in c.insts})
    lacking = [f"the {name} library ({Path(p).name}) lacks {', '.join(x for x in needed if x not in held)}"
               for name, p in libraries.items() for held in [_cell_names(p)] if any(x not in held for x in needed)]
    if lacking:
        raise PiecegridError(f"OpenSTA scenes {', '.join(libraries)} on path {spec.name}: " + "; ".join(lacking))
    with tempfile.TemporaryDirectory(prefix="piecegrid-scenes-") as tmp:
        folder = Path(tmp)
        vpath = folder / f"{spec.name}.v"
        vpath.write_text(verilog(c))
        spef_opt = False
        if wired(c):
            sp = folder / f"{spec.name}.spef"
            sp.write_text(spef(c))
            spef_opt = True
        reads = "\n".join(f"read_liberty {Path(p).resolve()}" for p in libraries.values())
        # define_scene names parasitics read by read_spef -name; one copy a scene, because OpenSTA
        # reduces a parasitic network once, with the driver models of the first scene that uses it
        # (measured: shared by ss and ff, the second scene's arrival moved 1.6 %)
        spef_file = folder / f"{spec.name}.spef"
        parasitics = "\n".join(f"read_spef -name parasitics_{name} {spef_file}" for name in libraries) if spef_opt else ""
        scenes = "\n".join(f"define_scene {name} -mode default -liberty {_library_name(p)}"
                           + (f" -spef parasitics_{name}" if spef_opt else "") for name, p in libraries.items())
        reports = "\n".join(
            f'puts "PIECEGRID_PATH {name}:{edge}"\n'
            f"report_checks -{edge}_from [get_ports in] -to [get_ports out] -unconstrained -scenes {name} "
            f"-format full -fields {{slew cap input_pins}} -digits 6"
            for name in libraries for edge in ("rise", "fall"))
        script = templates.fill(HERE / "scenes.tcl", read_libraries=reads, verilog=vpath, top=spec.name,
                                parasitics=parasitics,
                                define_scenes=scenes, slew=f"{spec.slew:g}", load=f"{spec.load:g}", reports=reports)
        code, text, tmp_folder = run_script("sta", ["-no_init", "-no_splash", "-exit"], "scenes.tcl", script)
        shutil.rmtree(tmp_folder, ignore_errors=True)
        bad = complaints(text)
        if code != 0 or bad or "PIECEGRID_SCENES_DONE" not in text:
            raise PiecegridError(f"OpenSTA scenes {', '.join(libraries)} on path {spec.name}: "
                                 f"{(bad or text.strip().splitlines()[-1:])[0]}")
        together = parse_report(text)
        rows = []
        for name, lib in libraries.items():
            alone, _ = run_sta(c, lib, folder)
            for edge in ("rise", "fall"):
                rows.append(SceneRow(name, edge, together[f"{name}:{edge}"].arrival, alone[edge].arrival))
    return rows


def scenes_section(rows: list[SceneRow], spec_name: str) -> str:
    from ..report import md_table
    body = md_table(["scene", "input edge", "arrival, scenes together (ns)", "alone (ns)", "agree"],
                    [[r.scene, r.edge, f"{r.together:.6f}", f"{r.alone:.6f}", "yes" if r.agrees else "NO"]
                     for r in rows])
    return (f"## Corners as OpenSTA scenes\n\nThe candidate libraries (every cell on its certified grid; a corner's "
            f"release may hold fewer cells or none) read together in one OpenSTA run "
            f"(`define_scene`, with SPEF), path {spec_name} timed in each scene and alone with each library; "
            f"no warning.\n\n" + body + "\n")
