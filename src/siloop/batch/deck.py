"""Our hardening deck (tech/klayout/siloop_hardening.drc) on a batch, one verdict per member.

The deck runs flat on the whole batch with the storage pairs of every member; its markers are
attributed by position (``markers.attribute``). Each member's witness is an n+ Activ square
outside any tap ring, which RING.a must report.
"""

from __future__ import annotations

from pathlib import Path

from siloop.verify.hardening import run_hardening

from .layout import Manifest
from .markers import verdicts as marker_verdicts
from .verdict import MemberVerdict

WITNESS_RULE = "RING.a"


def verdicts(report: Path, man: Manifest) -> dict[str, MemberVerdict]:
    return marker_verdicts(report, man, "deck", WITNESS_RULE)


def run(man: Manifest, batch_dir: Path, pairs: list[tuple[str, str]]) -> dict[str, MemberVerdict]:
    r = run_hardening(Path(batch_dir) / man.gds, man.top, Path(batch_dir) / "deck", pairs=sorted(set(pairs)),
                      timeout=3600)
    return verdicts(r.lyrdb, man)
