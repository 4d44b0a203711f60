"""No cell of ours may equal a kit cell: a KLayout XOR of Activ, GatPoly and Metal1 (spec CI item 7).

Owns the definition, the per-process cache of the kit's cells and the damage that must fail it.

Definition. A cell C and a kit cell K (any cell of the kit's sg13g2_stdcell.gds) each give Activ,
GatPoly and Metal1 drawing (siloop.layers), flattened and merged, in integer dbu (0.001 um), and a
boundary box: the bounding box of prBoundary.drawing (189/0, ours, from the kit decks) and of
prBoundary.boundary (189/4, the kit cells', from the kit's sg13g2.lyp); a cell with neither takes
the bounding box of its three layers. K is taken in each orientation R0, MX (mirror about the x
axis), MY (about the y axis), R180 and moved so that its boundary box meets C's at one corner:
lower-left (origins aligned), lower-right, upper-left, upper-right (edges aligned): 16 placements.
ratio = sum over the 3 layers of area(C xor K) / sum over the 3 layers of area(C or K). K's
closest placement has the least ratio, C's closest kit cell the least of those (ties: kit cell
name, then orientation and corner in the order above). C fails when that ratio < LIMIT (10 %).

Computation: for merged regions area(xor) = aC + aK - 2 area(and), area(or) = aC + aK - area(and),
so one KLayout AND a layer gives both, exactly. As a layer's AND is at most min(aC, aK), a kit cell
or placement whose lower bound already exceeds the best ratio is dropped: the minimum stays exact.
"""

from __future__ import annotations

import functools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import klayout.db as db

from ..errors import SiloopError
from ..kit import kit_file, read_kit_text
from ..layers import layer
from ..layout.gds import save_library

LIMIT = 0.10
DBU = 0.001                                 # um: every region is in these integer units
LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}
CORNERS = ("lower-left", "lower-right", "upper-left", "upper-right")
_GDSTK_ORIENT = {"R0": (False, 0.0), "MX": (True, 0.0), "MY": (True, math.pi), "R180": (False, math.pi)}
_LYP_BOUNDARY = re.compile(r"<name>prBoundary\.boundary</name>\s*<source>(\d+)/(\d+)</source>")


@dataclass
class Closest:
    """The closest kit cell of ``cell``, at its closest placement, and the verdict."""

    cell: str
    kit_cell: str
    orientation: str        # of the kit cell: R0 / MX / MY / R180
    corner: str             # the boundary corner the two share: lower-left ... upper-right
    ratio: float            # sum area(xor) / sum area(or) over the three layers
    failed: bool = field(init=False)

    def __post_init__(self) -> None:
        self.failed = self.ratio < LIMIT


class Shapes:
    """A cell's three layers (merged, integer dbu), their areas and its boundary box."""

    def __init__(self, regions, box: db.Box | None = None):
        self.regions = tuple(r.merged() for r in regions)
        if len(self.regions) != len(LAYERS):
            raise SiloopError(f"expected {len(LAYERS)} regions ({', '.join(LAYERS)})")
        self.areas = tuple(r.area() for r in self.regions)
        self.box = box if box is not None and not box.empty() else \
            functools.reduce(lambda b, r: b + r.bbox(), self.regions, db.Box())
        self._oriented: dict[str, Shapes] | None = None

    def oriented(self) -> dict[str, Shapes]:
        """The four orientations, each transformed once and kept."""
        if self._oriented is None:
            self._oriented = {o: Shapes([r.transformed(t) for r in self.regions], self.box.transformed(t))
                              for o, t in ORIENTS.items()}
        return self._oriented


def _corner(box: db.Box, corner: str) -> db.Point:
    return db.Point(box.left if corner.endswith("left") else box.right,
                    box.bottom if corner.startswith("lower") else box.top)


def _ratio(total: int, both: int) -> float:
    return (total - 2 * both) / (total - both)


@functools.lru_cache(maxsize=1)
def kit_boundary_layer() -> tuple[int, int]:
    """The layer the kit cells draw their boundary on: prBoundary.boundary in the kit's .lyp."""
    lyp = kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp")
    m = _LYP_BOUNDARY.search(read_kit_text(lyp, "kit layer properties"))
    if m is None:
        raise SiloopError(f"no prBoundary.boundary layer in {lyp}")
    return int(m[1]), int(m[2])


def _read(path: Path, what: str) -> db.Layout:
    """``path`` read by KLayout; SiloopError if it is missing or not a layout."""
    if not Path(path).is_file():
        raise SiloopError(f"{what} not found: {path}")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as exc:
        raise SiloopError(f"cannot read {what} {path}: {str(exc).splitlines()[0]}") from None
    return ly


