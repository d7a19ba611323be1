"""What made a report: the command, the commit and the date, written by the code into the report's first lines.

A markdown report opens with one HTML comment line,

    <!-- piecegrid run: command `make study`; commit 42fd596 (with uncommitted changes); date 2026-12-17T18:02Z -->

and a JSON record carries the same as {"run": {"command": ..., "commit": ..., "dirty": ..., "date": ...}}.
`piecegrid unmet` reads them back (piecegrid/unmet.py): a report older than a change that moves its numbers
is listed as stale.
"""

from __future__ import annotations

import datetime as _dt
import os
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .errors import PiecegridError

REPO = Path(__file__).resolve().parent.parent
HEAD_RE = re.compile(r"^<!-- piecegrid run: command `(?P<command>[^`]+)`; commit (?P<commit>[0-9a-f]{7,40}|none)"
                     r"(?P<dirty> \(with uncommitted changes\))?; date (?P<date>\d{4}-\d\d-\d\dT\d\d:\d\dZ) -->$")


@dataclass(frozen=True)
class Run:
    command: str
    commit: str            # short hash of HEAD, or "none" outside a git checkout
    dirty: bool            # the working tree held uncommitted changes to tracked files
    date: str              # UTC, minutes: 2026-12-17T18:02Z

    def header(self) -> str:
        return (f"<!-- piecegrid run: command `{self.command}`; commit {self.commit}"
                f"{' (with uncommitted changes)' if self.dirty else ''}; date {self.date} -->")

    def record(self) -> dict:
        return {"command": self.command, "commit": self.commit, "dirty": self.dirty, "date": self.date}

    def label(self) -> str:
        return f"`{self.command}` at {self.commit}{'+' if self.dirty else ''}, {self.date}"


def _git(*args: str) -> str | None:
    try:
        r = subprocess.run(["git", "-C", str(REPO), *args], capture_output=True, text=True, check=False)
    except OSError:
        return None
    return r.stdout.strip() if r.returncode == 0 else None


def this_run(command: str | None = None) -> Run:
    """The run now in progress: the command line as typed (or as given), HEAD, and the time."""
    if command is None:
        program = "piecegrid" if Path(sys.argv[0]).name == "piecegrid" else f"python -m {_module_name()}"
        command = os.environ.get("PIECEGRID_COMMAND") or " ".join([program] + [shlex.quote(a) for a in sys.argv[1:]])
    commit = _git("rev-parse", "--short=7", "HEAD") or "none"
    dirty = bool(_git("status", "--porcelain", "--untracked-files=no")) if commit != "none" else False
    date = _dt.datetime.now(_dt.timezone.utc).strftime("%Y-%m-%dT%H:%MZ")
    return Run(" ".join(command.split()), commit, dirty, date)


def _module_name() -> str:
    main = sys.modules.get("__main__")
    spec = getattr(main, "__spec__", None)
    return spec.name.removesuffix(".__main__") if spec is not None else Path(sys.argv[0]).stem


def with_header(text: str, run: Run) -> str:
    """The report text, its first line naming the run that made it."""
    return run.header() + "\n" + text


def read_header(path: Path) -> Run:
    """The run a markdown report names in its first line; an error naming the file if it names none."""
    try:
        first = Path(path).read_text(errors="strict").split("\n", 1)[0]
    except (OSError, UnicodeDecodeError) as exc:
        raise PiecegridError(f"{path}:1: cannot read the report ({exc})") from None
    m = HEAD_RE.match(first)
    if not m:
        raise PiecegridError(f"{path}:1: the first line names no run (want '<!-- piecegrid run: command `...`; "
                             f"commit ...; date ... -->')")
    return Run(m["command"], m["commit"], bool(m["dirty"]), m["date"])


def from_record(d, where: str) -> Run:
    """A JSON record's "run" object, checked."""
    if not isinstance(d, dict) or not all(isinstance(d.get(k), str) for k in ("command", "commit", "date")) \
            or not isinstance(d.get("dirty"), bool):
        raise PiecegridError(f"{where}: 'run' wants command, commit, date (strings) and dirty (true/false)")
    if not re.fullmatch(r"\d{4}-\d\d-\d\dT\d\d:\d\dZ", d["date"]):
        raise PiecegridError(f"{where}: run date '{d['date']}' is not YYYY-MM-DDTHH:MMZ")
    return Run(d["command"], d["commit"], d["dirty"], d["date"])
