"""Spacing damages: one edge of one shape moved so that one space (or notch) is 5 nm under its
rule, which the kit DRC must name, and its twin moved to exactly the rule, which must be clean.

A **tab**: part of one shape's edge, facing another shape of the same layer across a gap wider
than the rule, is moved toward it (a rectangle added on that edge) until the gap is the rule less
5 nm (the damage) or exactly the rule (the control). The tab is the only thing that changes, so
it must keep every other rule the kit checks near it: it stays at least the rule away from every
other shape of its layer, and (by the kit rule names) from the layers it must keep clear of
(a GatPoly tab from Activ by Gat.d and from Cont on Activ by Cnt.f; an Activ tab from GatPoly by
Gat.d, from Cont on GatPoly by Cnt.e, and inside or outside pSD and NWell as the shape it grows
from, by pSD.c/c1/d/d1 and NW.c/d/e/f1.digibnd). Where no shape can be approached so (a fill
cell's tap blocks sit at the well rules' limits on every side), a **notch**: a slot, the rule less
5 nm (or the rule) wide, is cut into the edge of one tap shape, clear of its Cont.

``metal1``: a Metal1 tab (M1.b). ``frontend``: a GatPoly tab (Gat.b) where the cell has two gate
nets side by side, else an Activ tab (Act.b), else an Activ notch. Candidates are tried in a
fixed order (signal shapes before rails, the smallest move first), so a cell always gets the
same damage.
"""

from __future__ import annotations

import dataclasses
from dataclasses import dataclass

from siloop.cells.spec import RAILS
from siloop.layout.geom import Rect, components
from siloop.rules import load_rules
from siloop.template import template

WHICH = ("metal1", "frontend")
UNDER = 0.005                 # the damage: 5 nm under the rule
WINDOW = {"Metal1": 0.24, "GatPoly": 0.2, "Activ": 0.3}   # tab length along the edge (M1.e: < 1 um run)
WIDTH = {"Metal1": "M1.a", "GatPoly": "Gat.a", "Activ": "Act.a"}
EPS = 1e-6


@dataclass(frozen=True)
class Move:
    """A tab or a notch: where, on which layer, under which rule; ``box(d)`` for a gap of ``d``."""

    layer: str
    rule: str
    kind: str                 # "tab" or "notch"
    what: str
    a: Rect
    b: Rect | None
    axis: str                 # "x" or "y": the direction the edge moves
    sign: int                 # +1: toward larger x or y
    lo: float                 # the window along the edge
    hi: float
    face: float               # a's edge coordinate
    far: float                # b's facing edge (tab) or the slot's depth end (notch)

    def box(self, gap: float) -> tuple[float, float, float, float]:
        if self.kind == "tab":
            end = self.far - self.sign * gap
        else:
            end = self.far
        u0, u1 = sorted((self.face, end))
        if self.kind == "notch":
            v0 = template().snap((self.lo + self.hi - gap) / 2)     # on the grid, as the kit checks
            v1 = v0 + gap
        else:
            v0, v1 = self.lo, self.hi
        box = (u0, v0, u1, v1) if self.axis == "x" else (v0, u0, v1, u1)
        return tuple(round(v, 4) for v in box)


def _dist(b, r: Rect) -> float:
    """Euclidean gap between the box ``b`` and ``r``."""
    return Rect(r.layer, *b).gap(r)


def _overlaps(b, r: Rect) -> bool:
    return b[0] < r.x1 - EPS and r.x0 < b[2] - EPS and b[1] < r.y1 - EPS and r.y0 < b[3] - EPS


def _inside(b, rects: list[Rect], margin: float) -> bool:
    """``b`` grown by ``margin`` lies inside the union of ``rects`` (tested on a grid of points)."""
    x0, y0, x1, y1 = b[0] - margin, b[1] - margin, b[2] + margin, b[3] + margin
    n = 8
    pts = [(x0 + (x1 - x0) * i / n, y0 + (y1 - y0) * j / n) for i in range(n + 1) for j in range(n + 1)]
    return all(any(r.x0 - EPS <= x <= r.x1 + EPS and r.y0 - EPS <= y <= r.y1 + EPS for r in rects) for x, y in pts)


