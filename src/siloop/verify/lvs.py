"""Kit KLayout LVS (run_lvs.py) of one cell against a CDL netlist.

run_lvs.py exits 0 even on a mismatch, so the verdict is read from its log:
"Congratulations! Netlists match." / "Outcome ... PASS (netlists match)" on success,
"ERROR : Netlists don't match" / "Status | FAIL" otherwise.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from siloop.errors import SiloopError
from siloop.kit import kit_file, python_exe, run_tool


@dataclass
class LvsResult:
    """Verdict of one LVS run and a one-line reason."""

    matched: bool
    reason: str
    log: Path | None = None
    lvsdb: Path | None = None


def _verdict(text: str) -> tuple[bool, str]:
    outcome = re.search(r"Outcome\s*\|\s*(.*?)\s*\|", text)
    errors = re.findall(r"ERROR\s*:\s*(.+)", text)
    if "Netlists match" in text and not re.search(r"Status\s*\|\s*FAIL", text):
        return True, outcome.group(1) if outcome else "Netlists match"
    if outcome or errors:
        parts = [outcome.group(1)] if outcome else []
        parts += [e.strip() for e in errors[:1]]
        return False, "; ".join(dict.fromkeys(parts))
    raise SiloopError("LVS log has no verdict")


def run_lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path,
            extra_args: list[str] | None = None, timeout: float = 3600) -> LvsResult:
    """Run the kit LVS of ``topcell`` in ``gds`` against ``cdl``; logs go into ``run_dir``."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    for f in (gds, cdl):
        if not f.is_file():
            raise SiloopError(f"LVS: input not found: {f}")
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in [*run_dir.glob("*.log"), *run_dir.glob("*.lvsdb")]:
        old.unlink()
    script = kit_file("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    cmd = [python_exe(), str(script), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={topcell}", f"--run_dir={run_dir}", *(extra_args or [])]
    log = run_dir / "siloop_lvs.out"
    proc = run_tool(cmd, cwd=run_dir, log=log, timeout=timeout)
    text = proc.stdout + "".join(p.read_text(errors="replace") for p in run_dir.glob("*.log"))
    try:
        matched, reason = _verdict(text)
    except SiloopError:
        raise SiloopError(f"LVS of {topcell} gave no verdict (exit {proc.returncode}; log: {log})") from None
    lvsdb = next(iter(sorted(run_dir.glob("*.lvsdb"))), None)
    return LvsResult(matched=matched, reason=reason, log=log, lvsdb=lvsdb)
