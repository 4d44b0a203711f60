"""The input keys of strike results and of the committed strike reports made from them.

A campaign's key (cell, corner) holds what decides its numbers: the cell as the strike reads it
(pins, function, ties), the corner, the digest of its prepared RC extraction (which stands for the
layout and the extraction code) and the strike sources the campaign runs (`srcdeps`: every siloop
module it imports, stopping at the extraction, the cell catalogue and the kit readers, whose
products the netlist digest and the cell's description already hold, and at the plumbing that
changes no number: errors, atomic writes, pool size). The kit's models and the ngspice binary are
not in any key: they are the machine's, not the tree's.

Each record carries its key from the run that made it (`campaign.run`, `divider.run`,
`hardening.evidence`), and each committed report stamps a key over its records and the sources
that render it (`reportstamp`). A test recomputes the keys from the current sources.
"""

from __future__ import annotations

import hashlib
import json
from functools import lru_cache

from .. import srcdeps
from ..template import HARDENING

STOP = frozenset({"siloop.build", "siloop.charlib.netlist", "siloop.verify.extract", "siloop.verify.rcmerge",
                  "siloop.verify.simnet", "siloop.cells", "siloop.kit", "siloop.template",
                  "siloop.errors", "siloop.fsio", "siloop.cores"})


def _hash(*parts) -> str:
    return hashlib.sha256(json.dumps(parts, sort_keys=True, default=repr).encode()).hexdigest()[:16]


@lru_cache(maxsize=None)
def sources(module: str) -> str:
    """The digest of `module`'s sources and those it imports (read once per process)."""
    return srcdeps.digest((module,), STOP)


def campaign(cell: str, corner: str, nets=None, c_add: float = 0.0) -> str:
    """The key of `cell`'s strike campaign at `corner` from the current sources (extracts if needed)."""
    from .cellsrc import cell_info
    from .corners import corner as get_corner
    from .netlist import extracted
    info = cell_info(cell)
    return _hash("campaign", repr(info), repr(get_corner(corner)), extracted(info).digest,
                 sorted(nets) if nets else "all", c_add, sources("siloop.strike.campaign"))


def cell_report(record_keys: dict[str, str | None]) -> str:
    """A cell report's key: its corners' record keys ({corner: key}) and the renderer's sources."""
    return _hash("report", sorted(record_keys.items()), sources("siloop.strike.report"))


def divider(n: int, corner: str, ff: str, nor: str, charge_fc, phases) -> str:
    from .cellsrc import cell_info
    from .netlist import extracted
    return _hash("divider", n, corner, ff, charge_fc, list(phases), campaign(ff, corner),
                 repr(cell_info(nor)), extracted(cell_info(nor)).digest, sources("siloop.strike.divider"))


def hardening(campaign_key: str | None) -> str:
    """The hardening evidence's key: the flip-flop campaign it reads Qs from, the table, the model."""
    return _hash("hardening", campaign_key, HARDENING.read_text(), sources("siloop.strike.hardening"))
