"""Our hardening deck (tech/klayout/siloop_hardening.drc) on a batch, one verdict per member.

The deck runs flat on the whole batch; its markers are attributed by position
(``markers.attribute``). It is given the storage pairs by cell name (``storage``): each member
with pairs is a cell of the batch named after the member (``layout.assemble`` keeps it one), and
each cell inside a member (an abutment array's cells) holds the pairs its catalogue cell declares,
so every placement must have each pair measured (STOR.c). Each member's witness is an n+ Activ
square outside any tap ring, which RING.a must report.
"""

from __future__ import annotations

from pathlib import Path

from siloop.verify.hardening import run_hardening

from .layout import Manifest
from .members import SEP, Member
from .markers import verdicts as marker_verdicts
from .verdict import MemberVerdict

WITNESS_RULE = "RING.a"


def verdicts(report: Path, man: Manifest) -> dict[str, MemberVerdict]:
    return marker_verdicts(report, man, "deck", WITNESS_RULE)


def storage(man: Manifest, members: list[Member]) -> dict[str, tuple[tuple[str, str], ...]]:
    """{batch cell: storage pairs}: each member's own pairs on its cell, and the catalogue's on the
    cells a member holds (a subcell ``<member>__<cell>`` of a catalogue cell with storage)."""
    from siloop.verify.hardening import catalogue_storage
    cat, out = catalogue_storage(), {}
    own = {m.name: m.pairs for m in members}
    for p in man.members:
        if own.get(p.name):
            out[p.name] = tuple(own[p.name])
        for c in p.cells:
            base = c[len(p.name) + len(SEP):] if c.startswith(p.name + SEP) else None
            if base in cat:
                out[c] = cat[base]
    return out


def run(man: Manifest, batch_dir: Path, members: list[Member]) -> dict[str, MemberVerdict]:
    r = run_hardening(Path(batch_dir) / man.gds, man.top, Path(batch_dir) / "deck",
                      storage=storage(man, members), timeout=3600)
    return verdicts(r.lyrdb, man)
