"""Kit KLayout DRC (run_drc.py) of one cell, with per-rule violation counts from the .lyrdb.

The extra deck always stays on (never --disable_extra_rules). Density rules are chip-level:
``density=False`` passes --no_density for cell runs; ``density=True`` runs them (filled chips).
Its threads (``--density_thr``, which sets every deck's) are the cores this process may use,
unless given.
"""

from __future__ import annotations

import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from siloop.cores import pool_size
from siloop.errors import SiloopError
from siloop.kit import kit_file, python_exe, run_tool


@dataclass
class DrcResult:
    """Outcome of one DRC run: total violations and a rule -> count map."""

    total: int
    counts: dict[str, int] = field(default_factory=dict)
    lyrdb: Path | None = None
    log: Path | None = None
    notes: tuple[str, ...] = ()         # a deck's own lines on its items (our hardening deck: STOR.c)
    sites: int = 0                      # our hardening deck: the placements given storage pairs

    @property
    def clean(self) -> bool:
        return self.total == 0


def parse_lyrdb(path: Path) -> dict[str, int]:
    """Count the items of a KLayout report database per category (rule name)."""
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise SiloopError(f"cannot parse DRC report {path}: {exc}") from None
    counts: Counter[str] = Counter()
    items = root.find("items")
    for item in items if items is not None else []:
        cat = (item.findtext("category") or "?").strip().strip("'")
        counts[cat] += 1
    return dict(sorted(counts.items()))


def run_drc(gds: Path, topcell: str, run_dir: Path, density: bool = False,
            extra_args: list[str] | None = None, timeout: float = 3600) -> DrcResult:
    """Run the kit DRC on ``topcell`` of ``gds``; results and logs go into ``run_dir``."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise SiloopError(f"DRC: GDS not found: {gds}")
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    script = kit_file("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    cmd = [python_exe(), str(script), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}"]
    if not density:
        cmd.append("--no_density")
    cmd += extra_args or []
    if not any(a.startswith("--density_thr") for a in cmd):
        cmd.append(f"--density_thr={pool_size()}")     # the kit's default is every core of the host
    log = run_dir / "siloop_drc.log"
    proc = run_tool(cmd, cwd=run_dir, log=log, timeout=timeout)
    reports = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if proc.returncode not in (0, 1) or not reports:
        raise SiloopError(f"DRC of {topcell} did not finish (exit {proc.returncode}, no report; log: {log})")
    counts: Counter[str] = Counter()
    for rep in reports:
        counts.update(parse_lyrdb(rep))
    return DrcResult(total=sum(counts.values()), counts=dict(sorted(counts.items())),
                     lyrdb=reports[0], log=log)
