"""The result cache shared by sets that run at once, and by another process holding the file."""

from __future__ import annotations

import sqlite3
import threading

import pytest

from piecegrid import cache as cache_mod
from piecegrid.cache import Cache
from piecegrid.errors import PiecegridError


def _holder(path):
    """Another process's connection to the file (its own, as a second piecegrid run would have), WAL mode."""
    db = sqlite3.connect(str(path), timeout=0, isolation_level=None, check_same_thread=False)
    db.execute("PRAGMA journal_mode=WAL")
    db.execute("CREATE TABLE IF NOT EXISTS result (key TEXT PRIMARY KEY, value TEXT NOT NULL)")
    return db


def test_sets_at_once_share_the_file_and_every_result_arrives(tmp_path):
    """Six 'sets' in threads, each opening the cache while the others write: no 'database is locked',
    every set's results there afterwards (read through a fresh Cache and a fresh connection)."""
    path = tmp_path / "results.sqlite"
    start = threading.Barrier(6)
    errors = []

    def one_set(n):
        try:
            start.wait()
            c = Cache(path)
            for batch in range(20):
                c.put_many({f"set{n}-{batch}-{i}": {"v": [n, batch, i]} for i in range(25)})
                assert c.get(f"set{n}-{batch}-0") == {"v": [n, batch, 0]}
            c.close()
        except BaseException as exc:          # reported below, with the set
            errors.append((n, exc))
    threads = [threading.Thread(target=one_set, args=(n,)) for n in range(6)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert not errors, errors
    db = sqlite3.connect(str(path))
    assert db.execute("SELECT COUNT(*) FROM result").fetchone()[0] == 6 * 20 * 25
    db.close()
    fresh = Cache(path)
    assert fresh.get("set5-19-24") == {"v": [5, 19, 24]}
    fresh.close()


def test_opening_while_another_process_holds_a_long_write(tmp_path, monkeypatch):
    """The case that crashed the study: the file is opened while another connection holds a write. The open
    and the write wait (by count) until the holder commits; the holder's and our results both arrive."""
    monkeypatch.setattr(cache_mod, "BUSY_PAUSE", 0.01)
    path = tmp_path / "results.sqlite"
    holder = _holder(path)
    holder.execute("BEGIN IMMEDIATE")
    holder.execute("INSERT INTO result VALUES ('theirs', '{\"v\": 1}')")
    tried = threading.Event()
    real_retry = cache_mod._retry
    tries_seen = []

    def counting_retry(fn, what, p, tries=None):
        def wrapped():
            tries_seen.append(what)
            if len(tries_seen) > 3:
                tried.set()
            return fn()
        return real_retry(wrapped, what, p, tries)
    monkeypatch.setattr(cache_mod, "_retry", counting_retry)
    done, errors = threading.Event(), []

    def ours():
        try:
            c = Cache(path)
            c.put_many({"ours": {"v": 2}})
            c.close()
        except BaseException as exc:
            errors.append(exc)
        done.set()
    t = threading.Thread(target=ours)
    t.start()
    assert tried.wait(timeout=60), "the cache never retried"      # the write is being held up
    assert not done.is_set()
    holder.execute("COMMIT")
    t.join(timeout=120)
    assert done.is_set() and not errors, errors
    rows = dict(holder.execute("SELECT key, value FROM result").fetchall())
    assert set(rows) == {"theirs", "ours"}
    holder.close()


def test_a_lock_held_past_the_count_is_one_error_naming_the_file(tmp_path, monkeypatch):
    monkeypatch.setattr(cache_mod, "BUSY_PAUSE", 0.0)
    path = tmp_path / "results.sqlite"
    holder = _holder(path)
    c = Cache(path, tries=5)
    holder.execute("BEGIN IMMEDIATE")
    with pytest.raises(PiecegridError) as exc:
        c.put_many({"k": {"v": 1}})
    msg = str(exc.value)
    assert str(path) in msg and "after 5 tries" in msg and "\n" not in msg
    holder.execute("ROLLBACK")
    c.put_many({"k": {"v": 1}})                 # the lock gone, the same cache writes
    assert Cache(path).get("k") == {"v": 1}
    holder.close()
    c.close()


def test_a_garbled_cache_file_is_one_error_naming_it(tmp_path):
    path = tmp_path / "results.sqlite"
    path.write_bytes(b"this is not a database\0" * 100)
    with pytest.raises(PiecegridError, match="results.sqlite"):
        Cache(path)
