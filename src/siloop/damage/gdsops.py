"""Geometric edits on a GDS cell with gdstk: cut a box out of a layer, add a box, move or swap labels,
delete storage marks.

Each damage is a few of these edits on a copy of a built cell; the original GDS is never touched.
Written with a fixed timestamp so the same damage gives the same bytes (the harness caches by hash).
"""

from __future__ import annotations

from pathlib import Path

import gdstk

from siloop.errors import SiloopError
from siloop.layers import layer, lvs_label_layer

Box = tuple[float, float, float, float]


def load(gds: Path, top: str) -> tuple[gdstk.Library, gdstk.Cell]:
    """The library of ``gds`` and its cell ``top``, flattened (edits then see every shape)."""
    lib = gdstk.read_gds(str(gds))
    cell = next((c for c in lib.cells if c.name == top), None)
    if cell is None:
        raise SiloopError(f"{gds}: no cell {top}")
    cell.flatten()
    return lib, cell


def cut(cell: gdstk.Cell, lname: str, box: Box) -> int:
    """Remove ``box`` from every polygon on kit layer ``lname``; returns how many polygons it touched."""
    ln, dt = layer(lname)
    rect = gdstk.rectangle(box[:2], box[2:])
    hit = [p for p in cell.polygons
           if (p.layer, p.datatype) == (ln, dt) and gdstk.boolean(p, rect, "and")]
    for p in hit:
        cell.remove(p)
        cell.add(*gdstk.boolean(p, rect, "not", layer=ln, datatype=dt))
    return len(hit)


def add(cell: gdstk.Cell, lname: str, box: Box) -> None:
    ln, dt = layer(lname)
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=ln, datatype=dt))


def _labels(cell: gdstk.Cell, text: str) -> list[gdstk.Label]:
    tl, td = lvs_label_layer("Metal1")
    out = [lb for lb in cell.labels if lb.text == text and (lb.layer, lb.texttype) == (tl, td)]
    if not out:
        raise SiloopError(f"{cell.name}: no pin label {text}")
    return out


def move_label(cell: gdstk.Cell, text: str, x: float, y: float) -> None:
    """Put the pin label ``text`` at (x, y)."""
    for lb in _labels(cell, text):
        lb.origin = (x, y)


def swap_labels(cell: gdstk.Cell, a: str, b: str) -> None:
    """Exchange the positions of pin labels ``a`` and ``b`` (their wires stay where they are)."""
    la, lb = _labels(cell, a), _labels(cell, b)
    pa, pb = la[0].origin, lb[0].origin
    for x in la:
        x.origin = pb
    for x in lb:
        x.origin = pa


def remove_storage_marks(cell: gdstk.Cell, nets: set[str]) -> int:
    """Delete the storage marks (``siloop_storage:<net>`` on TEXT) of ``nets``; how many there were."""
    from siloop.layout.cell import STORAGE_MARK
    tl = layer("TEXT")
    found = [lb for lb in cell.labels if (lb.layer, lb.texttype) == tl and lb.text.startswith(STORAGE_MARK)
             and lb.text[len(STORAGE_MARK):] in nets]
    cell.remove(*found)
    return len(found)


def save(lib: gdstk.Library, path: Path) -> Path:
    """Write ``lib`` atomically with a fixed timestamp."""
    from siloop.layout.gds import save_library
    return save_library(lib, path)
