"""The kit DRC (``run_drc.py --no_density``, the extra deck on) on a batch, one verdict per member.

Markers are attributed by ``markers.attribute``; the witness of each member is a Metal5 bar
narrower than M5.a (see ``layout``). The run must have finished both decks it runs (the main
tables and the extra deck each log "completed"), else the batch gave no verdict.
"""

from __future__ import annotations

from pathlib import Path

from siloop.errors import SiloopError
from siloop.verify.drc import run_drc

from .layout import Manifest
from .markers import verdicts as marker_verdicts
from .verdict import MemberVerdict

WITNESS_RULE = "M5.a"
DECK_LOGS = ("main", "sg13g2_maximal")


def check_logs(run_dir: Path) -> None:
    """SiloopError unless each deck's own log says it completed."""
    for deck in DECK_LOGS:
        logs = sorted(Path(run_dir).glob(f"*_{deck}.log"))
        if not logs:
            raise SiloopError(f"kit DRC: no log of the {deck} deck in {run_dir}")
        if "completed in" not in logs[-1].read_text(errors="replace"):
            raise SiloopError(f"kit DRC: the {deck} deck did not complete ({logs[-1]})")


def verdicts(report: Path, man: Manifest) -> dict[str, MemberVerdict]:
    return marker_verdicts(report, man, "kit_drc", WITNESS_RULE)


def run(man: Manifest, batch_dir: Path) -> dict[str, MemberVerdict]:
    """Kit DRC of the batch GDS in ``batch_dir``; per-member verdicts."""
    run_dir = Path(batch_dir) / "kit_drc"
    for old in run_dir.glob("*.log"):
        old.unlink()
    r = run_drc(Path(batch_dir) / man.gds, man.top, run_dir)
    check_logs(run_dir)
    if r.lyrdb is None or not r.lyrdb.name.endswith("_full.lyrdb"):
        raise SiloopError(f"kit DRC of the batch wrote no merged report in {run_dir}")
    return verdicts(r.lyrdb, man)
