"""Where the IHP SG13G2 kit lives and how its tools are started.

Owns: the kit root ($PDK_ROOT/ihp-sg13g2), the environment every kit tool runs in
(PDK=ihp-sg13g2 overrides the machine's sky130A), the Python that runs the kit's KLayout
scripts ($PYTHON_EXE), and one subprocess helper that logs a tool run and turns a missing
program or a timeout into a one-line SiloopError. Kit files are read where they lie; none
is copied into the repository.
"""

from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from siloop.errors import SiloopError

KIT_NAME = "ihp-sg13g2"


def pdk_root() -> Path:
    """$PDK_ROOT as a Path; SiloopError if it is unset."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SiloopError("PDK_ROOT is not set; point it at the folder holding ihp-sg13g2")
    return Path(root)


def kit_root() -> Path:
    """$PDK_ROOT/ihp-sg13g2; SiloopError if the kit is not there."""
    root = pdk_root() / KIT_NAME
    if not (root / "libs.tech").is_dir():
        raise SiloopError(f"IHP SG13G2 kit not found at {root} (expected {root}/libs.tech)")
    return root


def kit_file(*parts: str) -> Path:
    """A file inside the kit, e.g. kit_file('libs.tech', 'netgen', 'ihp-sg13g2_setup.tcl')."""
    path = kit_root().joinpath(*parts)
    if not path.exists():
        raise SiloopError(f"kit file missing: {path}")
    return path


def tool_env() -> dict[str, str]:
    """A copy of os.environ with PDK=ihp-sg13g2 (the machine sets PDK=sky130A)."""
    env = dict(os.environ)
    env["PDK"] = KIT_NAME
    env["PDK_ROOT"] = str(pdk_root())
    return env


def python_exe() -> str:
    """The Python with klayout that runs the kit's run_drc.py / run_lvs.py ($PYTHON_EXE)."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise SiloopError("PYTHON_EXE is not set; it must name a Python with the klayout module")
    return exe


def run_tool(cmd: list[str], cwd: Path, log: Path, timeout: float = 1800) -> subprocess.CompletedProcess:
    """Run ``cmd`` in ``cwd`` with tool_env(); stdout+stderr go to ``log``.

    The exit code is returned, not judged: several kit tools exit 0 on failure, so each
    runner reads its own verdict. A missing program or a timeout raises SiloopError.
    """
    if shutil.which(cmd[0]) is None and not Path(cmd[0]).is_file():
        raise SiloopError(f"program not found: {cmd[0]}")
    cwd.mkdir(parents=True, exist_ok=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        proc = subprocess.run(cmd, cwd=cwd, env=tool_env(), stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        log.write_text(exc.stdout.decode(errors="replace") if isinstance(exc.stdout, bytes) else (exc.stdout or ""))
        raise SiloopError(f"{Path(cmd[0]).name} timed out after {timeout:.0f} s (log: {log})") from None
    log.write_text(proc.stdout)
    return proc


def read_kit_text(path: Path, what: str = "kit file") -> str:
    """Text of a kit file, or a one-line SiloopError naming it (`what`: e.g. "deck file")."""
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SiloopError(f"{what} missing: {path}") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise SiloopError(f"cannot read {what} {path}: {exc}") from None
