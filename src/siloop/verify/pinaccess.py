"""Can a router land a Via1 on every signal pin?  A geometric pin-access check of one cell.

For each Metal1 pin shape we slide a Via1 (V1.a square, M1 enclosure M1.c / endcap M1.c1 inside
the pin) along the pin and put the Metal2 landing pad on it (M2.c side / M2.c1 endcap
enclosure, at least M2.a wide).  A position is usable when the pad keeps M2.b from every Metal2
shape of another net and the via keeps V1.b from every Via1 of another net.  A pin with no usable
position has no via straight onto it: a router must reach it by a Metal1 stub (planar access)
or not at all (OpenROAD's detailed router stops with DRT-0073 "No access point").
"""

from __future__ import annotations

from ..cells.spec import RAILS
from ..layout.geom import Rect
from ..rules import load_rules

STEP = 0.005        # um, the kit's manufacturing grid


def _gap(a: tuple[float, float, float, float], b: Rect) -> float:
    """Euclidean distance between rectangle a (x0, y0, x1, y1) and b; 0 when they touch or overlap."""
    dx = max(b.x0 - a[2], a[0] - b.x1, 0.0)
    dy = max(b.y0 - a[3], a[1] - b.y1, 0.0)
    return (dx * dx + dy * dy) ** 0.5


def access_points(layout, pin: str, rules=None) -> list[tuple[float, float]]:
    """Via1 centres on `pin` that leave a legal Metal2 landing pad; empty when the pin is blocked."""
    r = rules or load_rules()
    via, m1c, m1e = r["V1.a"], r["M1.c"], r["M1.c1"]
    m2c, m2e, m2a, m2b, v1b = r["M2.c"], r["M2.c1"], r["M2.a"], r["M2.b"], r["V1.b"]
    others_m2 = [s for s in layout.shapes.on("Metal2") if s.net != pin]
    others_v1 = [s for s in layout.shapes.on("Via1") if s.net != pin]
    found = []
    for p in layout.shapes.pins[pin]:
        if p.layer != "Metal1":
            continue
        vertical = p.h >= p.w
        cx = (p.x0 + p.x1) / 2
        cy = (p.y0 + p.y1) / 2
        lo = (p.y0 if vertical else p.x0) + via / 2 + m1e
        hi = (p.y1 if vertical else p.x1) - via / 2 - m1e
        if (p.w if vertical else p.h) < via + 2 * m1c:
            continue
        n = int(round((hi - lo) / STEP)) if hi >= lo else -1
        for i in range(n + 1):
            t = lo + i * STEP
            x, y = (cx, t) if vertical else (t, cy)
            v = (x - via / 2, y - via / 2, x + via / 2, y + via / 2)
            if any(_gap(v, s) < v1b for s in others_v1):
                continue
            for ex, ey in ((m2c, m2e), (m2e, m2c)):
                hx, hy = max(via / 2 + ex, m2a / 2), max(via / 2 + ey, m2a / 2)
                pad = (x - hx, y - hy, x + hx, y + hy)
                if all(_gap(pad, s) >= m2b - 1e-9 for s in others_m2):
                    found.append((round(x, 3), round(y, 3)))
                    break
    return found


def blocked_pins(layout, rules=None) -> list[str]:
    """Signal pins of the cell with no Via1 access point."""
    return [p for p in layout.spec.ports if p not in RAILS and not access_points(layout, p, rules)]
