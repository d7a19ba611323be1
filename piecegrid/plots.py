"""Plots people would rather look at than read: error histograms and delay surfaces (matplotlib PNG)."""

from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import kit  # noqa: E402
from .characterize import group_arcs  # noqa: E402

CLIP = 25.0          # % shown; larger errors pile into the edge bins


def _save(fig, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name("." + path.stem + ".tmp.png")
    fig.savefig(tmp, dpi=90)
    plt.close(fig)
    tmp.replace(path)
    return path


def histograms(blocks, out: Path) -> list[Path]:
    """One figure per model and point kind; a panel per grid (or per surrogate run count)."""
    by: dict = {}
    for b in blocks:
        by.setdefault((b.model, b.kind), {}).setdefault(b.grid, []).append(100 * b.err)
    paths = []
    for (model, kind), panels in sorted(by.items()):
        names = sorted(panels)
        cols = min(4, len(names))
        rows = (len(names) + cols - 1) // cols
        fig, axes = plt.subplots(rows, cols, figsize=(3.2 * cols, 2.4 * rows), squeeze=False, sharex=True)
        for ax in axes.ravel()[len(names):]:
            ax.axis("off")
        for ax, name in zip(axes.ravel(), names):
            e = np.concatenate(panels[name])
            ax.hist(np.clip(e, -CLIP, CLIP), bins=np.linspace(-CLIP, CLIP, 51), color="tab:blue")
            a = np.abs(e)
            ax.set_title(f"{name}\nmedian {np.median(a):.2f} %, worst {a.max():.1f} %", fontsize=8)
            ax.axvline(-5, color="tab:red", lw=0.6, ls="--")
            ax.axvline(5, color="tab:red", lw=0.6, ls="--")
            ax.tick_params(labelsize=7)
        fig.suptitle(f"{model}: relative error vs ngspice at {kind} points (%, clipped at ±{CLIP:g})", fontsize=10)
        fig.tight_layout()
        paths.append(_save(fig, out / f"hist_{model}_{kind}.png"))
    return paths


def surfaces(tables, grids, plan, out: Path) -> list[Path]:
    """Per cell: the cell_rise surface of its first default arc on the densest log grid, and ngspice off-grid."""
    from .study import reference_grid
    ref = reference_grid(grids)
    groups = group_arcs(tables[ref])
    paths, done = [], set()
    for (cell, out_pin, pin, sense), members in groups.items():
        if cell in done:
            continue
        done.add(cell)
        at = members[0]
        # log axes: the grids are log-like where the surface bends most
        S, L = np.meshgrid(np.log10(at.index_1), np.log10(at.index_2), indexing="ij")
        fig = plt.figure(figsize=(6, 4.5))
        ax = fig.add_subplot(projection="3d")
        ax.plot_surface(S, L, at.values["cell_rise"], cmap="viridis", alpha=0.7, linewidth=0.3, edgecolor="k")
        ae = plan.get(at.arc)
        if ae is not None and "offgrid" in ae.evals:
            ev = ae.evals["offgrid"]
            ax.scatter(np.log10(ev.slew), np.log10(ev.load), ev.values["cell_rise"], color="tab:red", s=6,
                       label="ngspice off-grid")
            ax.legend(fontsize=7)
        ax.set_xlabel("log10 input_net_transition (ns)", fontsize=7)
        ax.set_ylabel("log10 total_output_net_capacitance (pF)", fontsize=7)
        ax.set_zlabel("cell_rise (ns)", fontsize=7)
        ax.tick_params(labelsize=6)
        ax.set_title(f"{kit.short_name(cell)} {pin}->{out_pin} {sense} [{at.arc.when or '-'}], {ref.name}",
                     fontsize=8)
        paths.append(_save(fig, out / f"surface_{kit.short_name(cell)}.png"))
    return paths


def plot_all(blocks, tables, grids, plan, out: Path) -> list[Path]:
    return histograms(blocks, Path(out)) + surfaces(tables, grids, plan, Path(out))


def _map(certifier, arcs, indices_of, r1, r2):
    """Worst bilinear error over arcs and tables on the dense surfaces' lattice, and the index lines
    of the (arc, table) where it is largest."""
    from .compare import FLOOR
    from .models.placement import Dense, Placer
    worst, lines, top = None, None, -1.0
    for a in arcs:
        d = certifier.dense(a)
        for t, (i1, i2) in indices_of(a).items():
            p = Placer([Dense(d.axis_1, d.axis_2, {t: d.values[t]})], r1, r2, FLOOR)
            e = p.error_map(i1, i2)
            worst = e if worst is None else np.maximum(worst, e)
            if e.max() > top:
                top, lines = float(e.max()), (i1, i2)
    return p.s, p.ld, worst, lines


def error_maps(certifier, release: dict, out: Path) -> list[Path]:
    """Per cell: where the bilinear loss lives over (input_net_transition, total_output_net_capacitance),
    log axes, index lines drawn: the regular log/log grid of the released size against the release
    tables, worst over the cell's timing groups and tables (on the dense ngspice run), with the
    validation runs' own errors as dots."""
    from .grid import index
    from .models.bilinear import lookup
    paths = []
    vmax = 10.0
    for cell, r in release.items():
        b = r.best
        outs = sorted({a.out for a in b.indices})
        fig, axes = plt.subplots(len(outs), 2, figsize=(9, 3.6 * len(outs)), squeeze=False)
        for row, o in zip(axes, outs):
            arcs = [a for a in b.indices if a.out == o]
            r1, r2 = certifier.ranges(cell, o)
            reg = (index(*r1, b.size, "log"), index(*r2, b.size, "log"))
            panels = ((f"{b.size}x{b.size} log/log", lambda a: {t: reg for t in b.indices[a]}),
                      (b.label, lambda a: b.indices[a]))
            for ax, (title, idx) in zip(row, panels):
                s, ld, e, (i1, i2) = _map(certifier, arcs, idx, r1, r2)
                im = ax.pcolormesh(s, ld, 100 * e.T, shading="auto", cmap="magma_r", vmin=0, vmax=vmax)
                ax.contour(s, ld, 100 * e.T, levels=[5], colors="tab:cyan", linewidths=0.8)
                for x in i1:
                    ax.axvline(x, color="w", lw=0.5, alpha=0.8)
                for y in i2:
                    ax.axhline(y, color="w", lw=0.5, alpha=0.8)
                ax.set_xscale("log")
                ax.set_yscale("log")
                if idx is panels[1][1] and b.certificates:
                    for a in arcs:
                        c = b.certificates.get(a)
                        if c is None:
                            continue
                        err = np.max([np.abs(lookup(*b.indices[a][t], certifier.values(a, *b.indices[a][t])[t],
                                                    c.slew, c.load) - c.ref[t]) / np.maximum(np.abs(c.ref[t]), 0.01)
                                      for t in b.indices[a]], axis=0)
                        ax.scatter(c.slew, c.load, c=100 * err, cmap="magma_r", vmin=0, vmax=vmax, s=9,
                                   edgecolors="tab:green", linewidths=0.4)
                ax.set_title(f"{kit.short_name(cell)} {o}: {title}\nworst {100 * e.max():.2f} % (dense run)",
                             fontsize=8)
                ax.set_xlabel("input_net_transition (ns)", fontsize=7)
                ax.set_ylabel("total_output_net_capacitance (pF)", fontsize=7)
                ax.tick_params(labelsize=6)
                fig.colorbar(im, ax=ax, label="|error| %", shrink=0.8)
        fig.suptitle("Bilinear error, worst over timing groups and tables; cyan: 5 %; dots: validation runs",
                     fontsize=9)
        fig.tight_layout()
        paths.append(_save(fig, out / f"errormap_{kit.short_name(cell)}.png"))
    return paths
