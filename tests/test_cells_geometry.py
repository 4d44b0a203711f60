"""Check 6 (geometry facts) and the build: rings closed and tied, rails and edges where the
template says, library views current, the build cached."""

import gdstk
import pytest

from siloop.cells import catalogue
from siloop.layout.cell import generate
from siloop.layout.geom import Rect
from siloop.template import template

CELLS = list(catalogue())


def _merged(rects):
    polys = [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in rects]
    return gdstk.boolean(polys, [], "or", precision=1e-4)


def _inside(r: Rect, rects) -> bool:
    return any(o.x0 <= r.x0 and o.y0 <= r.y0 and o.x1 >= r.x1 and o.y1 >= r.y1 for o in rects)


def _closed(frame, hole) -> bool:
    """Solid, or exactly one hole that touches no side of the frame (an opened ring would)."""
    if not hole:
        return True
    (fx0, fy0), (fx1, fy1) = frame.bounding_box()
    inner = [h for h in hole if h.bounding_box()[0][0] > fx0 + 1e-6 and h.bounding_box()[0][1] > fy0 + 1e-6
             and h.bounding_box()[1][0] < fx1 - 1e-6 and h.bounding_box()[1][1] < fy1 - 1e-6]
    return len(hole) == 1 and len(inner) == 1


def test_a_cut_ring_is_not_closed():
    frame = gdstk.rectangle((0, 0), (2, 2))
    u = _merged([Rect("Activ", 0, 0, 2, 0.3), Rect("Activ", 0, 0, 0.3, 2), Rect("Activ", 1.7, 0, 2, 2)])
    assert not _closed(frame, gdstk.boolean(frame, u, "not", precision=1e-4))
    loop = _merged([Rect("Activ", 0, 0, 2, 0.3), Rect("Activ", 0, 1.7, 2, 2), Rect("Activ", 0, 0, 0.3, 2),
                    Rect("Activ", 1.7, 0, 2, 2)])
    assert _closed(frame, gdstk.boolean(frame, loop, "not", precision=1e-4))


@pytest.mark.parametrize("name", CELLS)
def test_tap_rings_closed_and_tied(name):
    t = template()
    lay = generate(catalogue()[name])
    s = lay.shapes
    for net, rail_y in (("VSS", 0.0), ("VDD", t.height)):
        ring = [r for r in s.on("Activ") if r.net == net]
        merged = _merged(ring)
        assert len(merged) == 1, f"{name}: {net} ring is not one piece"
        # A closed loop: the merged outline has a hole (or the ring is solid in a narrow filler)
        frame = gdstk.rectangle((min(r.x0 for r in ring), min(r.y0 for r in ring)),
                                (max(r.x1 for r in ring), max(r.y1 for r in ring)))
        hole = gdstk.boolean(frame, merged, "not", precision=1e-4)
        assert _closed(frame, hole), f"{name}: {net} ring is not closed"
        # Tied: contacts on the ring under the rail Metal1
        rail = [r for r in s.on("Metal1") if r.net == net and r.y0 <= rail_y <= r.y1 and r.w >= lay.width - 1e-6]
        assert rail and rail[0].h == pytest.approx(t.rail_w)
        conts = [c for c in s.on("Cont") if c.net == net and abs(c.cy - rail_y) < 1e-6]
        assert len(conts) >= lay.sites
        assert all(_inside(c, ring) and _inside(c, rail) for c in conts)


@pytest.mark.parametrize("name", CELLS)
def test_edges_where_the_template_says(name):
    t = template()
    lay = generate(catalogue()[name])
    s = lay.shapes
    nw = s.on("NWell")
    assert len(nw) == 1 and nw[0].y0 == pytest.approx(t.nwell_lo) and nw[0].y1 == pytest.approx(t.nwell_top)
    assert nw[0].x0 == pytest.approx(-t.nwell_side) and nw[0].x1 == pytest.approx(lay.width + t.nwell_side)
    psd_top = max(r.y1 for r in s.on("pSD") if r.y0 < t.nwell_lo)
    assert psd_top == pytest.approx(t.psd_top)
    assert lay.width == pytest.approx(lay.sites * t.site_w)
    # GatPoly never touches ring Activ (that would be a transistor in the ring)
    rings = [r for r in s.on("Activ") if r.net in ("VDD", "VSS")]
    for p in s.on("GatPoly"):
        assert all(p.gap(r) > 0 for r in rings), f"{name}: GatPoly on a ring"


def test_template_doc_is_current():
    from siloop.template_doc import DOC, render
    assert DOC.read_text() == render(), "docs/template.md is stale: run `siloop template`"


