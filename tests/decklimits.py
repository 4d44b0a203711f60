"""Planted layouts at the hardening deck's two distance limits, their truth set by their geometry.

It imports nothing of siloop: it reads the two limits from a hardening table with `tomllib`, plans
each case's rectangles from them, computes each case's true distance with its own arithmetic,
draws the cases with KLayout's Python module and reads the deck's report with KLayout's rdb module.

A case is a dict in the form of ../shared/cases/c-deck-limits/expected.json: ``rects_um`` (a
``box`` x1 y1 x2 y2, or a ``ring``: an ``outer`` box less a ``hole``, one box or a list of boxes
whose union is the hole), ``labels_um`` (``text`` ``at`` on ``layer``), ``deck_args`` (``pairs``,
"a:b;c:d"). The cases planned here say, for each judged rule, where each of its items must lie
(``items``: {rule: [box, ...]}: at least one item in each box and none elsewhere in the case;
an empty list means none) and the distance that decides (``dist``).

- STOR.a, the storage-drain spacing (a violation is a distance below the limit): two 0.5 um
  n+ drains marked ``siloop_storage:m1`` / ``m2`` in one prBoundary one row high, apart across x,
  across y, or corner to corner (a 3-4-5 offset, Euclidean), at the limit, one database unit and
  10 nm each side of it (3 and 10 nm corner to corner, where a distance is not on the grid); a
  cell with two pairs of which one alone is too close, in both orders; a drain that holds both
  nodes of a pair.
- TAP.a / TAP.b, the tap distance (a violation is a distance above the limit), NMOS in a p+ (pSD)
  ring and PMOS in an n+ (NWell) ring: a 0.1 um Activ at the centre of a hole whose narrow side
  (across x, or across y) is twice the limit, and that +- 2 database units and 20 nm; a 0.1 um
  Activ in the corner square of an L-shaped hole, its farthest point nearer than the limit to
  neither straight edge but 5 and 10 nm inside or past it from the corner of the ring that juts
  into the hole; two holes of which one alone is too wide, in both orders; an NMOS and a PMOS ring
  of which one alone fails, in both orders.
"""

from __future__ import annotations

import math
import tomllib
from pathlib import Path

DBU = 0.001
ROW = 5.04                      # the prBoundary height of one row (lib/siloop.lef SITE)
ACTIV, PSD, NWELL, TEXT, PRB = (1, 0), (14, 0), (31, 0), (63, 0), (189, 0)
MARK = "siloop_storage:"
RING_W = 0.3                    # tap ring Activ width
PITCH = 6.0                     # space between the placed cases of one layout


def limits(table: Path) -> tuple[float, float]:
    """(storage_drain_spacing, tap_distance) of a hardening table, in um."""
    data = tomllib.loads(Path(table).read_text())
    return float(data["storage_drain_spacing"]["value"]), float(data["tap_distance"]["value"])


def _g(x: float) -> float:
    """``x`` on the database grid."""
    return round(x / DBU) * DBU


def _box(layer, *box):
    return {"layer": list(layer), "box": [_g(v) for v in box]}


def _label(text, x, y):
    return {"layer": list(TEXT), "text": text, "at": [_g(x), _g(y)]}


# ---------------------------------------------------------------- STOR.a: storage drains

def _drain(net, x, y, s=0.5):
    return [_box(ACTIV, x, y, x + s, y + s)], [_label(MARK + net, x + s / 2, y + s / 2)]


def _stor(name, drains, dist, limit, fail_between, pairs="m1:m2"):
    """A case of marked drains [(net, x, y)] in one prBoundary one row high; ``fail_between``: the
    drains whose gap holds each STOR.a item that must be reported."""
    rects, labels = [_box(PRB, 0, 0, 8.0, ROW)], []
    for net, x, y in drains:
        r, t = _drain(net, x, y)
        rects += r
        labels += t
    items = []
    for a, b in fail_between:
        xa, ya, xb, yb = a[1], a[2], b[1], b[2]
        items.append([_g(min(xa, xb)), _g(min(ya, yb)), _g(max(xa, xb) + 0.5), _g(max(ya, yb) + 0.5)])
    return {"name": name, "rects_um": rects, "labels_um": labels, "deck_args": {"pairs": pairs},
            "items": {"STOR.a": items}, "dist": dist, "limit": limit}


