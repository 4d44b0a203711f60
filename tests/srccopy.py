"""A copy of src/siloop with one deliberate test bug applied (a patch under tests/cases/), and a
way to run code from that copy rather than from the installed package."""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def copy_with(tmp_path: Path, patch: Path | None) -> Path:
    """``tmp_path/src`` holding a copy of src/siloop with ``patch`` applied (none: the plain copy);
    ``tmp_path/rules`` links to the repository's rule tables, which the package finds beside it.
    A patch that no longer applies fails the calling test."""
    src = tmp_path / "src"
    shutil.copytree(ROOT / "src" / "siloop", src / "siloop", ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "rules").symlink_to(ROOT / "rules")
    if patch is not None:
        p = subprocess.run(["git", "apply", "--unsafe-paths", str(patch)], cwd=tmp_path,
                           capture_output=True, text=True)
        assert p.returncode == 0, f"{patch.name} no longer applies to src/siloop: {p.stderr}"
    return src


def run_from(src: Path, code: str, *args: str, cwd: Path | None = None) -> subprocess.CompletedProcess:
    """``python -c code args...`` with the package under ``src`` first on the path (asserted: not the
    installed one; ``sys.argv[1]`` is ``src``, the caller's arguments follow)."""
    env = {**os.environ, "PYTHONPATH": str(src)}
    head = "import sys, siloop; assert siloop.__file__.startswith(sys.argv[1]), siloop.__file__\n"
    return subprocess.run([sys.executable, "-c", head + code, str(src), *args], capture_output=True, text=True,
                          env=env, cwd=cwd or src.parent)
