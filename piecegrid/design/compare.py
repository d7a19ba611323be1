"""A routed design timed twice, with the kit's shipped Liberty and with piecegrid's: what differs.

Worst slack and TNS under each; per endpoint, the arrival and slack difference (piecegrid - shipped:
median, worst, a histogram); the worst paths stage by stage (cell delay and output slew under each).
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..report import md_table
from .sta import Path_, Timing


@dataclass
class EndpointDiff:
    pins: list
    arrival: np.ndarray          # piecegrid - shipped, ns
    slack: np.ndarray            # piecegrid - shipped, ns
    arrival_rel: np.ndarray      # (piecegrid - shipped) / shipped arrival

    def stats(self, which: str) -> tuple[float, float, str]:
        """(median, worst by magnitude, its endpoint) of arrival, slack or arrival_rel."""
        v = getattr(self, which)
        k = int(np.argmax(np.abs(v)))
        return float(np.median(v)), float(v[k]), self.pins[k]


def endpoint_diff(shipped: Timing, ours: Timing, kind: str = "max") -> EndpointDiff:
    a, b = shipped.endpoints[kind], ours.endpoints[kind]
    if set(a) != set(b):
        only = sorted(set(a) ^ set(b))
        raise ValueError(f"the two runs time different endpoints ({len(only)} differ, e.g. {only[0]})")
    pins = sorted(a)
    arr = np.array([b[p].arrival - a[p].arrival for p in pins])
    sl = np.array([b[p].slack - a[p].slack for p in pins])
    rel = np.array([(b[p].arrival - a[p].arrival) / a[p].arrival for p in pins])
    return EndpointDiff(pins, arr, sl, rel)


def histogram(diff: EndpointDiff, path: Path, title: str) -> Path:
    from ..plots import _save, plt
    fig, axes = plt.subplots(1, 2, figsize=(8, 3))
    for ax, v, what in ((axes[0], diff.arrival, "arrival"), (axes[1], diff.slack, "slack")):
        ax.hist(1000 * v, bins=30, color="tab:blue")
        ax.axvline(0, color="k", lw=0.8)
        ax.set_xlabel(f"{what}: piecegrid - shipped (ps)")
        ax.set_ylabel("endpoints")
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    return _save(fig, Path(path))


def cell_stages(p: Path_) -> list:
    """The stages of a path that are cell outputs (each carries its cell's delay), launch included."""
    return [s for s in p.stages if s.cell and s.load is not None]


def path_rows(shipped: Path_, ours: Path_) -> list[list]:
    """One row per cell stage of the same path (same pins, same edges) under both libraries."""
    a, b = cell_stages(shipped), cell_stages(ours)
    if [s.pin for s in a] != [s.pin for s in b]:
        raise ValueError(f"path to {ours.endpoint}: the two runs went through different pins")
    rows = []
    for x, y in zip(a, b):
        rows.append([f"`{y.pin}`", y.cell.replace("sky130_fd_sc_hd__", ""), y.edge,
                     f"{1000 * x.delay:.1f}", f"{1000 * y.delay:.1f}", _pct(y.delay, x.delay),
                     f"{1000 * x.slew:.1f}", f"{1000 * y.slew:.1f}", _pct(y.slew, x.slew)])
    return rows


def _pct(ours: float, ref: float) -> str:
    return f"{100 * (ours - ref) / ref:+.1f} %" if ref else "-"


PATH_HEAD = ["pin", "cell", "edge", "delay shipped (ps)", "delay piecegrid (ps)", "diff",
             "slew shipped (ps)", "slew piecegrid (ps)", "diff"]


def summary_rows(shipped: Timing, ours: Timing) -> list[list]:
    return [["worst setup slack (ns)", f"{shipped.wns:.4f}", f"{ours.wns:.4f}", f"{ours.wns - shipped.wns:+.4f}"],
            ["setup TNS (ns)", f"{shipped.tns:.4f}", f"{ours.tns:.4f}", f"{ours.tns - shipped.tns:+.4f}"],
            ["worst hold slack (ns)", f"{shipped.hold_wns:.4f}", f"{ours.hold_wns:.4f}",
             f"{ours.hold_wns - shipped.hold_wns:+.4f}"]]


def endpoint_lines(diff: EndpointDiff, kind: str) -> list[str]:
    med_a, worst_a, at_a = diff.stats("arrival")
    med_r, worst_r, at_r = diff.stats("arrival_rel")
    med_s, worst_s, at_s = diff.stats("slack")
    return [f"- {kind} ({len(diff.pins)} endpoints), arrival piecegrid - shipped: median {1000 * med_a:+.1f} ps "
            f"({100 * med_r:+.2f} %), worst {1000 * worst_a:+.1f} ps at `{at_a}`; relative worst "
            f"{100 * worst_r:+.2f} % at `{at_r}`",
            f"- {kind}, slack piecegrid - shipped: median {1000 * med_s:+.1f} ps, worst {1000 * worst_s:+.1f} ps "
            f"at `{at_s}`"]


def paths_section(pairs: list) -> str:
    """pairs: (shipped Path_, piecegrid Path_) of the same path, worst first."""
    out = []
    for k, (a, b) in enumerate(pairs, 1):
        out.append(f"\n**Path {k}**: `{b.startpoint}` -> `{b.endpoint}`; arrival shipped {a.arrival:.4f} ns, "
                   f"piecegrid {b.arrival:.4f} ns ({_pct(b.arrival, a.arrival)}); slack shipped "
                   f"{a.slack:.4f}, piecegrid {b.slack:.4f} ns\n")
        rows = path_rows(a, b)
        out.append(md_table(PATH_HEAD, rows) if rows else "(no cell on this path)\n")
    return "\n".join(out)
