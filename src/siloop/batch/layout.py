"""The batch GDS: every member's layout, renamed, placed apart on a grid under one top cell.

Members are placed in shelves, each ``gap`` from the next (more than the kit deck's longest
reach, ``batch.reach``), so no rule sees two members at once. A member owns its cells: its top
cell is renamed to the member's name and every cell below it gets the prefix ``<name>__``. Two
GDS files are written from one placement: ``<top>.gds`` for DRC and our deck, with one witness
shape per member (a shape whose markers the report must show inside that member's region,
proving the member was checked); in it a flat member (a cell, a damaged copy) is drawn into the
top cell itself (the kit's extra deck spends about 0.7 s on every cell of a hierarchy: 362 flat
members took 255 s as cells and 31 s drawn flat, 2026-12-17), a member with a hierarchy (an
abutment array) or with storage pairs (our deck is given those by cell name) stays a cell. A
marker is attributed to a member by the cell it is reported in, or, in the batch's top cell, by
the member's region (its box grown by half the gap). And
``<top>_lvs.gds`` for LVS, with no witness, holding only the members with a netlist, each inside a
wrapper cell ``<member>__ports`` that carries the member's pin labels (``batch.lvs`` says why).
"""

from __future__ import annotations

import json
from dataclasses import asdict, dataclass
from pathlib import Path

import gdstk

from siloop.errors import SiloopError
from siloop.fsio import write_atomic
from siloop.layers import layer, lvs_label_layer
from siloop.layout.gds import save_library

from .members import SEP, Member, unique

ROW_LIMIT = 3000.0          # um: a shelf is closed when it would grow wider than this
# Witnesses, each at WITNESS_OFF um left of its member's box (inside its region):
# a Metal5 bar below the kit's M5.a width (no cell of ours draws Metal5), one marker for the kit
# DRC; an n+ Activ square outside any tap ring, one marker for our deck's RING.a.
WITNESS_OFF = 10.0


@dataclass
class Placed:
    """A member in the batch: its origin, its box and its region, in the batch top cell."""

    name: str
    origin: tuple[float, float]
    box: tuple[float, float, float, float]
    region: tuple[float, float, float, float]
    cells: list[str]
    witness: dict[str, tuple[float, float, float, float]]      # check -> witness box


@dataclass
class Manifest:
    top: str
    gap: float
    gds: str
    lvs_gds: str
    members: list[Placed]
    reach: str = ""             # the kit rule the gap clears, e.g. "LBE.d 150 um"

    def owner_of_cell(self) -> dict[str, str]:
        return {c: p.name for p in self.members for c in p.cells}

    def member_at(self, x: float, y: float) -> str | None:
        for p in self.members:
            x0, y0, x1, y1 = p.region
            if x0 <= x <= x1 and y0 <= y <= y1:
                return p.name
        return None

    def names(self) -> list[str]:
        return [p.name for p in self.members]

    def save(self, path: Path) -> Path:
        return write_atomic(path, json.dumps(asdict(self), indent=1))

    @staticmethod
    def load(path: Path) -> "Manifest":
        try:
            d = json.loads(Path(path).read_text())
            d["members"] = [Placed(**{**p, "origin": tuple(p["origin"]), "box": tuple(p["box"]),
                                      "region": tuple(p["region"]),
                                      "witness": {k: tuple(v) for k, v in p["witness"].items()}})
                            for p in d["members"]]
            return Manifest(**d)
        except (OSError, ValueError, KeyError, TypeError) as exc:
            raise SiloopError(f"bad batch manifest {path}: {exc}") from None


def _clone(cell: gdstk.Cell, name: str, prefix: str, lib: gdstk.Library, done: dict) -> gdstk.Cell:
    """A copy of ``cell`` named ``name``, its subcells copied as ``prefix + subcell`` (once each)."""
    new = gdstk.Cell(name)
    new.add(*[p.copy() for p in cell.polygons], *[p.copy() for p in cell.paths],
            *[lb.copy() for lb in cell.labels])
    for ref in cell.references:
        sub = ref.cell
        if isinstance(sub, str):
            raise SiloopError(f"cell {cell.name} references {sub}, which its GDS does not hold")
        if sub.name not in done:
            done[sub.name] = _clone(sub, prefix + sub.name, prefix, lib, done)
        r = gdstk.Reference(done[sub.name], ref.origin, ref.rotation, ref.magnification, ref.x_reflection)
        r.repetition = ref.repetition
        new.add(r)
    lib.add(new)
    return new


def _moved(shape, dx: float, dy: float):
    out = shape.copy()
    if isinstance(out, gdstk.Label):
        out.origin = (out.origin[0] + dx, out.origin[1] + dy)
    else:
        out.translate(dx, dy)
    return out


