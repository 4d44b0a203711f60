"""Can a router land a Via1 on every signal pin of a built cell?  The check over layout/access.py.

The generator keeps a usable landing on every signal pin while it wires Metal2 (layout/route.py);
this reads the finished layout back with the same definition (layout/access.py: a Via1 with its
Metal2 pad, M2.b from other nets' Metal2, V1.b from their Via1), so a cell drawn some other way
or damaged afterwards is still caught.  A pin with none has no via straight onto it; OpenROAD's
detailed router then stops with DRT-0073 "No access point".
"""

from __future__ import annotations

from ..cells.spec import RAILS
from ..layout.access import joint, pin_landings, usable
from ..rules import load_rules


def access_points(layout, pin: str, rules=None) -> list[tuple[float, float]]:
    """Via1 centres on `pin` that leave a legal Metal2 landing pad; empty when the pin is blocked."""
    r = rules or load_rules()
    m2, v1 = layout.shapes.on("Metal2"), layout.shapes.on("Via1")
    return [ld.xy for ld in pin_landings(layout.shapes.pins, pin, r) if usable(ld, pin, m2, v1, r)]


def blocked_pins(layout, rules=None) -> list[str]:
    """Signal pins of the cell with no Via1 access point, or, when each has one, the pins that
    cannot all be landed on at once (two pins whose only landings crowd each other)."""
    r = rules or load_rules()
    m2, v1 = layout.shapes.on("Metal2"), layout.shapes.on("Via1")
    pins = [p for p in layout.spec.ports if p not in RAILS]
    lands = {p: [ld for ld in pin_landings(layout.shapes.pins, p, r) if usable(ld, p, m2, v1, r)] for p in pins}
    alone = [p for p in pins if not lands[p]]
    if alone:
        return alone
    return [] if joint(lands, r) is not None else sorted(p for p in pins if len(lands[p]) <= 2)
