"""The checks a damage must trip, cheapest first, each cached by the hash of what it reads.

ring (the divider state graph, `siloop ring`), deck (our hardening deck, ~2 s), kit_lvs (~5 s),
netgen (Magic extraction + Netgen, ~5 s), kit_drc (~15 s). A check answers True (it fails on this
input: the damage is caught), False (it passes) or None (it does not apply to this kind of input).
"""

from __future__ import annotations

import hashlib
import json
import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

from siloop.build import BUILD
from siloop.fsio import write_atomic

CACHE = BUILD / "damage" / "cache"
ORDER = ("ring", "deck", "kit_lvs", "netgen", "kit_drc")


@dataclass
class Case:
    """One input to check: a GDS (+ CDL) of a cell, or a divider definition."""

    name: str                       # top cell or divider key
    work: Path
    gds: Path | None = None
    cdl: Path | None = None
    devices: bool = True            # the reference circuit has transistors
    pairs: tuple = ()               # storage pairs for the deck
    divider: object | None = None


@dataclass
class Verdict:
    check: str
    caught: bool | None
    detail: str = ""
    extra: dict = field(default_factory=dict)


def _key(check: str, c: Case) -> str:
    from siloop.verify.hardening import DECK
    h = hashlib.sha256(check.encode())
    for p in (c.gds, c.cdl, DECK if check == "deck" else None):
        if p is not None:
            h.update(Path(p).read_bytes())
    h.update(repr((c.name, c.pairs, c.devices, c.divider)).encode())
    return h.hexdigest()[:20]


def _ring(c: Case) -> Verdict:
    if c.divider is None:
        return Verdict("ring", None)
    from siloop.ring import check
    _, problems = check(c.divider)
    return Verdict("ring", bool(problems), "; ".join(problems)[:200])


def _deck(c: Case) -> Verdict:
    if c.gds is None:
        return Verdict("deck", None)
    from siloop.verify.hardening import run_hardening
    r = run_hardening(c.gds, c.name, c.work / "deck", pairs=list(c.pairs))
    return Verdict("deck", r.total > 0, ", ".join(f"{k} {v}" for k, v in r.counts.items()), r.counts)


def _kit_lvs(c: Case) -> Verdict:
    if c.gds is None or c.cdl is None:
        return Verdict("kit_lvs", None)
    from siloop.verify.lvs import run_lvs
    r = run_lvs(c.gds, c.cdl, c.name, c.work / "lvs")
    if c.devices:
        return Verdict("kit_lvs", not r.matched, r.reason)
    # The kit LVS writes no circuit for a cell without devices and always says FAIL; what it shows
    # is whether any device was extracted (tests/test_cells_kit.py does the same).
    cir = next(iter((c.work / "lvs").rglob("*_extracted.cir")), None)
    n = sum(1 for ln in cir.read_text().splitlines() if re.match(r"^\s*M", ln)) if cir else 0
    return Verdict("kit_lvs", n > 0, f"{n} device(s) extracted from a cell that has none")


def _netgen(c: Case) -> Verdict:
    if c.gds is None or c.cdl is None:
        return Verdict("netgen", None)
    from siloop.verify.extract import magic_extract
    from siloop.verify.netgen_cell import netgen_compare
    ext = magic_extract(c.gds, c.name, c.work / "netgen", rc=False, caps=False)
    ok, report = netgen_compare(ext, c.cdl.read_text(), c.name, c.work / "netgen")
    return Verdict("netgen", not ok, "circuits differ" if not ok else "match")


def _kit_drc(c: Case) -> Verdict:
    if c.gds is None:
        return Verdict("kit_drc", None)
    from siloop.verify.drc import run_drc
    r = run_drc(c.gds, c.name, c.work / "drc")
    return Verdict("kit_drc", r.total > 0, ", ".join(f"{k} {v}" for k, v in r.counts.items())[:200], r.counts)


_LOCKS: dict[str, threading.Lock] = {}
_LOCKS_GUARD = threading.Lock()

RUN = {"ring": _ring, "deck": _deck, "kit_lvs": _kit_lvs, "netgen": _netgen, "kit_drc": _kit_drc}


def run_check(check: str, c: Case) -> Verdict:
    """Run one check (or read its cached verdict for identical inputs)."""
    key = _key(check, c)
    cached = CACHE / f"{key}.json"
    with _LOCKS_GUARD:
        lock = _LOCKS.setdefault(key, threading.Lock())
    with lock:       # one run per input: parallel damages of one cell share its undamaged baseline
        if cached.is_file():
            d = json.loads(cached.read_text())
            return Verdict(check, d["caught"], d["detail"], d.get("extra", {}))
        v = RUN[check](c)
        write_atomic(cached, json.dumps({"caught": v.caught, "detail": v.detail, "extra": v.extra}))
        return v