def _read_top(m: Member) -> gdstk.Cell:
    if not Path(m.gds).is_file():
        raise SiloopError(f"batch member {m.name}: GDS not found: {m.gds}")
    try:
        lib = gdstk.read_gds(str(m.gds))
    except Exception as exc:          # gdstk raises plain RuntimeError/OSError on a bad file
        raise SiloopError(f"batch member {m.name}: cannot read {m.gds}: {exc}") from None
    top = next((c for c in lib.cells if c.name == m.top), None)
    if top is None:
        raise SiloopError(f"batch member {m.name}: no cell {m.top} in {m.gds}")
    return top


def _pin_labels(cell: gdstk.Cell, ports: tuple[str, ...]) -> dict[str, tuple[float, float]]:
    ll = lvs_label_layer("Metal1")
    out: dict[str, tuple[float, float]] = {}
    for lb in cell.labels:
        if (lb.layer, lb.texttype) == ll and lb.text in ports and lb.text not in out:
            out[lb.text] = tuple(lb.origin)
    return out


def wrapper(member: str) -> str:
    """The LVS GDS's cell that holds ``member`` and names its ports (see ``batch.lvs``)."""
    return f"{member}{SEP}ports"


def assemble(members: list[Member], out_dir: Path, top: str, gap: float, reach: str = "") -> Manifest:
    """Write ``out_dir/<top>.gds`` and ``<top>_lvs.gds`` and their manifest; return it. ``reach``
    names the rule whose distance ``gap`` clears."""
    members = unique(list(members))
    if not members:
        raise SiloopError("an empty batch")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("siloop_members", unit=1e-6, precision=1e-9)
    top_drc, top_lvs = gdstk.Cell(top), gdstk.Cell(top)
    m5, act = layer("Metal5"), layer("Activ")
    ll = lvs_label_layer("Metal1")
    placed: list[Placed] = []
    x = y = shelf_h = 0.0
    for m in members:
        src = _read_top(m)
        cell = _clone(src, m.name, m.name + SEP, lib, {})
        bb = cell.bounding_box()
        if bb is None:
            raise SiloopError(f"batch member {m.name}: an empty layout")
        (bx0, by0), (bx1, by1) = bb
        w, h = bx1 - bx0, by1 - by0
        if x > 0 and x + w > ROW_LIMIT:
            x, y, shelf_h = 0.0, y + shelf_h + gap, 0.0
        ox, oy = x - bx0 + gap / 2, y - by0 + gap / 2      # box starts gap/2 into its slot
        box = (bx0 + ox, by0 + oy, bx1 + ox, by1 + oy)
        region = (box[0] - gap / 2, box[1] - gap / 2, box[2] + gap / 2, box[3] + gap / 2)
        if cell.references or m.pairs:   # our deck finds a member's storage pairs by its cell name
            top_drc.add(gdstk.Reference(cell, (ox, oy)))
        else:                            # a flat member is drawn into the top cell itself
            top_drc.add(*[_moved(s, ox, oy) for s in [*cell.polygons, *cell.paths, *cell.labels]])
        if m.cdl is not None:            # the LVS GDS holds only members with a netlist, each wrapped
            wrap = gdstk.Cell(wrapper(m.name))
            wrap.add(gdstk.Reference(cell))
            for port, (px, py) in _pin_labels(src, m.ports).items():
                wrap.add(gdstk.Label(port, (px, py), layer=ll[0], texttype=ll[1]))
            top_lvs.add(gdstk.Reference(wrap, (ox, oy)))
        wx, wy = box[0] - WITNESS_OFF, box[1]
        witness = {"kit_drc": (wx - 0.1, wy, wx, wy + 5.0), "deck": (wx - 2.0, wy + 2.0, wx - 1.6, wy + 2.4)}
        for key, lay in (("kit_drc", m5), ("deck", act)):
            x0, y0, x1, y1 = witness[key]
            top_drc.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay[0], datatype=lay[1]))
        cells = sorted({c.name for c in [cell, *cell.dependencies(True)]})
        placed.append(Placed(m.name, (ox, oy), box, region, cells, witness))
        x += w + gap
        shelf_h = max(shelf_h, h)
    gds = out_dir / f"{top}.gds"
    lvs_gds = out_dir / f"{top}_lvs.gds"
    for path, t in ((gds, top_drc), (lvs_gds, top_lvs)):
        out = gdstk.Library("siloop_batch", unit=1e-6, precision=1e-9)
        out.add(t, *t.dependencies(True))
        save_library(out, path)
    man = Manifest(top, gap, gds.name, lvs_gds.name, placed, reach)
    man.save(out_dir / f"{top}.json")
    return man