def _groups(rects: list[Rect]) -> dict[Rect, int]:
    """Touching or overlapping rectangles of one layer: one merged shape each."""
    return dict(zip(rects, components(rects, lambda a, b: a.gap(b) < EPS)))


class _Context:
    """The cell's shapes and the rules a moved edge must keep."""

    def __init__(self, shapes):
        self.s = shapes
        self.r = load_rules()
        self.on = {L: shapes.on(L) for L in ("Activ", "GatPoly", "Metal1", "Cont", "pSD", "NWell")}

    def implant_ok(self, a: Rect, b) -> bool:
        """An Activ box ``b`` grown from ``a``: in the same pSD and NWell as ``a``, by their rules."""
        r = self.r
        psd, nw = self.on["pSD"], self.on["NWell"]
        p_plus = any(_overlaps((a.x0, a.y0, a.x1, a.y1), p) for p in psd)
        in_nw = any(_overlaps((a.x0, a.y0, a.x1, a.y1), n) for n in nw)
        if p_plus:
            ok_psd = _inside(b, psd, r["pSD.c"] if in_nw else r["pSD.c1"])
        else:
            ok_psd = all(_dist(b, p) >= (r["pSD.d1"] if in_nw else r["pSD.d"]) - EPS for p in psd)
        if in_nw:
            ok_nw = _inside(b, nw, r["NW.c"] if p_plus else r["NW.e"])
        else:
            ok_nw = all(_dist(b, n) >= (r["NW.f1.digibnd"] if p_plus else r["NW.d"]) - EPS for n in nw)
        return ok_psd and ok_nw

    def others_ok(self, layer: str, a: Rect, box) -> bool:
        """The layers a moved edge of ``layer`` must keep clear of."""
        r = self.r
        conts = self.on["Cont"]
        if layer == "GatPoly":
            on_act = [c for c in conts if any(_overlaps((c.x0, c.y0, c.x1, c.y1), x) for x in self.on["Activ"])]
            return all(_dist(box, x) >= r["Gat.d"] - EPS for x in self.on["Activ"]) and \
                all(_dist(box, c) >= r["Cnt.f"] - EPS for c in on_act)
        if layer == "Activ":
            on_poly = [c for c in conts if any(_overlaps((c.x0, c.y0, c.x1, c.y1), g) for g in self.on["GatPoly"])]
            return all(_dist(box, g) >= r["Gat.d"] - EPS for g in self.on["GatPoly"]) and \
                all(_dist(box, c) >= r["Cnt.e"] - EPS for c in on_poly) and self.implant_ok(a, box)
        return True


def _rail(r: Rect) -> bool:
    return r.net in RAILS


def _name(r: Rect) -> str:
    """How the move names a shape: its net, a tap or a rail by its rail's name, else diffusion."""
    if r.layer == "Activ":
        return f"the {r.net} tap" if r.net in RAILS else "a transistor's diffusion"
    return f"the {r.net} rail" if r.net in RAILS and r.w > r.h else f"net {r.net}"


def tabs(ctx: _Context, layer: str, rule: str) -> list[Move]:
    """Every tab of ``layer`` that moves one edge toward another shape keeping every other rule,
    in the fixed order: signal shapes first, then the smallest move."""
    S = ctx.r[rule]
    tm = template()
    rects = ctx.on[layer]
    group = _groups(rects)
    win = WINDOW[layer]
    out = []
    for a in rects:
        for b in rects:
            if group[a] == group[b]:
                continue
            for axis in ("x", "y"):
                a0, a1, b0, b1 = (a.x0, a.x1, b.x0, b.x1) if axis == "x" else (a.y0, a.y1, b.y0, b.y1)
                c0, c1, d0, d1 = (a.y0, a.y1, b.y0, b.y1) if axis == "x" else (a.x0, a.x1, b.x0, b.x1)
                if b0 >= a1:
                    sign, face, far = 1, a1, b0
                elif a0 >= b1:
                    sign, face, far = -1, a0, b1
                else:
                    continue
                gap = abs(far - face)
                lo, hi = max(c0, d0), min(c1, d1)
                if gap < S + 2 * UNDER or hi - lo < ctx.r[WIDTH[layer]] - EPS:
                    continue
                widths = sorted({min(win, tm.snap(hi - lo)), min(ctx.r[WIDTH[layer]] + 0.05, tm.snap(hi - lo))},
                                reverse=True)
                placed = (Move(layer, rule, "tab", "", a, b, axis, sign, v0, round(v0 + w, 4), face, far)
                          for w in widths for v0 in (tm.snap((lo + hi - w) / 2), tm.snap(lo), tm.snap(hi - w)))
                m = next((m for m in placed if _clear(ctx, m, S, group, others=True)
                          and _clear(ctx, m, S - UNDER, group, others=False)), None)
                if m is None:
                    continue
                what = (f"{layer} edge of {_name(a)} moved {gap - S:.3f} um toward "
                        f"{_name(b)}: {rule} gap {gap:.3f} um -> {{gap}} um")
                out.append((_rail(a) or _rail(b), round(gap, 4), a.x0, a.y0, axis, sign, -round(m.hi - m.lo, 4),
                            m.lo, dataclasses.replace(m, what=what)))
    out.sort(key=lambda t: t[:8])
    return [t[-1] for t in out]


