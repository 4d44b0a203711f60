"""A member of a batch: one layout (a GDS and its top cell), and what the checks need to judge it.

A member's ``name`` is its cell name in the batch (``sl_inv_1``, ``sl_inv_1__m1_open``); its top
cell is renamed to it and every cell below it gets the prefix ``<name>__``, so each cell of the
batch belongs to exactly one member (a marker reported in a cell's context names its member).
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from siloop.errors import SiloopError

NAME_RE = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
SEP = "__"                 # member name and damage / member prefix and subcell name


@dataclass(frozen=True)
class Member:
    """One layout of a batch.

    ``cdl``: the netlist its subckt ``top`` is read from (None: no LVS, e.g. an abutment array).
    ``ports``: the port order the batch's top instance uses, taken from the reference design (the
    spec), never from ``cdl``: a ``.SUBCKT`` line whose ports were swapped then connects the
    wrong top-level nets. ``devices``: the reference circuit has transistors.
    ``pairs``: the storage pairs of the member's top cell, each of which our deck must measure
    (STOR.a, STOR.c); the cells inside a member hold their catalogue cell's (``batch.deck``).
    """

    name: str
    gds: Path
    top: str
    cdl: Path | None = None
    ports: tuple[str, ...] = ()
    devices: bool = True
    pairs: tuple[tuple[str, str], ...] = ()
    about: str = ""
    extra: dict = field(default_factory=dict, compare=False)

    def __post_init__(self):
        if not NAME_RE.match(self.name):
            raise SiloopError(f"batch member name {self.name!r} is not a cell name")
        if self.cdl is not None and not self.ports:
            raise SiloopError(f"batch member {self.name}: a netlist but no reference port order")


def unique(members: list[Member]) -> list[Member]:
    """``members`` with a SiloopError on a repeated name."""
    seen: set[str] = set()
    for m in members:
        if m.name in seen:
            raise SiloopError(f"batch member {m.name} given twice")
        seen.add(m.name)
    return members
