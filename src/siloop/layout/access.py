"""Pin access: where a router can land a Via1, with its Metal2 pad, on a cell's Metal1 pin.

A landing is a Via1 (V1.a square, Metal1 enclosure M1.c at the sides and M1.c1 at the ends of
the pin) at one position along the pin, with its Metal2 pad (enclosure M2.c on two sides and
M2.c1 on the other two, either way round, at least M2.a wide).  It is usable when the pad keeps
M2.b from every Metal2 of another net and the via keeps V1.b from every Via1 of another net.
The generator keeps one usable landing on every signal pin while it wires Metal2 (route.py);
a pin with none can only be reached by a Metal1 stub, which OpenROAD's detailed router does not
find (DRT-0073 "No access point").
"""

from __future__ import annotations

import math
from dataclasses import dataclass

from .geom import Rect

STEP = 0.005        # um, the kit's manufacturing grid


@dataclass(frozen=True)
class Landing:
    via: Rect
    pads: tuple[Rect, ...]      # the Metal2 pad, long side across and along the pin

    @property
    def xy(self) -> tuple[float, float]:
        return round(self.via.cx, 3), round(self.via.cy, 3)


def stub_length(r) -> float:
    """Length of the shortest Metal2 a router can leave on a Via1: the V1 endcaps (M2.c1) and
    the minimum Metal2 area (M2.d) at the minimum width (M2.a), on the manufacturing grid."""
    need = max(r["V1.a"] + 2 * r["M2.c1"], r["M2.d"] / r["M2.a"])
    return math.ceil(round(need / STEP, 6)) * STEP


def landings(pin: Rect, r) -> list[Landing]:
    """Every Via1 position along a Metal1 pin rectangle, on the manufacturing grid.

    Its pads are Metal2 stubs in Metal2's preferred (vertical) direction, M2.a wide and as long
    as the minimum area asks (stub_length): one reaching down from the via, one centred on it,
    one reaching up, each a landing of its own (so
    a search that rules out landings one wiring at a time never keeps a via whose every stub is
    blocked by different wirings).  A bare via pad is not enough: OpenROAD's router must leave M2.d of Metal2
    on the via (a stacked Via2 sits on it, or the wire runs on), and without room for it the
    detailed router stalls on Metal2 spacing and area violations round the pin.
    """
    via, m1c, m1e = r["V1.a"], r["M1.c"], r["M1.c1"]
    m2c, m2e, m2a = r["M2.c"], r["M2.c1"], r["M2.a"]
    vertical = pin.h >= pin.w
    if (pin.w if vertical else pin.h) < via + 2 * m1c - 1e-9:
        return []
    lo = (pin.y0 if vertical else pin.x0) + via / 2 + m1e
    hi = (pin.y1 if vertical else pin.x1) - via / 2 - m1e
    if hi < lo - 1e-9:
        return []
    hw = max(via / 2 + m2c, m2a / 2)
    L, cap = stub_length(r), via / 2 + m2e
    out = []
    for i in range(int(round((hi - lo) / STEP)) + 1):
        t = lo + i * STEP
        x, y = (pin.cx, t) if vertical else (t, pin.cy)
        v = Rect("Via1", round(x - via / 2, 4), round(y - via / 2, 4), round(x + via / 2, 4),
                 round(y + via / 2, 4), pin.net)
        for y0 in (y + cap - L, y - L / 2, y - cap):
            pad = Rect("Metal2", round(x - hw, 4), round(y0, 4), round(x + hw, 4), round(y0 + L, 4), pin.net)
            out.append(Landing(v, (pad,)))
    return out


def usable(land: Landing, net: str, m2: list[Rect], v1: list[Rect], r) -> bool:
    """The landing keeps V1.b from other nets' Via1 and one of its pads M2.b from their Metal2."""
    via, v1b = land.via, r["V1.b"] - 1e-9
    for s in v1:
        if s.net != net and _closer(via, s, v1b):
            return False
    m2b = r["M2.b"] - 1e-9
    others = [s for s in m2 if s.net != net]
    for pad in land.pads:
        x0, y0, x1, y1 = pad.x0, pad.y0, pad.x1, pad.y1
        for s in others:      # _closer(pad, s, m2b), inlined: the innermost loop of the search
            if s.x0 - x1 >= m2b or x0 - s.x1 >= m2b or s.y0 - y1 >= m2b or y0 - s.y1 >= m2b:
                continue
            if pad.gap(s) < m2b:
                break
        else:
            return True
    return False


def _closer(a: Rect, b: Rect, d: float) -> bool:
    """``a.gap(b) < d``, with the far pairs (apart by ``d`` along x or y alone) ruled out first."""
    if b.x0 - a.x1 >= d or a.x0 - b.x1 >= d or b.y0 - a.y1 >= d or a.y0 - b.y1 >= d:
        return False
    return a.gap(b) < d


def pin_landings(pins: dict[str, list[Rect]], net: str, r) -> list[Landing]:
    """Every landing on the Metal1 pin shapes of `net`."""
    return [ld for p in pins.get(net, []) if p.layer == "Metal1" for ld in landings(p, r)]


def _apart(a: Landing, b: Landing, r) -> bool:
    """Two landings of different pins used together: V1.b between the vias, M2.b between some pads."""
    if a.via.gap(b.via) < r["V1.b"] - 1e-9:
        return False
    return any(pa.gap(pb) >= r["M2.b"] - 1e-9 for pa in a.pads for pb in b.pads)


def joint(choices: dict[str, list[Landing]], r, cap: int = 40) -> dict[str, Landing] | None:
    """One landing per pin such that every two of them can be used at once (a router lands on all
    pins of an instance together); None if no such choice exists.  Pins with the fewest landings
    are chosen first; a pin with many is tried at `cap` evenly spread positions."""
    def spread(lds):
        if len(lds) <= cap:
            return lds
        step = (len(lds) - 1) / (cap - 1)
        return [lds[round(i * step)] for i in range(cap)]
    order = sorted(choices, key=lambda p: (len(choices[p]), p))
    pick: dict[str, Landing] = {}

    def go(k: int) -> bool:
        if k == len(order):
            return True
        for ld in spread(choices[order[k]]):
            if all(_apart(ld, other, r) for other in pick.values()):
                pick[order[k]] = ld
                if go(k + 1):
                    return True
                del pick[order[k]]
        return False

    return dict(pick) if go(0) else None
