"""Which kit cell a cell of ours is set beside, and how their pins correspond.

The kit cell is the spec's ``kit_ref`` (the nearest sg13g2_stdcell cell by function and drive).
Pins carry the same names except the tristate enable: our E (active high) is the kit's TE_B
(active low); arcs are matched by pin through this map, and by output and timing type.
"""

from __future__ import annotations

from ..cells import get
from ..cells.spec import CellSpec

PIN_MAP = {"E": "TE_B"}          # our pin -> the kit's pin where the names differ
LOGIC_KINDS = ("logic", "seq", "tristate")


def kit_pin(pin: str) -> str:
    return PIN_MAP.get(pin, pin)


def kit_ref(name: str) -> str:
    return get(name).kit_ref


def characterised(spec: CellSpec) -> bool:
    """Cells with inputs get delay, energy, capacitance and critical charge; the others
    (fill, decap, tie) only size and picture."""
    return spec.kind in LOGIC_KINDS
