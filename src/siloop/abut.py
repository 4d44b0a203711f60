"""Abutment arrays: cells side by side in rows that share their rails, as a placer puts them.

A placer fills rows of our SITE; every other row is flipped (MX) so that neighbouring rows share
a rail, and within a row a cell may stand mirrored (MY) to ease pin access. The pair array
(``pair_array``) holds every ordered pair of cells side by side in each of the four ways two
cells can face each other (each of the two as placed or mirrored), so every pair of cell edges
that can meet in a block meets once:

* the order is an Eulerian circuit of the complete digraph (with self-loops) over the nodes
  (cell, mirrored?): every edge of it, an ordered pair of nodes, stands side by side once;
* that sequence is cut into four rows (``ROWS``; ``pair_array`` takes another count), each
  starting with the last node of the row before, so no pair is lost: row 0 as placed (R0 and
  MY), row 1 flipped (MX and R180) sharing VDD with row 0, row 2 as placed sharing VSS with
  row 1, row 3 flipped sharing VDD with row 2.

So for n cells the sequence is (2n)**2 + 1 nodes long, and the array holds that many instances
and one more for each row placed after the first (the node that ended the row before, placed
again). README.md's count is held to the built array by tests/test_readme_signoff.py.

The strip (``strip``) is the small array the damage tests cut into: each cell once in an R0 row
and once, in reverse order, in an MX row sharing its VDD. ``coverage`` reads back from a GDS
which orientations, shared rails and ordered pairs (with how they face) an array holds.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import gdstk
import networkx as nx

from .errors import SiloopError
from .layers import layer
from .layout.gds import save_library
from .template import template

ROWS = 4

Node = tuple[str, bool]            # (cell, mirrored about y)


def pair_sequence(names: list[str], mirrors: tuple[bool, ...] = (False, True)) -> list[Node]:
    """Nodes (cell, mirrored) in an order in which every ordered pair of nodes stands side by side."""
    nodes = [(n, m) for n in names for m in mirrors]
    g = nx.MultiDiGraph()
    for a in nodes:
        for b in nodes:
            g.add_edge(a, b)
    circuit = list(nx.eulerian_circuit(g, source=nodes[0]))
    return [circuit[0][0]] + [v for _, v in circuit]


def _split(seq: list[Node], k: int) -> list[list[Node]]:
    """``seq`` cut into ``k`` rows, each starting with the last node of the one before."""
    n = math.ceil((len(seq) - 1) / k)
    return [seq[i * n: i * n + n + 1] for i in range(k) if seq[i * n: i * n + n + 1][1:]]


def _load(cell_gds: dict[str, Path], lib: gdstk.Library) -> tuple[dict, dict]:
    cells, widths = {}, {}
    bnd = layer("prBoundary")
    for name, path in cell_gds.items():
        c = next((x for x in gdstk.read_gds(str(path)).cells if x.name == name), None)
        if c is None:
            raise SiloopError(f"abutment array: no cell {name} in {path}")
        lib.add(c)
        cells[name] = c
        bb = [p for p in c.polygons if (p.layer, p.datatype) == bnd]
        if not bb:
            raise SiloopError(f"abutment array: {name} has no prBoundary")
        widths[name] = max(pt[0] for pt in bb[0].points)
    return cells, widths


def _place(top: gdstk.Cell, cell: gdstk.Cell, x: float, w: float, y_row: float, flipped: bool,
           mirrored: bool, h: float) -> None:
    """Put ``cell`` (width ``w``) at x in the row whose bottom is ``y_row``."""
    if not flipped:
        ref = (gdstk.Reference(cell, (x + w, y_row), rotation=math.pi, x_reflection=True) if mirrored
               else gdstk.Reference(cell, (x, y_row)))                             # MY / R0
    else:
        ref = (gdstk.Reference(cell, (x + w, y_row + h), rotation=math.pi) if mirrored
               else gdstk.Reference(cell, (x, y_row + h), x_reflection=True))      # R180 / MX
    top.add(ref)


def _write(cell_gds: dict[str, Path], rows: list[list[Node]], out: Path, top: str) -> Path:
    h = template().height
    lib = gdstk.Library("siloop_abut", unit=1e-6, precision=1e-9)
    cells, widths = _load(cell_gds, lib)
    topc = gdstk.Cell(top)
    for r, row in enumerate(rows):
        x = 0.0
        for name, mirrored in row:
            _place(topc, cells[name], x, widths[name], r * h, r % 2 == 1, mirrored, h)
            x += widths[name]
    lib.add(topc)
    return save_library(lib, out)          # fixed time stamp: the same array, the same bytes


def pair_array(cell_gds: dict[str, Path], out: Path, top: str = "sl_abut", rows: int = ROWS) -> Path:
    """Every ordered pair of cells, facing each of the four ways, in ``rows`` rows sharing rails."""
    if rows < 1:
        raise SiloopError(f"abutment array: {rows} rows")
    return _write(cell_gds, _split(pair_sequence(sorted(cell_gds)), rows), out, top)


def strip(cell_gds: dict[str, Path], out: Path, top: str = "sl_abut_strip") -> Path:
    """Each cell once in an R0 row and once, reversed, in an MX row sharing VDD."""
    names = sorted(cell_gds)
    return _write(cell_gds, [[(n, False) for n in names], [(n, False) for n in reversed(names)]], out, top)


@dataclass
class Coverage:
    """What an abutment array holds, read from its GDS."""

    orientations: set[str]
    shared_rails: set[str]
    pairs: set[tuple[str, str, str, str]]        # (left cell, its facing edge, right cell, its edge)

    def missing_pairs(self, names: list[str]) -> list[tuple[str, str, str, str]]:
        want = {(a, ea, b, eb) for a in names for b in names for ea in ("R", "L") for eb in ("L", "R")}
        return sorted(want - self.pairs)


_ORIENT = {(0, False): "R0", (0, True): "MX", (180, True): "MY", (180, False): "R180"}


def coverage(gds: Path, top: str) -> Coverage:
    """Orientations, rails shared by two rows, and ordered pairs of cells that abut in ``top``
    (the right prBoundary edge of one on the left edge of the next) in ``gds``."""
    h = template().height
    bnd = layer("prBoundary")
    c = next((x for x in gdstk.read_gds(str(gds)).cells if x.name == top), None)
    if c is None:
        raise SiloopError(f"{gds}: no cell {top}")
    orients: set[str] = set()
    rails: dict[tuple[str, float], set[float]] = {}
    rows: dict[float, list[tuple[float, float, str, str]]] = {}
    for ref in c.references:
        o = _ORIENT[(round(math.degrees(ref.rotation)) % 360, bool(ref.x_reflection))]
        orients.add(o)
        polys = ref.get_polygons(layer=bnd[0], datatype=bnd[1])
        if not polys:
            raise SiloopError(f"{gds}: {ref.cell.name} has no prBoundary")
        (x0, y0), (x1, _) = polys[0].bounding_box()
        row = round(y0, 3)
        flipped = o in ("MX", "R180")             # VDD at the bottom of the row, VSS on top
        for rail, y in (("VSS", row + h if flipped else row), ("VDD", row if flipped else row + h)):
            rails.setdefault((rail, round(y, 3)), set()).add(row)
        # The edge a cell shows its right neighbour: its own left edge when it stands mirrored.
        rows.setdefault(row, []).append((round(x0, 4), round(x1, 4), ref.cell.name,
                                         "L" if o in ("MY", "R180") else "R"))
    pairs = set()
    for row in rows.values():
        row.sort()
        for (_, ax1, a, ra), (bx0, _, b, rb) in zip(row, row[1:]):
            if abs(ax1 - bx0) < 1e-6:
                pairs.add((a, ra, b, "R" if rb == "L" else "L"))
    shared = {rail for (rail, _), rs in rails.items() if len(rs) > 1}
    return Coverage(orients, shared, pairs)