def stor_cases(d: float) -> list[dict]:
    out = []
    x0, y0 = 1.0, 1.0
    for dd in (-0.010, -DBU, 0.0, DBU, 0.010):
        gap = _g(d + dd)
        tag = f"{'m' if dd < 0 else 'p'}{abs(round(dd / DBU))}"
        for kind, (dx, dy) in (("x", (0.5 + gap, 0.0)), ("y", (0.0, 0.5 + gap))):
            a, b = ("m1", x0, y0), ("m2", _g(x0 + dx), _g(y0 + dy))
            out.append(_stor(f"stor_{kind}_{tag}", [a, b], gap, d, [(a, b)] if gap < d else []))
    for dd in (-0.010, -0.003, 0.0, 0.003, 0.010):
        ox, oy = _g(0.6 * (d + dd)), _g(0.8 * (d + dd))      # corner to corner, a 3-4-5 offset
        dist = math.hypot(ox, oy)
        assert dist == d or abs(dist - d) >= 0.002, (d, dd, dist)   # clearly on one side
        tag = f"{'m' if dd < 0 else 'p'}{abs(round(dd / DBU))}"
        a, b = ("m1", x0, y0), ("m2", _g(x0 + 0.5 + ox), _g(y0 + 0.5 + oy))
        out.append(_stor(f"stor_xy_{tag}", [a, b], dist, d, [(a, b)] if dist < d - 1e-9 else []))
    # two pairs in one cell, one too close by one database unit, in both orders
    near, ok = _g(d - DBU), _g(d)
    for bad in ("m", "s"):
        gaps = {"m": near if bad == "m" else ok, "s": near if bad == "s" else ok}
        a, b = ("m1", 1.0, 1.0), ("m2", _g(1.5 + gaps["m"]), 1.0)
        c, e = ("s1", 1.0, 3.5), ("s2", _g(1.5 + gaps["s"]), 3.5)
        out.append(_stor(f"stor_two_pairs_{bad}_near", [a, b, c, e], near, d,
                         [(a, b)] if bad == "m" else [(c, e)], pairs="m1:m2;s1:s2"))
    # one drain holding both nodes of the pair (the rule's other term)
    case = _stor("stor_one_drain", [("m1", 1.0, 1.0)], 0.0, d, [])
    case["labels_um"].append(_label(MARK + "m2", 1.25, 1.25))
    case["items"]["STOR.a"] = [[1.0, 1.0, 1.5, 1.5]]
    out.append(case)
    return out


# ---------------------------------------------------------------- TAP: tap distance

def _ring(outer, holes, pmos: bool):
    """A tap ring: Activ ``outer`` less the ``holes``; under pSD (NMOS ring) or in NWell (PMOS)."""
    x1, y1, x2, y2 = outer
    rects = [{"layer": list(ACTIV), "ring": {"outer": [_g(v) for v in outer],
                                            "hole": [[_g(v) for v in h] for h in holes]}}]
    if pmos:
        rects.append(_box(NWELL, x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5))
    else:
        rects.append({"layer": list(PSD), "ring": {
            "outer": [_g(v) for v in (x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)],
            "hole": [[_g(v) for v in (h[0] + 0.05, h[1] + 0.05, h[2] - 0.05, h[3] - 0.05)] for h in holes]}})
    return rects


def _transistor(cx, cy, pmos: bool, s=0.1):
    """A 0.1 um transistor Activ centred at (cx, cy): n+ (no pSD) or p+ (pSD over it)."""
    box = [cx - s / 2, cy - s / 2, cx + s / 2, cy + s / 2]
    rects = [_box(ACTIV, *box)]
    if pmos:
        rects.append(_box(PSD, box[0] - 0.05, box[1] - 0.05, box[2] + 0.05, box[3] + 0.05))
    return rects, [_g(v) for v in box]


def _rule(pmos):
    return "TAP.b" if pmos else "TAP.a"


def _rect_hole(w, h, pmos, x0=0.0):
    """A w x h hole (origin x0, 0), a transistor at its centre: farthest point min(w, h) / 2."""
    rects = _ring((x0 - RING_W, -RING_W, x0 + w + RING_W, h + RING_W), [(x0, 0, x0 + w, h)], pmos)
    t, box = _transistor(_g(x0 + w / 2), _g(h / 2), pmos)
    dist = min(w, h) / 2
    return rects + t, box, dist


