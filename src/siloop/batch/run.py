"""Run the batched checks over one batch, in parallel, cached by the hash of their inputs.

``run_batch`` assembles the batch GDS (``layout.assemble``: members ``reach.longest_reach().gap``
apart), then runs the kit DRC on one worker and, beside it, the kit LVS, our deck and Magic +
Netgen one after another (each is one tool process; the kit DRC is the long one). The verdicts of
every member under every check are written to ``<work>/verdicts.json`` with the key of their
inputs (every member's GDS, CDL, ports and pairs, our deck, the batch code); a run with the same
key reads them back instead of running the tools again.
"""

from __future__ import annotations

import hashlib
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from siloop.errors import SiloopError
from siloop.fsio import write_atomic

from .layout import Manifest, assemble
from .members import Member, unique
from .verdict import MemberVerdict

CHECKS = ("kit_drc", "kit_lvs", "deck", "netgen")


@dataclass
class BatchResult:
    """Verdicts of one batch: ``verdicts[check][member]``; seconds of each check (wall)."""

    key: str
    manifest: Manifest
    verdicts: dict[str, dict[str, MemberVerdict]]
    seconds: dict[str, float] = field(default_factory=dict)
    work: Path | None = None

    def of(self, check: str, member: str) -> MemberVerdict | None:
        """The verdict of ``member`` under ``check`` (None: the check does not apply to it)."""
        return self.verdicts.get(check, {}).get(member)


def input_key(members: list[Member], checks: tuple[str, ...]) -> str:
    from siloop.verify.hardening import DECK
    h = hashlib.sha256(repr(checks).encode())
    verify = Path(__file__).parents[1] / "verify"
    for src in [*sorted(Path(__file__).parent.glob("*.py")),
                *(verify / f for f in ("drc.py", "lvs.py", "netgen.py", "netgen_cell.py", "hardening.py"))]:
        h.update(src.read_bytes())
    h.update(DECK.read_bytes())
    for m in members:
        h.update(repr((m.name, m.top, m.ports, m.devices, m.pairs)).encode())
        h.update(Path(m.gds).read_bytes())
        if m.cdl is not None:
            h.update(Path(m.cdl).read_bytes())
    return h.hexdigest()[:20]


def _say(quiet: bool, msg: str) -> None:
    if not quiet:
        print(msg, file=sys.stderr, flush=True)


def run_batch(members: list[Member], work: Path, top: str, checks: tuple[str, ...] = CHECKS,
              quiet: bool = False) -> BatchResult:
    """Every check of ``checks`` over ``members`` in one batch under ``work``."""
    from . import deck, drc, lvs, netgen
    from .reach import longest_reach
    members = unique(list(members))
    unknown = set(checks) - set(CHECKS)
    if unknown:
        raise SiloopError(f"unknown batch check(s): {', '.join(sorted(unknown))}")
    work = Path(work)
    key = input_key(members, checks)
    store = work / "verdicts.json"
    if store.is_file():
        try:
            d = json.loads(store.read_text())
        except ValueError:
            d = {}
        if d.get("key") == key:
            _say(quiet, f"batch {top}: {len(members)} members, verdicts of this input read from {store}")
            return BatchResult(key, Manifest.load(work / f"{top}.json"),
                               {c: {m: MemberVerdict.from_dict(v) for m, v in vs.items()}
                                for c, vs in d["verdicts"].items()}, d["seconds"], work)
    reach = longest_reach()
    t0 = time.perf_counter()
    man = assemble(members, work, top, reach.gap, f"{reach.rule} {reach.value:g} um")
    _say(quiet, f"batch {top}: {len(members)} members, {reach.gap:g} um apart (the kit deck's longest "
                f"reach: {reach.rule} {reach.value:g} um); assembled in {time.perf_counter() - t0:.1f} s")
    jobs = {
        "kit_drc": lambda: drc.run(man, work),
        "kit_lvs": lambda: lvs.run(man, members, work),
        "deck": lambda: deck.run(man, work, members),
        "netgen": lambda: netgen.run(man, members, work),
    }
    seconds: dict[str, float] = {}

    def timed(check):
        t = time.perf_counter()
        _say(quiet, f"batch {top}: {check} started")
        out = jobs[check]()
        seconds[check] = round(time.perf_counter() - t, 1)
        _say(quiet, f"batch {top}: {check} done in {seconds[check]:.0f} s")
        return out

    def rest():
        return {c: timed(c) for c in checks if c != "kit_drc"}

    with ThreadPoolExecutor(2) as ex:
        f_drc = ex.submit(timed, "kit_drc") if "kit_drc" in checks else None
        f_rest = ex.submit(rest)
        verdicts = f_rest.result()
        if f_drc is not None:
            verdicts["kit_drc"] = f_drc.result()
    write_atomic(store, json.dumps({"key": key, "seconds": seconds,
                                    "verdicts": {c: {m: v.as_dict() for m, v in vs.items()}
                                                 for c, vs in verdicts.items()}}, indent=0))
    return BatchResult(key, man, verdicts, seconds, work)
