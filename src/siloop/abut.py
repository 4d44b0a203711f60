"""Abutment array: every cell beside every other (and itself), in an R0 row and an MX row sharing VDD.

The cell order is an Eulerian circuit of the complete digraph with self-loops, so every ordered
pair (a, b) stands side by side once in each row.  The MX row above runs the same sequence
reversed, so cells also meet new neighbours across the shared rail.
"""

from __future__ import annotations

from pathlib import Path

import gdstk
import networkx as nx

from .layers import layer
from .template import template


def pair_sequence(names: list[str]) -> list[str]:
    g = nx.MultiDiGraph()
    for a in names:
        for b in names:
            g.add_edge(a, b)
    circuit = list(nx.eulerian_circuit(g, source=names[0]))
    return [circuit[0][0]] + [v for _, v in circuit]


def abut_gds(cell_gds: dict[str, Path], out: Path, top: str = "sl_abut") -> Path:
    t = template()
    lib = gdstk.Library("siloop_abut", unit=1e-6, precision=1e-9)
    cells: dict[str, gdstk.Cell] = {}
    widths: dict[str, float] = {}
    for name, path in cell_gds.items():
        src = gdstk.read_gds(str(path))
        c = next(x for x in src.cells if x.name == name)
        lib.add(c)
        cells[name] = c
        bb = [p for p in c.polygons if (p.layer, p.datatype) == layer("prBoundary")]
        widths[name] = max(pt[0] for pt in bb[0].points) if bb else c.bounding_box()[1][0]
    seq = pair_sequence(sorted(cell_gds))
    topc = gdstk.Cell(top)
    for row, order, mirror in ((0, seq, False), (1, list(reversed(seq)), True)):
        x = 0.0
        for name in order:
            if mirror:   # MX row: flipped about x, its VDD rail on the VDD rail of row 0
                topc.add(gdstk.Reference(cells[name], (x, 2 * t.height), x_reflection=True))
            else:
                topc.add(gdstk.Reference(cells[name], (x, 0.0)))
            x += widths[name]
    lib.add(topc)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp.gds")
    lib.write_gds(str(tmp))
    tmp.replace(out)
    return out