def tap_cases(d: float) -> list[dict]:
    out = []
    for pmos in (False, True):
        rule, dev = _rule(pmos), ("p" if pmos else "n")
        for dd in (-0.020, -2 * DBU, 0.0, 2 * DBU, 0.020):
            narrow = _g(2 * d + dd)
            tag = f"{'m' if dd < 0 else 'p'}{abs(round(dd / DBU))}"
            for kind, (w, h) in (("x", (narrow, 2 * narrow)), ("y", (2 * narrow, narrow))):
                rects, box, dist = _rect_hole(w, h, pmos)
                out.append({"name": f"tap_{dev}_{kind}_{tag}", "rects_um": rects, "labels_um": [],
                            "deck_args": {}, "items": {rule: [box] if dist > d else []},
                            "dist": dist, "limit": d})
        # L-shaped hole: arms W = 2d - 0.2 wide (every point of an arm within d of its edges); the
        # corner square [0, W]^2 meets the ring's jutting corner at (W, W)
        arm, length = _g(2 * d - 0.2), _g(4 * d)
        for dd in (-0.010, -0.005, 0.005, 0.010):
            a = _g(arm - (d + dd) / math.sqrt(2) - 0.0)             # the Activ's lower-left corner
            s = 0.1
            far = math.hypot(arm - a, arm - a)                      # its farthest point: (a, a)
            assert a > d + 0.002 and abs(far - d) >= 0.003, (d, dd, a, far)
            holes = [(0, 0, length, arm), (0, 0, arm, length)]
            rects = _ring((-RING_W, -RING_W, length + RING_W, length + RING_W), holes, pmos)
            t, box = _transistor(_g(a + s / 2), _g(a + s / 2), pmos, s)
            tag = f"{'m' if dd < 0 else 'p'}{abs(round(dd / DBU))}"
            out.append({"name": f"tap_{dev}_corner_{tag}", "rects_um": rects + t, "labels_um": [],
                        "deck_args": {}, "items": {rule: [box] if far > d else []}, "dist": far,
                        "limit": d})
    # two holes side by side, one alone too wide, in both orders
    for first_bad in (True, False):
        ws = [_g(2 * d + 2 * DBU), _g(2 * d)] if first_bad else [_g(2 * d), _g(2 * d + 2 * DBU)]
        rects, items = [], []
        x = 0.0
        for w in ws:
            r, box, dist = _rect_hole(w, 2 * w, False, x0=x)
            rects += r
            items += [box] if dist > d else []
            x = _g(x + w + 3.0)
        out.append({"name": f"tap_two_holes_{'first' if first_bad else 'second'}_far", "rects_um": rects,
                    "labels_um": [], "deck_args": {}, "items": {"TAP.a": items}, "dist": None, "limit": d})
    # an NMOS and a PMOS ring, one alone too wide, in both orders (each term of the rule)
    for bad_pmos in (False, True):
        rects, items = [], {"TAP.a": [], "TAP.b": []}
        x = 0.0
        for pmos in (False, True):
            w = _g(2 * d + 2 * DBU) if pmos == bad_pmos else _g(2 * d)
            r, box, dist = _rect_hole(w, 2 * w, pmos, x0=x)
            rects += r
            items[_rule(pmos)] += [box] if dist > d else []
            x = _g(x + w + 3.0)
        out.append({"name": f"tap_n_and_p_{'p' if bad_pmos else 'n'}_far", "rects_um": rects,
                    "labels_um": [], "deck_args": {}, "items": items, "dist": None, "limit": d})
    return out


def cases(table: Path) -> list[dict]:
    """Every planted case for the two limits of ``table``."""
    d_stor, d_tap = limits(table)
    return stor_cases(d_stor) + tap_cases(d_tap)


# ---------------------------------------------------------------- drawing

def _shapes(cell, layout, case):
    import klayout.db as kdb
    for r in case["rects_um"]:
        li = layout.layer(*r["layer"])
        if "box" in r:
            cell.shapes(li).insert(kdb.DBox(*r["box"]))
        elif "ring" in r:
            hole = r["ring"]["hole"]
            holes = hole if isinstance(hole[0], list) else [hole]
            reg = kdb.Region(kdb.DBox(*r["ring"]["outer"]).to_itype(layout.dbu))
            for h in holes:
                reg -= kdb.Region(kdb.DBox(*h).to_itype(layout.dbu))
            cell.shapes(li).insert(reg)
        else:
            raise ValueError(f"case {case.get('name')}: a rectangle is neither a box nor a ring: {r}")
    for t in case["labels_um"]:
        cell.shapes(layout.layer(*t["layer"])).insert(kdb.DText(t["text"], *t["at"]))


