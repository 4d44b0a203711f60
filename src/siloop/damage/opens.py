"""Damages that open one net inside a cell, which LVS must catch.

* ``sd_cont_removed``: the contact of one source/drain diffusion removed. Our generator gives
  every contacted S/D diffusion one column of Cont (two in an NMOS row, three in a PMOS row),
  so no S/D node of the catalogue has a single Cont; the column is that diffusion's only link to
  its net, and the whole column is removed. The node is an internal net's where the cell has one
  (not a gate pad: ``cont_removed`` does that), else an output's, else a rail's.
* ``inner_node_cut``: an internal net (not a port) opened: a band M1.b wide (M2.b on Metal2) cut
  across one of its wires, where the net's contacts then fall into two parts. The net is a
  storage node where the cell has one (the flip-flop's master node), else the first internal net
  of its diffusion rows (buf's n1, and2's NAND output, the mux's inverted select).

Both are planned on the generator's shapes (each carries its net) and drawn into a copy of the
cell's GDS with ``gdsops``.
"""

from __future__ import annotations

from siloop.cells.spec import RAILS
from siloop.layout.geom import Rect, components
from siloop.rules import load_rules
from siloop.template import template

from . import gdsops
from .mutations import NotApplicable

EPS = 1e-6
CONNECTS = {frozenset(("Cont", "GatPoly")), frozenset(("Cont", "Metal1")),
            frozenset(("Via1", "Metal1")), frozenset(("Via1", "Metal2"))}
WIRES = {"Metal1": "M1.b", "Metal2": "M2.b"}


def _touch(a: Rect, b: Rect) -> bool:
    if a.layer != b.layer and frozenset((a.layer, b.layer)) not in CONNECTS:
        return False
    return a.x0 <= b.x1 + EPS and b.x0 <= a.x1 + EPS and a.y0 <= b.y1 + EPS and b.y0 <= a.y1 + EPS


def _order(spec) -> list[str]:
    """Signal nets in the order they first appear in the diffusion rows."""
    seen: list[str] = []
    for n in list(spec.n_sd) + list(spec.p_sd) + [g.n for g in spec.gates] + [g.p for g in spec.gates]:
        if n and n not in seen:
            seen.append(n)
    return seen


def _internal(spec) -> list[str]:
    nets = [n for n in _order(spec) if n not in spec.ports]
    stor = [n for pair in spec.storage for n in pair if n in nets]
    return stor + [n for n in nets if n not in stor]


def sd_cont_removed(t, cell) -> str:
    """Remove the Cont column of one S/D diffusion: its only contact."""
    s, spec = t.layout.shapes, t.spec
    if not spec.devices():
        raise NotApplicable("no transistor: no S/D diffusion")
    diff = [a for a in s.on("Activ") if a.net is None]
    polys = s.on("GatPoly")
    outs = [n for n in spec.outputs]
    for net in _internal(spec) + outs + sorted(RAILS):
        for strip in sorted(diff, key=lambda a: (a.y0, a.x0)):
            conts = [c for c in s.on("Cont") if c.net == net and strip.x0 <= c.cx <= strip.x1
                     and strip.y0 <= c.cy <= strip.y1]
            if not conts:
                continue
            c0 = min(conts, key=lambda c: c.cx)
            gates = [g for g in polys if g.y0 < strip.y1 and g.y1 > strip.y0 and g.x0 <= strip.x1 and g.x1 >= strip.x0]
            left = max((g.x1 for g in gates if g.x1 <= c0.x0), default=strip.x0)
            right = min((g.x0 for g in gates if g.x0 >= c0.x1), default=strip.x1)
            column = [c for c in conts if left <= c.cx <= right]
            for c in column:
                gdsops.cut(cell, "Cont", (c.x0 - EPS, c.y0 - EPS, c.x1 + EPS, c.y1 + EPS))
            row = "NMOS" if strip.cy < template().height / 2 else "PMOS"
            kind = "internal net" if net not in spec.ports else ("output" if net in outs else "rail")
            return (f"the {len(column)} Cont of {kind} {net}'s {row} S/D diffusion at x={c0.cx:.2f} removed "
                    f"(one column: that diffusion's only contact)")
    raise NotApplicable("no contacted S/D diffusion")


def _parts(rects: list[Rect]) -> int:
    """Connected parts among ``rects`` that hold a Cont (a device terminal)."""
    return len({p for p, r in zip(components(rects, _touch), rects) if r.layer == "Cont"})


