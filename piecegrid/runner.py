"""Thin job control: batches of points, one ngspice process a batch, a pool across cores, a cache.

Threads suffice for the pool: each worker only waits on its ngspice child process.
Results are cached by the main thread as each batch finishes, so an interrupted
run resumes where it stopped and a repeated run starts no simulator at all.
"""

from __future__ import annotations

import math
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from typing import Callable

from .cache import Cache
from .errors import PiecegridError
from .spice import deck as decks
from .spice import ngspice


def cores() -> int:
    """The cores this process may run on (a CI runner pinned to 2 of 8 has 2)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:        # not on Linux
        return os.cpu_count() or 1


COST = "_seconds"


def pool_map(fn, jobs: list, workers: int, title: str, progress: bool = True, unit: str = "jobs") -> list:
    """fn over jobs in a process_pool (in this process when one worker or one job will do), results in
    order, with a progress line: model fits and index placements take minutes on a full study."""
    prog = Progress(title, len(jobs), progress, unit)
    if workers <= 1 or len(jobs) <= 1:
        out = []
        for j in jobs:
            out.append(fn(j))
            prog.advance(1)
        return out
    from concurrent.futures import as_completed
    with process_pool(min(workers, len(jobs))) as pool:
        futures = {pool.submit(fn, j): k for k, j in enumerate(jobs)}
        out = [None] * len(jobs)
        for f in as_completed(futures):
            out[futures[f]] = f.result()
            prog.advance(1)
    return out


def process_pool(workers: int):
    """A pool of worker processes for Python work (model fits, index placement). Started from a fork server
    that has imported numpy, scipy and the fitting code once, not forked from this process, whose other
    threads (the study runs its sets at once) may hold locks a forked child would inherit held."""
    import multiprocessing
    from concurrent.futures import ProcessPoolExecutor
    ctx = multiprocessing.get_context("forkserver")
    ctx.set_forkserver_preload(["piecegrid.study", "piecegrid.certify"])
    return ProcessPoolExecutor(max_workers=workers, mp_context=ctx)


@dataclass(frozen=True)
class Task:
    circ: decks.Circuit
    key: str                           # cache key: netlist, templates, point
    body: Callable[[str], str]         # point id -> .control body text
    label: str                         # names cell, arc, vector and point in errors


class Gate:
    """At most `slots` ngspice processes at once across the runners that share it (the study's sets run at
    once). A slot that frees goes to the waiting batch whose run() call has the fewest batches still to
    start: the small rounds a set cannot go on without (a max_capacitance search round, a certification
    round, a bisection step) pass ahead of the thousands of table points another set has queued, which
    keep every slot busy meanwhile."""

    def __init__(self, slots: int):
        self._lock = threading.Lock()
        self._free = slots
        self._waiting: list = []          # [(the run's batches left to start: a one-item list, event)]

    def acquire(self, left: list) -> None:
        with self._lock:
            if self._free > 0 and not self._waiting:
                self._free -= 1
                return
            ev = threading.Event()
            self._waiting.append((left, ev))
        ev.wait()                         # the slot is handed over by release()

    def release(self) -> None:
        with self._lock:
            if not self._waiting:
                self._free += 1
                return
            k = min(range(len(self._waiting)), key=lambda i: self._waiting[i][0][0])
            _, ev = self._waiting.pop(k)
        ev.set()


class Progress:
    """One status line on stderr: rewritten in place on a terminal, every 10 % otherwise."""

    def __init__(self, title: str, total: int, enabled: bool = True, unit: str = "points"):
        self.title, self.total, self.done, self.unit = title, total, 0, unit
        self.enabled = enabled and total > 0
        self.tty = sys.stderr.isatty()
        self.start = time.monotonic()
        self._last_decile = -1

    def advance(self, n: int) -> None:
        self.done += n
        if not self.enabled:
            return
        frac = self.done / self.total
        elapsed = time.monotonic() - self.start
        eta = elapsed / frac * (1 - frac) if frac > 0 else 0
        bar = "#" * int(frac * 30)
        line = f"{self.title}: [{bar:<30}] {self.done}/{self.total} {self.unit}, {elapsed:.0f} s, ~{eta:.0f} s left"
        if self.tty:
            sys.stderr.write("\r" + line + ("\n" if self.done >= self.total else ""))
            sys.stderr.flush()
        elif int(frac * 10) != self._last_decile:
            self._last_decile = int(frac * 10)
            print(line, file=sys.stderr, flush=True)


class Runner:
    """gate: shared by runners that run at once (the study's sets), so that together they start no more than
    its count of ngspice processes; tag: what their progress lines are prefixed with."""

    def __init__(self, cache: Cache, jobs: int | None = None, progress: bool = True,
                 max_batch: int = 24, min_batch: int = 4, gate: Gate | None = None,
                 tag: str = ""):
        self.cache = cache
        self.jobs = jobs or cores()
        self.progress = progress
        self.gate = gate
        self.tag = tag
        self.max_batch = max_batch
        self.min_batch = min_batch
        self.simulated = 0           # points run by ngspice (not from the cache)
        self.fresh: set[str] = set()  # keys of those points: the cache misses ngspice ran in this run
        self.simulated_seconds = 0.0  # ngspice process seconds of those
        self.processes = 0           # ngspice processes started
        self.used: set[str] = set()  # every point this run's results rest on, cached or not
        self.owner: dict[str, str] = {}    # used point -> the cell (subckt) it simulates
        self.cost: dict[str, float] = {}   # ngspice seconds behind each used point, when it was simulated
        self.waited = 0.0            # wall seconds spent in run(): the caller's work is the rest of its time

    def _batches(self, tasks: list[Task]) -> list[list[Task]]:
        by_circ: dict[decks.Circuit, list[Task]] = {}
        for t in tasks:
            by_circ.setdefault(t.circ, []).append(t)
        # About four batches a core, so the slowest batches do not leave cores idle at the end:
        # with only the device files a cell needs, ngspice loads the models in about 0.2 s, a
        # small share of a batch (kit.models_for).
        size = max(self.min_batch, min(self.max_batch, math.ceil(len(tasks) / (4 * self.jobs))))
        batches = []
        for group in by_circ.values():
            n = math.ceil(len(group) / size)
            step = math.ceil(len(group) / n)
            batches += [group[i:i + step] for i in range(0, len(group), step)]
        return sorted(batches, key=len, reverse=True)

    def _run_batch(self, batch: list[Task], left: list | None = None) -> dict:
        circ = batch[0].circ
        text = circ.deck_text([t.body(str(i)) for i, t in enumerate(batch)])
        label = f"{circ.cell} ({len(batch)} points, first: {batch[0].label})"
        if self.gate is not None:
            self.gate.acquire(left)
            left[0] -= 1
        try:
            t0 = time.monotonic()
            out = ngspice.run(text, label, timeout=120 + 30 * len(batch))
            share = (time.monotonic() - t0) / len(batch)
        finally:
            if self.gate is not None:
                self.gate.release()
        for fields in out.values():
            fields[COST] = share       # ngspice process seconds, model loading included, kept with the result
        return out

    def run(self, tasks: list[Task], title: str = "ngspice") -> list[dict]:
        """Results in task order; each a dict of the PT line's fields (None = not measurable)."""
        t0 = time.monotonic()
        try:
            return self._run(tasks, title)
        finally:
            self.waited += time.monotonic() - t0

    def _run(self, tasks: list[Task], title: str) -> list[dict]:
        results: dict[str, dict] = {}
        todo: list[Task] = []
        seen = set()
        for t in tasks:
            self.used.add(t.key)
            self.owner[t.key] = t.circ.cell
            hit = self.cache.get(t.key)
            if hit is not None:
                results[t.key] = hit
                if COST in hit:
                    self.cost[t.key] = hit[COST]
            elif t.key not in seen:
                seen.add(t.key)
                todo.append(t)
        if todo:
            prog = Progress(f"{self.tag}: {title}" if self.tag else title, len(todo), self.progress)
            batches = self._batches(todo)
            with ThreadPoolExecutor(max_workers=self.jobs) as pool:
                left = [len(batches)]          # batches of this call not yet started (the gate's priority)
                futures = {pool.submit(self._run_batch, b, left): b for b in batches}
                self.processes += len(batches)
                try:
                    for fut in as_completed(futures):
                        batch = futures[fut]
                        parsed = fut.result()
                        fresh = {}
                        for i, t in enumerate(batch):
                            if str(i) not in parsed:
                                raise PiecegridError(f"ngspice printed no result for {t.label}")
                            fresh[t.key] = parsed[str(i)]
                            if COST in fresh[t.key]:
                                self.cost[t.key] = fresh[t.key][COST]
                        self.cache.put_many(fresh)
                        results.update(fresh)
                        self.fresh.update(fresh)
                        self.simulated += len(batch)
                        self.simulated_seconds += sum(f.get(COST, 0.0) for f in fresh.values())
                        prog.advance(len(batch))
                except BaseException:
                    for f in futures:
                        f.cancel()
                    raise
        return [results[t.key] for t in tasks]
