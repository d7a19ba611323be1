"""A result cache keyed by netlist, deck and point, so an interrupted run resumes and a rerun is free.

SQLite: each finished ngspice batch is committed in one transaction, so a kill
leaves either the whole batch or none of it. Only the main process writes.

Every Cache of one file in a process shares one connection and one lock: the study's sets run at once in
threads, and separate connections there made a set that opened the file while another wrote fail with
"database is locked" (SQLite takes no busy wait for `PRAGMA journal_mode`). Another process holding the
file (a second piecegrid run on the same --cache) is waited for by count: BUSY_TRIES tries, BUSY_PAUSE
apart, then one error naming the file.
"""

from __future__ import annotations

import hashlib
import json
import sqlite3
import threading
import time
from pathlib import Path

from .errors import PiecegridError

BUSY_TRIES = 600          # tries of an operation the file's lock holds up, before giving up
BUSY_PAUSE = 0.1          # s between two tries (a pause, not a limit: the limit is the count)


def default_folder() -> Path:
    """The result cache of this checkout, wherever a command is run from: <checkout>/build/cache, the checkout
    found from the package's own location (pyproject.toml beside the package). A package installed outside a
    checkout uses the user's cache folder ($XDG_CACHE_HOME/piecegrid, else ~/.cache/piecegrid)."""
    import os
    checkout = Path(__file__).resolve().parent.parent
    if (checkout / "pyproject.toml").is_file():
        return checkout / "build" / "cache"
    return Path(os.environ.get("XDG_CACHE_HOME") or Path.home() / ".cache") / "piecegrid"


def key(*parts) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(json.dumps(p, sort_keys=True, default=str).encode())
        h.update(b"\0")
    return h.hexdigest()


def _busy(exc: sqlite3.DatabaseError) -> bool:
    text = str(exc).lower()
    return "locked" in text or "busy" in text


def _retry(fn, what: str, path: Path, tries: int | None = None):
    """fn() again while another connection holds the file's lock, at most `tries` times."""
    tries = BUSY_TRIES if tries is None else tries
    for n in range(tries):
        try:
            return fn()
        except sqlite3.DatabaseError as exc:
            if not (isinstance(exc, sqlite3.OperationalError) and _busy(exc)):
                raise PiecegridError(f"cache {path}: {what}: {exc}") from None
            if n == tries - 1:
                raise PiecegridError(f"cache {path}: {what}: still locked by another process after "
                                     f"{tries} tries") from None
            time.sleep(BUSY_PAUSE)


class _Shared:
    """One connection to one file, for every Cache of it in this process."""

    def __init__(self, path: Path, tries: int | None):
        self.path = path
        self.lock = threading.Lock()
        self.users = 0
        # timeout=0: SQLite's own busy wait is in seconds; the waits here are counted (_retry)
        self.db = sqlite3.connect(str(path), timeout=0, check_same_thread=False, isolation_level=None)

        def setup():
            mode = self.db.execute("PRAGMA journal_mode").fetchone()[0]
            if mode.lower() != "wal":
                self.db.execute("PRAGMA journal_mode=WAL")
            self.db.execute("CREATE TABLE IF NOT EXISTS result (key TEXT PRIMARY KEY, value TEXT NOT NULL)")
        try:
            _retry(setup, "open", path, tries)
        except BaseException:
            self.db.close()
            raise


_SHARED: dict[str, _Shared] = {}
_REGISTRY = threading.Lock()


class Cache:
    def __init__(self, path: Path | None, tries: int | None = None):
        self.path = path
        self.tries = tries
        self._mem: dict[str, dict] = {}
        self._mem_lock = threading.Lock()
        self._shared: _Shared | None = None
        if path is not None:
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            name = str(path.resolve())
            with _REGISTRY:
                shared = _SHARED.get(name)
                if shared is None:
                    shared = _SHARED[name] = _Shared(path, tries)
                shared.users += 1
            self._shared = shared

    def get(self, k: str):
        with self._mem_lock:
            if k in self._mem:
                return self._mem[k]
        s = self._shared
        if s is None:
            return None
        with s.lock:
            row = _retry(lambda: s.db.execute("SELECT value FROM result WHERE key = ?", (k,)).fetchone(),
                         "read", s.path, self.tries)
        if row is None:
            return None
        value = json.loads(row[0])
        with self._mem_lock:
            self._mem[k] = value
        return value

    def put_many(self, items: dict[str, dict]) -> None:
        with self._mem_lock:
            self._mem.update(items)
        s = self._shared
        if s is None or not items:
            return
        rows = [(k, json.dumps(v)) for k, v in items.items()]

        def write():
            s.db.execute("BEGIN IMMEDIATE")
            try:
                s.db.executemany("INSERT OR REPLACE INTO result VALUES (?, ?)", rows)
            except BaseException:
                s.db.execute("ROLLBACK")
                raise
            s.db.execute("COMMIT")
        with s.lock:
            _retry(write, "write", s.path, self.tries)

    def close(self) -> None:
        s, self._shared = self._shared, None
        if s is None:
            return
        with _REGISTRY:
            s.users -= 1
            if s.users == 0:
                _SHARED.pop(str(Path(s.path).resolve()), None)
                with s.lock:
                    s.db.close()
