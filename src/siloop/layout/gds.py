"""Write a generated Layout to GDS with gdstk, on the kit's layer numbers (siloop.layers).

The GDS header's time stamp is fixed (STAMP), so the same layout gives the same bytes every
build: caches keyed by the GDS bytes (extraction, checks) survive a rebuild. ``save_library`` is
the one writer of every GDS siloop makes (cells, damaged copies, arrays, batches).
"""

from __future__ import annotations

import datetime
from pathlib import Path

import gdstk

from ..layers import layer, lvs_label_layer
from .cell import Layout

_PURPOSE = {"prBoundary": ("prBoundary", "drawing")}
STAMP = datetime.datetime(2026, 1, 1)


def to_gdstk(lay: Layout) -> gdstk.Cell:
    cell = gdstk.Cell(lay.spec.name)
    for rc in lay.shapes.rects:
        name, purpose = _PURPOSE.get(rc.layer, (rc.layer, "drawing"))
        ln, dt = layer(name, purpose)
        cell.add(gdstk.rectangle((rc.x0, rc.y0), (rc.x1, rc.y1), layer=ln, datatype=dt))
    pl, pd = layer("Metal1", "pin")
    for pins in lay.shapes.pins.values():
        for rc in pins:
            cell.add(gdstk.rectangle((rc.x0, rc.y0), (rc.x1, rc.y1), layer=pl, datatype=pd))
    tl, td = lvs_label_layer("Metal1")
    for text, x, y in lay.shapes.labels:
        cell.add(gdstk.Label(text, (x, y), layer=tl, texttype=td))
    ml, md = layer("TEXT")          # project markers (storage nodes) on the kit's TEXT layer
    for text, x, y in lay.shapes.marks:
        cell.add(gdstk.Label(text, (x, y), layer=ml, texttype=md))
    return cell


def write_gds(lays: list[Layout], path: Path) -> Path:
    lib = gdstk.Library("siloop", unit=1e-6, precision=1e-9)
    for lay in lays:
        lib.add(to_gdstk(lay))
    return save_library(lib, path)


def save_library(lib: gdstk.Library, path: Path) -> Path:
    """Write ``lib`` to ``path`` atomically (temp file, then rename), with the fixed STAMP."""
    from siloop.fsio import replacing
    path = Path(path)
    with replacing(path, ".gds") as tmp:
        lib.write_gds(str(tmp), timestamp=STAMP)
    return path
