"""The frame every cell shares: VDD/VSS rails, both tap rings with their rail contacts, NWell, pSD.

Drawn only from template numbers, so any two cells abut (R0 beside R0, and MX rows sharing a rail).
"""

from __future__ import annotations

from ..template import Template, grid_x
from .geom import Rect, Shapes, centred


def ring(layer: str, x0: float, y0: float, x1: float, y1: float, w_x: float, w_y0: float,
         w_y1: float, min_hole: float, net: str) -> list[Rect]:
    """A closed loop of four rectangles; solid when the hole would be narrower than `min_hole`."""
    hx0, hx1, hy0, hy1 = x0 + w_x, x1 - w_x, y0 + w_y0, y1 - w_y1
    if hx1 - hx0 < min_hole or hy1 - hy0 < min_hole:
        return [Rect(layer, x0, y0, x1, y1, net)]
    return [Rect(layer, x0, y0, x1, hy0, net), Rect(layer, x0, hy1, x1, y1, net),
            Rect(layer, x0, hy0, hx0, hy1, net), Rect(layer, hx1, hy0, x1, hy1, net)]


def draw_frame(s: Shapes, t: Template, r, width: float, sites: int, has_pmos: bool) -> None:
    H, rw = t.height, t.ring_w
    half = rw / 2
    s.add(Rect("prBoundary", 0, 0, width, H))
    # Rails
    s.add(Rect("Metal1", 0, -t.rail_w / 2, width, t.rail_w / 2, "VSS"))
    s.add(Rect("Metal1", 0, H - t.rail_w / 2, width, H + t.rail_w / 2, "VDD"))
    s.pin("VSS", Rect("Metal1", 0, -t.rail_w / 2, width, t.rail_w / 2, "VSS"))
    s.pin("VDD", Rect("Metal1", 0, H - t.rail_w / 2, width, H + t.rail_w / 2, "VDD"))
    # pSD tap ring (p+ Activ) round the NMOS, its pSD, contacts under VSS
    for x in ring("Activ", -half, -half, width + half, t.n_ring_top_hi, rw, rw, rw, r["Act.b"], "VSS"):
        s.add(x)
    d = t.psd_enc     # pSD beyond the ring Activ on both its outer and inner edges
    for x in ring("pSD", -half - d, -half - d, width + half + d, t.psd_top, rw + 2 * d, rw + 2 * d,
                  rw + 2 * d, r["pSD.b"], None):
        s.add(x)
    # NWell tap ring (n+ Activ in NWell) round the PMOS, contacts under VDD
    for x in ring("Activ", -half, t.p_ring_bot_lo, width + half, H + half, rw, rw, rw, r["Act.b"], "VDD"):
        s.add(x)
    s.add(Rect("NWell", -t.nwell_side, t.nwell_lo, width + t.nwell_side, t.nwell_top))
    if has_pmos:
        s.add(Rect("pSD", t.psd_p_inset, t.p_ring_bot_hi + r["pSD.d1"], width - t.psd_p_inset,
                   H - half - r["pSD.d1"]))
    for j in range(sites):
        s.add(centred("Cont", grid_x(j), 0.0, t.cont, t.cont, "VSS"))
        s.add(centred("Cont", grid_x(j), H, t.cont, t.cont, "VDD"))
