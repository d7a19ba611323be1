"""SIGINT and SIGTERM end a run the same way: child tools stopped, temporary folders removed.

Every tool piecegrid starts (ngspice, sta, yosys) goes through `run`, which keeps the
child in a registry. The command line installs `handling()`: on either signal every
registered child is terminated at once (worker threads then see their process end and
remove their temporary folders), no new child is started, and the main thread gets an
`Interrupted` exception, so the command prints one line. Finished batches are cached.
"""

from __future__ import annotations

import contextlib
import signal
import subprocess
import threading

_lock = threading.Lock()
_live: set[subprocess.Popen] = set()
_stopping = False


class Interrupted(BaseException):
    """Raised in the main thread on SIGINT or SIGTERM (a BaseException, like KeyboardInterrupt)."""

    def __init__(self, signum: int):
        super().__init__(signal.Signals(signum).name)
        self.signum = signum


def _kill(proc: subprocess.Popen) -> None:
    with contextlib.suppress(ProcessLookupError, OSError):
        proc.terminate()


def stop_children() -> None:
    """Terminate every registered child; children started afterwards are terminated at once."""
    global _stopping
    with _lock:
        _stopping = True
        procs = list(_live)
    for p in procs:
        _kill(p)


def run(args: list[str], timeout: float, **kwargs) -> subprocess.CompletedProcess:
    """subprocess.run(args, capture_output=True, text=True, stdin=DEVNULL, timeout=...), registered."""
    with subprocess.Popen(args, stdout=subprocess.PIPE, stderr=subprocess.PIPE, stdin=subprocess.DEVNULL,
                          text=True, **kwargs) as proc:
        with _lock:
            _live.add(proc)
            stopping = _stopping
        try:
            if stopping:           # a signal came while this child was being started
                _kill(proc)
            try:
                out, err = proc.communicate(timeout=timeout)
            except subprocess.TimeoutExpired:
                proc.kill()
                proc.communicate()
                raise
        finally:
            with _lock:
                _live.discard(proc)
    return subprocess.CompletedProcess(args, proc.returncode, out, err)


def _handler(signum, frame):
    stop_children()
    raise Interrupted(signum)


@contextlib.contextmanager
def handling():
    """Within: SIGINT and SIGTERM stop the children and raise Interrupted (main thread only)."""
    global _stopping
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    _stopping = False
    old = {s: signal.signal(s, _handler) for s in (signal.SIGINT, signal.SIGTERM)}
    try:
        yield
    finally:
        for s, h in old.items():
            signal.signal(s, h)
