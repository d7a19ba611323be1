"""Deliberate test bugs for tests/test_minmax.py: a patch (tests/minmax/<name>.patch) applied with `git apply` to a
COPY of one module of piecegrid, the copy imported under a name of its own. The product is never patched and holds
no switch for them. A patch that no longer applies fails the test that asked for it."""

from __future__ import annotations

import importlib
import importlib.util
import os
import shutil
import subprocess
import sys
import uuid
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parent
PATCHES = HERE / "minmax"
HEAD = "deliberate test bug"


def patch_file(name: str, folder: Path = PATCHES) -> Path:
    p = folder / f"{name}.patch"
    text = p.read_text()
    if not text.lower().startswith(HEAD):
        raise AssertionError(f"{p}: its first line must say it is a {HEAD}")
    return p


def mutant(module: str, name: str, tmp: Path, folder: Path = PATCHES):
    """The module `module` (e.g. piecegrid.certify) with tests/minmax/<name>.patch applied to a copy in `tmp`,
    imported as <module>__minmax_<name>_<random> (so relative imports still resolve inside piecegrid)."""
    patch = patch_file(name, folder)
    src = Path(importlib.import_module(module).__file__).resolve()
    rel = src.relative_to(REPO)
    copy = tmp / rel
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(src, copy)
    if shutil.which("git") is None:
        raise AssertionError("git is not on PATH: the deliberate test bug cannot be applied")
    # outside any repository: git apply patches the files under cwd (a ceiling keeps it from finding one above)
    env = {**os.environ, "GIT_CEILING_DIRECTORIES": str(Path(tmp).resolve().parent)}
    r = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=tmp, capture_output=True, text=True, env=env)
    if r.returncode != 0:
        raise AssertionError(f"{patch.name} no longer applies to {rel}: {r.stderr.strip()}")
    if copy.read_text() == src.read_text():
        raise AssertionError(f"{patch.name} changed nothing in {rel}")
    full = f"{module}__minmax_{name}_{uuid.uuid4().hex[:8]}"
    spec = importlib.util.spec_from_file_location(full, copy)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[full] = mod            # dataclasses look their module up while the class is made
    spec.loader.exec_module(mod)
    return mod