def draw_one(case: dict, gds: Path) -> Path:
    """``case`` as the one top cell (named after it) of ``gds``."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.dbu = DBU
    _shapes(layout.create_cell(case["name"]), layout, case)
    layout.write(str(gds))
    return gds


def draw_all(all_cases: list[dict], gds: Path, top: str = "limits") -> dict[str, tuple[list[float], float]]:
    """Every case as a cell of its own, placed in a row in the top cell ``top`` of ``gds``; returns
    each case's placement: (its box in the top cell, its shift along x), in um."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.dbu = DBU
    top_cell = layout.create_cell(top)
    x, placed = 0.0, {}
    for case in all_cases:
        cell = layout.create_cell(case["name"])
        _shapes(cell, layout, case)
        b = cell.dbbox()
        dx = _g(x - b.left)
        top_cell.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(dx, 0.0)))
        placed[case["name"]] = ([b.left + dx, b.bottom, b.right + dx, b.top], dx)
        x = _g(x + b.width() + PITCH)
    layout.write(str(gds))
    return placed


def storage_of(all_cases: list[dict]) -> str:
    """The deck's ``-rd storage=`` text: each case cell with its pairs."""
    return ";".join(f"{c['name']}=" + c["deck_args"]["pairs"].replace(";", ",")
                    for c in all_cases if c["deck_args"].get("pairs"))


# ---------------------------------------------------------------- the deck's report

def items(lyrdb: Path) -> list[tuple[str, list[float]]]:
    """(rule, bounding box in um) of every item of a KLayout report database; an item whose
    value is no shape, or a report that does not load, raises."""
    import klayout.rdb as krdb
    if not Path(lyrdb).is_file():
        raise FileNotFoundError(f"no report: {lyrdb}")
    db = krdb.ReportDatabase("")
    db.load(str(lyrdb))
    out = []
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).name()
        box = None
        for v in item.each_value():
            shape = (v.polygon() if v.is_polygon() else v.edge_pair() if v.is_edge_pair()
                     else v.box() if v.is_box() else v.edge() if v.is_edge() else None)
            if shape is None:
                raise ValueError(f"{lyrdb}: an item of {rule} holds no shape: {v}")
            b = shape.bbox()
            box = b if box is None else box + b
        if box is None:
            raise ValueError(f"{lyrdb}: an item of {rule} has no value")
        out.append((rule, [box.left, box.bottom, box.right, box.top]))
    return out


def _inside(inner, outer, tol=1e-6) -> bool:
    return (inner[0] >= outer[0] - tol and inner[1] >= outer[1] - tol
            and inner[2] <= outer[2] + tol and inner[3] <= outer[3] + tol)


def judge(all_cases: list[dict], placed: dict[str, tuple[list[float], float]], found) -> list[str]:
    """Every disagreement between the planted cases and the deck's items (``found``): for each case
    and judged rule, each planted box must hold an item (a corner-to-corner spacing may be reported
    as two edge pairs), and the case no item of that rule outside them. An item that lies in no
    case's placement, or in two, is a disagreement too."""
    miss, owner = [], []
    for rule, box in found:
        names = [n for n, (b, _) in placed.items() if _inside(box, b, 0.5)]
        if len(names) != 1:
            miss.append(f"{rule} item at {box} lies in {len(names)} case placements")
        owner.append(names[0] if len(names) == 1 else None)
    for case in all_cases:
        dx = placed[case["name"]][1]
        for rule, want in case["items"].items():
            got = [box for (r, box), o in zip(found, owner) if r == rule and o == case["name"]]
            want = [[w[0] + dx, w[1], w[2] + dx, w[3]] for w in want]
            empty = [w for w in want if not any(_inside(g, w) for g in got)]
            stray = [g for g in got if not any(_inside(g, w) for w in want)]
            if empty or stray:
                miss.append(f"{case['name']}: {rule} {len(got)} item(s), planted {len(want)} "
                            f"(distance {case['dist']}, limit {case['limit']}): {got}")
    return miss


def expected_count(text, name: str) -> tuple[int, int | None]:
    """A shared case's expected count: an integer, or "at least N": (least, most)."""
    if isinstance(text, int) and not isinstance(text, bool) and text >= 0:
        return text, text
    if isinstance(text, str) and text.startswith("at least ") and text[9:].isdigit():
        return int(text[9:]), None
    raise ValueError(f"{name}: expected count not understood: {text!r}")
