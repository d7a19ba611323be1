"""Job control: an interrupted run keeps every finished batch; files are never half-written."""

from pathlib import Path

import pytest

from piecegrid.cache import Cache
from piecegrid.liberty.writer import write_atomic
from piecegrid.runner import Runner, Task
from piecegrid.spice.deck import Circuit


def circ():
    return Circuit("cell", ("A", "Y"), ("A",), ("Y",), Path("x.sp"), "tt", Path("m"), "tt", 1.8, 25.0)


def tasks(n):
    c = circ()
    return [Task(c, f"key{i}", lambda i_: "", f"point {i}") for i in range(n)]


class Boom(Exception):
    pass


def test_an_interrupted_run_keeps_finished_batches_and_resumes(tmp_path, monkeypatch):
    cache = Cache(tmp_path / "c.sqlite")
    calls = []

    def run_batch(batch, *_):
        calls.append(len(batch))
        if len(calls) == 3:
            raise Boom("killed mid-run")
        return {str(i): {"v": float(t.key[3:])} for i, t in enumerate(batch)}

    monkeypatch.setattr(Runner, "_run_batch", staticmethod(run_batch))
    r = Runner(cache, jobs=1, progress=False, max_batch=4)
    with pytest.raises(Boom):
        r.run(tasks(16))
    done = [k for k in (f"key{i}" for i in range(16)) if Cache(tmp_path / "c.sqlite").get(k) is not None]
    assert len(done) == 8                      # the two batches that finished, nothing of the third

    calls.clear()
    r2 = Runner(Cache(tmp_path / "c.sqlite"), jobs=1, progress=False, max_batch=4)
    out = r2.run(tasks(16))
    assert [o["v"] for o in out] == [float(i) for i in range(16)]
    assert r2.simulated == 8 and sum(calls) == 8     # only what was missing ran again


def test_a_missing_result_names_the_point(tmp_path, monkeypatch):
    monkeypatch.setattr(Runner, "_run_batch", staticmethod(lambda batch, *_: {"0": {"v": 1.0}}))
    r = Runner(Cache(None), jobs=1, progress=False, max_batch=4)
    with pytest.raises(Exception, match="no result for point 1"):
        r.run(tasks(2))


def test_atomic_write_leaves_the_old_file_on_failure(tmp_path, monkeypatch):
    import os
    target = tmp_path / "lib.lib"
    target.write_text("old\n")

    def killed(src, dst):
        raise Boom("interrupted before the rename")

    monkeypatch.setattr(os, "replace", killed)
    with pytest.raises(Boom):
        write_atomic(target, "new\n" * 1000)
    monkeypatch.undo()
    assert target.read_text() == "old\n"
    assert [p.name for p in tmp_path.iterdir()] == ["lib.lib"]      # no temp file left behind
    write_atomic(target, "new\n")
    assert target.read_text() == "new\n"


def test_the_shared_gate_hands_a_free_slot_to_the_run_closest_to_done():
    """Two sets at once, one slot: a set whose round has 1 batch left goes before one with 500 queued, in
    whatever order they asked; and never more than the slots run at once."""
    import threading
    from piecegrid.runner import Gate
    gate = Gate(1)
    gate.acquire([1])                                  # the slot is busy
    order, started = [], []

    def wait(name, left):
        started.append(name)
        gate.acquire(left)
        order.append(name)
        gate.release()
    big = threading.Thread(target=wait, args=("tables", [500]))
    big.start()
    while len(started) < 1:
        pass
    small = threading.Thread(target=wait, args=("certification round", [1]))
    small.start()
    while len(gate._waiting) < 2:                      # both queued behind the busy slot
        threading.Event().wait(0.001)
    gate.release()
    big.join(5)
    small.join(5)
    assert order == ["certification round", "tables"]
    assert gate._free == 1 and not gate._waiting
