"""A result cache keyed by netlist, deck and point, so an interrupted run resumes and a rerun is free.

SQLite: each finished ngspice batch is committed in one transaction, so a kill
leaves either the whole batch or none of it. Only the main process writes.
"""

from __future__ import annotations

import hashlib
import json
import sqlite3
from pathlib import Path


def key(*parts) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(json.dumps(p, sort_keys=True, default=str).encode())
        h.update(b"\0")
    return h.hexdigest()


class Cache:
    def __init__(self, path: Path | None):
        self.path = path
        self._mem: dict[str, dict] = {}
        self._db = None
        if path is not None:
            path.parent.mkdir(parents=True, exist_ok=True)
            self._db = sqlite3.connect(str(path), timeout=60)
            self._db.execute("PRAGMA journal_mode=WAL")
            self._db.execute("CREATE TABLE IF NOT EXISTS result (key TEXT PRIMARY KEY, value TEXT NOT NULL)")
            self._db.commit()

    def get(self, k: str):
        if k in self._mem:
            return self._mem[k]
        if self._db is None:
            return None
        row = self._db.execute("SELECT value FROM result WHERE key = ?", (k,)).fetchone()
        if row is None:
            return None
        value = json.loads(row[0])
        self._mem[k] = value
        return value

    def put_many(self, items: dict[str, dict]) -> None:
        self._mem.update(items)
        if self._db is not None and items:
            with self._db:
                self._db.executemany("INSERT OR REPLACE INTO result VALUES (?, ?)",
                                     [(k, json.dumps(v)) for k, v in items.items()])

    def close(self) -> None:
        if self._db is not None:
            self._db.close()
            self._db = None