def test_template_fits_the_rules():
    from siloop.rules import load_rules
    t, r = template(), load_rules()
    assert t.ring_w >= r["Act.a"] and t.ring_w >= r["Cnt.a"] + 2 * r["Cnt.c"] - 1e-9
    assert t.nwell_side - t.ring_w / 2 >= r["NW.e"] - 1e-9           # NWell encloses the n+ ring
    assert t.p_ring_bot_lo - t.nwell_lo >= r["NW.e"] - 1e-9
    assert t.nwell_lo - t.n_ring_top_hi >= r["NW.f"] - 1e-9          # NWell clear of the p+ ring
    assert t.rail_w >= t.cont + 2 * r["M1.c1"] - 1e-9
    assert t.psd_ring_w >= r["pSD.a"] - 1e-9
    assert t.height == pytest.approx(12 * 0.42)
    assert t.wn_max > 0.7 and t.wp_max > 1.1                            # the kit inv_1 fits one finger


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """The library views regenerated from the sources now, in a folder of their own."""
    from siloop.build import write_library
    return write_library(tmp_path_factory.mktemp("views"))


def test_library_views_are_current(views):
    """lib/siloop.{cdl,lef,v} as committed are what the sources give (builds never write lib/)."""
    from siloop.build import LIB_DIR
    from siloop.publish import differences
    assert not differences(LIB_DIR, views), "run `siloop publish`: " + "; ".join(differences(LIB_DIR, views))


@pytest.mark.parametrize("view,old,new", [
    ("siloop.lef", "sl_nor2_1", 0.48),            # a pin RECT of sl_nor2_1 moved by one site
    ("siloop.cdl", "sl_nor2_1", "swap"),          # two nets of one transistor swapped
    ("siloop.v", "sl_nor2_1", "function"),        # the model computes OR instead of NOR
])
def test_a_damaged_committed_view_is_caught(views, tmp_path, view, old, new):
    import re
    import shutil
    from siloop.build import LIB_DIR, VIEWS
    from siloop.publish import differences
    for name in VIEWS:
        shutil.copy(LIB_DIR / name, tmp_path / name)
    text = (tmp_path / view).read_text()
    body = re.search(rf"(MACRO|\.SUBCKT|module) {old}\b.*?(END {old}|\.ENDS|endmodule)", text, re.S)[0]
    if new == 0.48:
        m = re.search(r"PIN A\b.*?RECT (\S+) ", body, re.S)
        bad = body[:m.start(1)] + f"{float(m[1]) + new:.3f}" + body[m.end(1):]
    elif new == "swap":
        m = re.search(r"^(M\S+) (\S+) (\S+) ", body, re.M)
        bad = body[:m.start(2)] + f"{m[3]} {m[2]}" + body[m.end(3):]
    else:
        bad = body.replace("~(", "(", 1)
    assert bad != body
    (tmp_path / view).write_text(text.replace(body, bad))
    diff = differences(tmp_path, views)
    assert len(diff) == 1 and diff[0].startswith(view), diff


@pytest.mark.parametrize("name", CELLS)
def test_every_transistor_within_tap_distance_of_its_ring(name):
    """No point of a transistor's Activ farther than the hardening table's tap distance from its ring."""
    from siloop.template import load_hardening
    limit = load_hardening()["tap_distance"]["value"]
    s = generate(catalogue()[name]).shapes
    for act in [r for r in s.on("Activ") if r.net is None]:
        ring_net = "VSS" if act.y1 < template().nwell_lo else "VDD"
        ring = [r for r in s.on("Activ") if r.net == ring_net]
        corners = [(x, y) for x in (act.x0, act.cx, act.x1) for y in (act.y0, act.cy, act.y1)]
        worst = max(min(Rect("p", x, y, x + 1e-4, y + 1e-4).gap(r) for r in ring) for x, y in corners)
        assert worst <= limit, f"{name}: Activ point {worst:.2f} um from its {ring_net} ring"


SEQ = [n for n in CELLS if catalogue()[n].storage]


def _drains(lay, net):
    """The S/D diffusion of `net` in the transistor rows: each contacted column, gate edge to gate edge."""
    t = template()
    from siloop.rules import load_rules
    r = load_rules()
    half = t.cont / 2 + r["Cnt.f"]
    rows = [(t.n_act_lo, t.n_act_lo + lay.spec.wn), (t.p_act_hi - lay.spec.wp, t.p_act_hi)]
    out = []
    for c in lay.shapes.on("Cont"):
        for y0, y1 in rows:
            if c.net == net and y0 <= c.cy <= y1:
                out.append(Rect("Activ", c.cx - half, y0, c.cx + half, y1))
    return out


@pytest.mark.parametrize("name", SEQ)
def test_storage_drains_marked_and_spaced(name):
    """Each latch's two storage nodes are marked in the layout and their drains sit at least the
    hardening table's storage_drain_spacing apart (edge to edge)."""
    from siloop.layout.cell import STORAGE_MARK
    from siloop.template import load_hardening
    lay = generate(catalogue()[name])
    spacing = load_hardening()["storage_drain_spacing"]["value"]
    marked = {text[len(STORAGE_MARK):] for text, _, _ in lay.shapes.marks if text.startswith(STORAGE_MARK)}
    for a, b in lay.spec.storage:
        assert {a, b} <= marked, f"{name}: storage nodes {a}, {b} not both marked ({marked})"
        da, db = _drains(lay, a), _drains(lay, b)
        assert da and db
        gap = min(x.gap(y) for x in da for y in db)
        assert gap >= spacing - 1e-6, f"{name}: drains of {a} and {b} only {gap:.3f} um apart (< {spacing})"