def _clear(ctx: _Context, m: Move, gap: float, group: dict, others: bool) -> bool:
    """The move at ``gap`` comes nearer than its rule to nothing of its layer but its target;
    with ``others``, it keeps every other rule too (the control must be clean: the damage may
    break a rule whose limit sits at the same place, as pSD.d beside Act.b at a tap ring)."""
    box = m.box(gap)
    if box[2] - box[0] < EPS or box[3] - box[1] < EPS:
        return False
    S = ctx.r[m.rule]
    for r in ctx.on[m.layer]:
        d = _dist(box, r)
        if group[r] == group[m.b]:
            if d < gap - EPS:
                return False
        elif group[r] == group[m.a]:
            if EPS < d < S - EPS:
                return False
        elif d < S - EPS:
            return False
    return not others or ctx.others_ok(m.layer, m.a, box)


def notches(ctx: _Context, layer: str, rule: str) -> list[Move]:
    """Slots cut into a tap shape (rail net) of ``layer``: from one edge, as deep as leaves the
    shape its width rule, away from its Cont by Cnt.c."""
    r = ctx.r
    S, width = r[rule], r[WIDTH[layer]]
    tm = template()
    out = []
    for a in ctx.on[layer]:
        if not _rail(a):
            continue
        for axis, sign in (("y", 1), ("y", -1), ("x", 1), ("x", -1)):
            thick = a.h if axis == "y" else a.w
            along0, along1 = (a.x0, a.x1) if axis == "y" else (a.y0, a.y1)
            depth = tm.snap(min(thick - width - 0.05, 0.3))
            if depth < 0.1 or along1 - along0 < S + 2 * width + 0.1:
                continue
            face = (a.y1 if sign > 0 else a.y0) if axis == "y" else (a.x1 if sign > 0 else a.x0)
            mid = tm.snap((along0 + along1) / 2)
            m = Move(layer, rule, "notch", "", a, None, axis, sign, mid - S, mid + S, face, face - sign * depth)
            box = m.box(S)
            if any(_dist(box, c) < r["Cnt.c"] - EPS for c in ctx.on["Cont"]):
                continue
            what = f"{layer} notch {{gap}} um wide, {depth:.2f} um deep, cut into the {a.net} tap: {rule}"
            out.append(dataclasses.replace(m, what=what))
    return out


def find(shapes, which: str) -> Move:
    """The move of ``which`` ("metal1" or "frontend") for a cell drawn as ``shapes``."""
    from .mutations import NotApplicable
    ctx = _Context(shapes)
    if which == "metal1":
        cands = tabs(ctx, "Metal1", "M1.b")
    else:
        cands = tabs(ctx, "GatPoly", "Gat.b") or tabs(ctx, "Activ", "Act.b") or notches(ctx, "Activ", "Act.b")
    if not cands:
        raise NotApplicable(f"no {which} edge can move to its spacing rule without breaking another")
    return cands[0]


def apply(move: Move, cell, gap: float) -> str:
    """Draw ``move`` at ``gap`` into the flattened gdstk ``cell``; what was done."""
    from . import gdsops
    box = move.box(gap)
    (gdsops.add if move.kind == "tab" else gdsops.cut)(cell, move.layer, box)
    return move.what.format(gap=f"{gap:.3f}") + f" (rule {load_rules()[move.rule]:g} um)"