def cell_shapes(ly: db.Layout, cell: db.Cell) -> Shapes:
    """``cell``'s three layers, flattened, and its boundary box, in units of DBU um."""
    def region(ln: int, dt: int) -> db.Region:
        li = ly.find_layer(ln, dt)
        return db.Region() if li is None else \
            db.Region(cell.begin_shapes_rec(li)).transformed(db.ICplxTrans(ly.dbu / DBU))
    box = region(*layer("prBoundary")).bbox() + region(*kit_boundary_layer()).bbox()
    return Shapes([region(*layer(name)) for name in LAYERS], box)


def kit_gds(path: Path | None = None) -> Path:
    """``path``, else the kit's sg13g2_stdcell.gds."""
    return Path(path) if path is not None else \
        kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


@functools.lru_cache(maxsize=4)
def kit_shapes(path: Path | None = None) -> dict[str, Shapes]:
    """Every cell of the kit GDS (``path``, else the kit's) by name, read once per process."""
    ly = _read(kit_gds(path), "kit GDS")
    return {c.name: cell_shapes(ly, c) for c in sorted(ly.each_cell(), key=lambda c: c.name)}


def closest_among(cell_regions, kit: dict, name: str = "", within: float | None = None) -> Closest | None:
    """The least ratio of ``cell_regions`` (Shapes, or 3 Regions) over ``kit`` {name: Shapes or 3 Regions}.

    ``within``: seek only placements whose ratio is below it (a verdict, not a report: every kit
    cell whose bound is not below it is dropped unseen); None if there is none."""
    c = cell_regions if isinstance(cell_regions, Shapes) else Shapes(cell_regions)
    if not any(c.areas):
        raise SiloopError(f"{name or 'cell'} has none of {', '.join(LAYERS)}")
    if not kit:
        raise SiloopError("no kit cells to compare with")
    ranked = []
    for k_name, k in kit.items():
        k = k if isinstance(k, Shapes) else Shapes(k)
        total = sum(c.areas) + sum(k.areas)
        caps = [min(a, b) for a, b in zip(c.areas, k.areas)]
        ranked.append((_ratio(total, sum(caps)), k_name, k, total, caps))
    ranked.sort(key=lambda t: t[:2])
    best = (math.inf if within is None else within, "", 0, 0)
    for bound, k_name, k, total, caps in ranked:
        if bound > best[0]:
            break
        for oi, placed in enumerate(k.oriented().values()):
            for ci, corner in enumerate(CORNERS):
                d = _corner(c.box, corner) - _corner(placed.box, corner)
                both, rest = 0, sum(caps)
                for cr, kr, cap in zip(c.regions, placed.regions, caps):
                    both, rest = both + (cr & kr.moved(d)).area(), rest - cap
                    if _ratio(total, both + rest) > best[0]:
                        break
                else:
                    best = min(best, (_ratio(total, both), k_name, oi, ci))
    ratio, k_name, oi, ci = best
    if not k_name:
        return None
    return Closest(name, k_name, list(ORIENTS)[oi], CORNERS[ci], ratio)


def closest(gds: Path, top: str, kit: Path | None = None, within: float | None = None) -> Closest | None:
    """The closest kit cell of cell ``top`` of ``gds`` (against every cell of the kit GDS); with
    ``within``, the closest below that ratio, or None."""
    ly = _read(gds, "GDS")
    cell = ly.cell(top)
    if cell is None:
        raise SiloopError(f"{gds}: no cell {top}")
    return closest_among(cell_shapes(ly, cell), kit_shapes(kit), top, within)


def kit_cell_copy(kit_cell: str, as_name: str, out: Path, mirrored: bool = False,
                  orientation: str = "R0", kit: Path | None = None) -> Path:
    """The damage: ``kit_cell`` (all its layers, flat) alone in ``out`` as ``as_name``, MY if ``mirrored``
    (else in ``orientation``), its boundary's lower-left corner kept at the origin as in our cells."""
    orientation = "MY" if mirrored else orientation
    if orientation not in ORIENTS:
        raise SiloopError(f"orientation {orientation!r} is none of {', '.join(ORIENTS)}")
    if kit_cell not in kit_shapes(kit):                                 # (SiloopError if unreadable)
        raise SiloopError(f"no cell {kit_cell} in the kit GDS {kit_gds(kit)}")
    box = kit_shapes(kit)[kit_cell].oriented()[orientation].box        # its boundary turned, in dbu
    src = next(c for c in gdstk.read_gds(str(kit_gds(kit)), unit=1e-6).cells if c.name == kit_cell)
    refl, rot = _GDSTK_ORIENT[orientation]                              # gdstk: reflect about x, rotate
    cell = src.copy(as_name, translation=(-box.left * DBU, -box.bottom * DBU), rotation=rot,
                    x_reflection=refl).flatten()
    return save_library(gdstk.Library("siloop", unit=1e-6, precision=1e-9).add(cell), Path(out))
