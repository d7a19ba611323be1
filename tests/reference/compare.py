"""A reference value, how to read the written value it checks, and the verdict.

A `Check` holds our ngspice measurement (or our own logic result), the library it is for (`lib`: several
written libraries are checked at once) and a function that reads the written value at the same point from a
Library (so a planted copy of the library is checked against the same measurements without simulating again).
Numeric checks pass when

    |written - measured| <= rel * max(|measured|, floor)

with `rel` and `floor` the entry type's tolerance (TOLERANCES, with its reason). Exact checks (function,
timing_sense, ff/latch groups) pass when the written text means the same as what we measured.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from .liberty import Library
from .spice import RefError


@dataclass(frozen=True)
class Tolerance:
    rel: float            # relative
    floor: float          # the |measured| below which the error is taken against this floor (entry's unit)
    reason: str


@dataclass
class Check:
    entry: str                                  # entry type (the row of the report)
    cell: str
    where: str                                  # pin / arc / when / point, for messages
    measured: float | str
    read: Callable[[Library], float | str]      # the written value at the same point
    exact: bool = False
    unit: str = ""
    note: str = ""
    lib: str = ""                               # which written library it reads (run.Source.key)

    def compare(self, lib: Library, tol: Tolerance | None) -> "Result":
        try:
            written = self.read(lib)
        except RefError as exc:
            return Result(self, None, float("inf"), False, f"unreadable: {exc}")
        if self.exact:
            ok = written == self.measured
            return Result(self, written, 0.0 if ok else float("inf"), ok, "")
        if tol is None:
            raise RefError(f"{self.entry}: no tolerance defined")
        w, m = float(written), float(self.measured)
        err = abs(w - m) / max(abs(m), tol.floor)
        return Result(self, w, err, bool(np.isfinite(err) and err <= tol.rel), "")


@dataclass
class Result:
    check: Check
    written: float | str | None
    err: float                     # relative error (fraction); inf for a failed exact check
    ok: bool
    why: str

    def line(self) -> str:
        c = self.check
        if c.exact:
            return (f"{c.entry} {c.cell} {c.where}: written {self.written!r}, measured {c.measured!r}"
                    f" -> {'ok' if self.ok else 'MISMATCH'} {self.why}")
        return (f"{c.entry} {c.cell} {c.where}: written {self.written if self.written is None else f'{self.written:.6g}'}"
                f" measured {float(c.measured):.6g}{c.unit} err {100 * self.err:.2f} % -> "
                f"{'ok' if self.ok else 'OFF'} {self.why}")


@dataclass
class Summary:
    entry: str
    cells: list[str]
    points: int
    median: float
    worst: float
    worst_where: str
    tol: Tolerance | None
    ok: bool
    failures: list[str] = field(default_factory=list)


def summarise(results: list[Result], tolerances: dict[str, Tolerance]) -> dict[str, Summary]:
    out: dict[str, Summary] = {}
    for entry in dict.fromkeys(r.check.entry for r in results):
        rs = [r for r in results if r.check.entry == entry]
        errs = np.array([r.err for r in rs])
        k = int(np.argmax(errs))
        out[entry] = Summary(entry, sorted({r.check.cell.removeprefix("sky130_fd_sc_hd__") for r in rs}), len(rs),
                             float(np.median(errs)), float(errs[k]), rs[k].check.where,
                             tolerances.get(entry), all(r.ok for r in rs),
                             [r.line() for r in rs if not r.ok])
    return out