def _minus(r: Rect, box) -> list[Rect]:
    """``r`` less ``box`` as up to four rectangles."""
    x0, y0, x1, y1 = box
    if x0 >= r.x1 or x1 <= r.x0 or y0 >= r.y1 or y1 <= r.y0:
        return [r]
    out = []
    for bx in ((r.x0, r.y0, r.x1, y0), (r.x0, y1, r.x1, r.y1),
               (r.x0, max(r.y0, y0), x0, min(r.y1, y1)), (x1, max(r.y0, y0), r.x1, min(r.y1, y1))):
        if bx[2] - bx[0] > EPS and bx[3] - bx[1] > EPS:
            out.append(Rect(r.layer, *bx, r.net))
    return out


def plan_cut(shapes, net: str):
    """(layer, band box) of the first cut across a wire of ``net`` that splits its contacts."""
    r, tm = load_rules(), template()
    mine = [x for x in shapes.rects if x.net == net and x.layer in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2")]
    whole = _parts(mine)
    vias = [x for x in mine if x.layer in ("Cont", "Via1")]
    for layer, rule in WIRES.items():
        band = r[rule]
        for w in [x for x in mine if x.layer == layer]:
            vertical = w.h >= w.w
            lo, hi = (w.y0, w.y1) if vertical else (w.x0, w.x1)
            n = int((hi - lo) / tm.grid)
            for k in sorted(range(1, n), key=lambda k: abs(k - n / 2)):
                c = tm.snap(lo + k * tm.grid - band / 2)          # the band's edges on the grid
                box = ((w.x0 - 0.001, c, w.x1 + 0.001, c + band) if vertical
                       else (c, w.y0 - 0.001, c + band, w.y1 + 0.001))
                if any(v.x0 < box[2] + 0.05 and box[0] - 0.05 < v.x1 and v.y0 < box[3] + 0.05 and box[1] - 0.05 < v.y1
                       for v in vias):
                    continue
                cut = [p for x in mine for p in (_minus(x, box) if x.layer == layer else [x])]
                if _parts(cut) > whole:
                    return layer, tuple(round(v, 4) for v in box), w
    return None


def inner_node_cut(t, cell) -> str:
    """Open an internal net: a band cut across one of its wires."""
    nets = _internal(t.spec)
    if not nets:
        raise NotApplicable("no internal net")
    for net in nets:
        plan = plan_cut(t.layout.shapes, net)
        if plan:
            layer, box, w = plan
            gdsops.cut(cell, layer, box)
            where = f"y={(box[1] + box[3]) / 2:.3f}" if w.h >= w.w else f"x={(box[0] + box[2]) / 2:.3f}"
            return f"internal net {net} opened: {layer} cut at {where} (its contacts in two parts)"
    for net in nets:
        box = _diffusion_band(t, net)
        if box:
            gdsops.cut(cell, "Activ", box)
            return (f"internal net {net} (a diffusion between two series gates, no wire) opened: its "
                    f"Activ cut across at x={(box[0] + box[2]) / 2:.3f}")
    raise NotApplicable(f"no wire or diffusion of {', '.join(nets)} can be cut")


def _diffusion_band(t, net: str):
    """The Activ band between the two gates that a diffusion-only ``net`` joins, less Gat.d each
    side (the series node of a NOR's PMOS stack); None if ``net`` is not such a node."""
    spec, s, r = t.spec, t.layout.shapes, load_rules()
    h = template().height / 2
    for row, sd, side in (("n", spec.n_sd, lambda y: y < h), ("p", spec.p_sd, lambda y: y > h)):
        strips = [a for a in s.on("Activ") if a.net is None and side(a.cy)]
        gated = [i for i, g in enumerate(spec.gates) if getattr(g, row) is not None]
        for i in range(1, len(sd) - 1):
            if sd[i] != net or i - 1 not in gated or i not in gated:
                continue
            for a in strips:
                polys = sorted((g for g in s.on("GatPoly") if g.y0 < a.y1 and g.y1 > a.y0
                                and g.x0 >= a.x0 and g.x1 <= a.x1), key=lambda g: g.x0)
                k = gated.index(i)
                if len(polys) == len(gated) and k >= 1:
                    x0, x1 = polys[k - 1].x1 + r["Gat.d"], polys[k].x0 - r["Gat.d"]
                    if x1 > x0:
                        return (round(x0, 4), a.y0 - 0.001, round(x1, 4), a.y1 + 0.001)
    return None
