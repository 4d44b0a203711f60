"""The siloop cell catalogue: every cell is a `CellSpec` (transistor rows + pins) built by a family module."""

from __future__ import annotations

from ..errors import SiloopError
from .spec import CellSpec
from . import combinational, mux, physical, sequential, tristate

_FAMILIES = (physical, combinational, mux, tristate, sequential)


def catalogue() -> dict[str, CellSpec]:
    cells: dict[str, CellSpec] = {}
    for fam in _FAMILIES:
        for spec in fam.cells():
            cells[spec.name] = spec
    return dict(sorted(cells.items()))


def of_kind(kind: str) -> list[str]:
    """Names of the catalogue cells of one kind (logic, seq, tristate, tie, fill, decap), in order."""
    return [n for n, s in catalogue().items() if s.kind == kind]


def get(name: str) -> CellSpec:
    cells = catalogue()
    if name not in cells:
        raise SiloopError(f"unknown cell {name!r}; known cells: {', '.join(cells)}")
    return cells[name]
