"""Metal2 wiring inside a cell: joins each net's Metal1 pieces with Via1, horizontals and a trunk.

A terminal is a vertical Metal1 piece of a net with the y range where a Via1 centre may land on
it (keeping the V1.c1 endcap).  A net is wired by one or more horizontal Metal2 tracks, each
reaching its terminals, joined by one vertical Metal2 trunk.  Nets are routed one after another,
most constrained first, by a backtracking search that keeps M2.b between Metal2 of different
nets and V1.b between their vias, and that leaves every signal pin a Via1 landing a router can
use (access.py).  Tracks are the candidate heights of the template's regions.
"""

from __future__ import annotations

import itertools
from dataclasses import dataclass

from ..cells.spec import RAILS as RAIL_NETS
from ..errors import SiloopError
from .access import pin_landings, usable
from .geom import Rect, Shapes, centred


class RoutingError(SiloopError):
    """No Metal2 wiring closes for this placement (the generator may try another)."""


@dataclass(frozen=True)
class Terminal:
    net: str
    x: float
    ylo: float          # lowest Via1 centre on this Metal1 piece
    yhi: float          # highest Via1 centre

    def takes(self, y: float) -> bool:
        return self.ylo - 1e-6 <= y <= self.yhi + 1e-6


def track_heights(t, r, n_y0: float, p_y1: float) -> list[float]:  # noqa: D401
    """Candidate Metal2 track heights: two over the NMOS straps, three in the channel, three over
    the PMOS straps, each set at the Metal2 pitch from its region's lowest (highest) landing."""
    n0 = t.snap(n_y0 + r["Cnt.c"] - r["M1.c1"] + t.via_m1_end)
    p0 = t.snap(p_y1 - r["Cnt.c"] + r["M1.c1"] - t.via_m1_end)
    c0 = t.snap(t.n_pad_y - t.pad_m1_h / 2 + t.via_m1_end)
    c1 = t.snap(t.p_pad_y + t.pad_m1_h / 2 - t.via_m1_end)
    ys = [n0, n0 + t.m2_pitch, c0, c0 + t.m2_pitch, (c0 + c1) / 2, c1 - t.m2_pitch, c1,
          p0 - 2 * t.m2_pitch, p0 - t.m2_pitch, p0]
    return sorted({t.snap(y) for y in ys})


def _options(ts: list[Terminal], tracks: list[float], columns: list[float], t, r):
    """Every wiring of one net with at most four tracks, cheapest (shortest Metal2) first."""
    usable = [y for y in tracks if any(tm.takes(y) for tm in ts)]
    opts = []
    for k in (1, 2, 3, 4):
        for combo in itertools.combinations(usable, k):
            pick = []
            for tm in ts:
                ok = [y for y in combo if tm.takes(y)]
                if not ok:
                    break
                pick.append(min(ok, key=lambda y: abs(y - (tm.ylo + tm.yhi) / 2)))
            else:
                if set(pick) != set(combo):
                    continue
                xs = [tm.x for tm in ts]
                trunks = sorted({*xs, *(c for c in columns if min(xs) - 0.5 <= c <= max(xs) + 0.5)}) \
                    if k > 1 else [None]
                for tx in trunks:
                    o = _shapes(ts, pick, tx, t, r)
                    if o is not None:
                        opts.append(o)
    for y in tracks:                               # comb: one bus, a Metal2 drop per terminal
        o = _comb(ts, y, t, r)
        if o is not None:
            opts.append(o)
    opts.sort(key=lambda o: o[2])
    return opts


EDGE = [float("-inf"), float("inf")]     # Metal2 x limits of the cell being routed (set by route)


def _kept_in(h: Rect, xa: float, xb: float, t, r) -> list[Rect]:
    """A horizontal kept M2.b/2 inside the cell edges (so abutted cells keep M2.b).  Where that
    cuts into the Via1 endcap of its end via, the via gets a pad with the endcap (M2.c1) above
    and below and the side enclosure (M2.c) along the wire, as rule M2.c1 allows at a corner."""
    out = []
    x0, x1 = h.x0, h.x1
    side = r["V1.a"] / 2 + r["M2.c"]
    cap = r["V1.a"] / 2 + r["M2.c1"]
    if x0 < EDGE[0]:
        x0 = max(EDGE[0], xa - side - 1e-9)
        out.append(Rect("Metal2", round(xa - side, 4), round(h.cy - cap, 4), round(xa + side, 4), round(h.cy + cap, 4), h.net))
    if x1 > EDGE[1]:
        x1 = min(EDGE[1], xb + side + 1e-9)
        out.append(Rect("Metal2", round(xb - side, 4), round(h.cy - cap, 4), round(xb + side, 4), round(h.cy + cap, 4), h.net))
    return [Rect("Metal2", round(x0, 4), h.y0, round(x1, 4), h.y1, h.net)] + out


def _notch(m2: list[Rect], r) -> bool:
    """Two Metal2 pieces of one wiring closer than M2.b without touching (a notch DRC flags)."""
    for k, a in enumerate(m2):
        for b in m2[k + 1:]:
            dx = max(b.x0 - a.x1, a.x0 - b.x1)
            dy = max(b.y0 - a.y1, a.y0 - b.y1)
            if max(dx, dy) > 1e-6 and a.gap(b) < r["M2.b"] - 1e-6:
                return True
    return False


def _comb(ts: list[Terminal], bus: float, t, r):
    """One horizontal bus at `bus` (any track, also one no terminal lands on) and, for each
    terminal that cannot land on it, a Via1 at the nearest height it can take and a vertical
    Metal2 drop from there to the bus."""
    net = ts[0].net
    hw, ext = t.m2_line / 2, r["V1.a"] / 2 + r["M2.c1"]
    m2, vias, cost = [], [], 0.0
    xs = []
    for tm in ts:
        vy = t.snap(min(max(bus, tm.ylo), tm.yhi))
        if not tm.takes(vy):
            return None
        vias.append(centred("Via1", tm.x, vy, r["V1.a"], r["V1.a"], net))
        xs.append(tm.x)
        if abs(vy - bus) > 1e-6:
            lo, hi = min(vy, bus), max(vy, bus)
            m2.append(Rect("Metal2", round(tm.x - hw, 4), round(lo - (ext if vy < bus else hw), 4),
                           round(tm.x + hw, 4), round(hi + (ext if vy > bus else hw), 4), net))
            cost += hi - lo
    m2 += _kept_in(Rect("Metal2", round(min(xs) - ext, 4), round(bus - hw, 4), round(max(xs) + ext, 4),
                        round(bus + hw, 4), net), min(xs), max(xs), t, r)
    cost += max(xs) - min(xs) + 0.5          # a comb costs a little more than a plain wiring
    if any(a.gap(b) < r["V1.b"] - 1e-6 for k, a in enumerate(vias) for b in vias[k + 1:]):
        return None
    return m2, vias, cost


def _shapes(ts, pick, tx, t, r):
    """Metal2 and Via1 of one wiring.  Where a terminal at the trunk x reaches every track (a
    join or a strap), its own Metal1 is the trunk: a Via1 per track, no Metal2 trunk."""
    net = ts[0].net
    m2, cost = [], 0.0
    hw, ext = t.m2_line / 2, r["V1.a"] / 2 + r["M2.c1"]
    ys = sorted(set(pick))
    m1_trunk = tx is not None and any(tm.x == tx and all(tm.takes(y) for y in ys) for tm in ts)
    for y in ys:
        xs = [tm.x for tm, yy in zip(ts, pick) if yy == y] + ([tx] if tx is not None else [])
        x0, x1 = min(xs) - ext, max(xs) + ext
        grow = r["M2.d"] / t.m2_line - (x1 - x0)          # M2.d: minimum Metal2 area
        if grow > 0 and not (tx is not None and not m1_trunk and len(ys) > 1):
            x0, x1 = t.snap(x0 - grow / 2 - t.grid), t.snap(x1 + grow / 2 + t.grid)
        m2 += _kept_in(Rect("Metal2", round(x0, 4), round(y - hw, 4), round(x1, 4), round(y + hw, 4), net),
                       min(xs), max(xs), t, r)
        cost += max(xs) - min(xs)
    vias = [centred("Via1", tm.x, y, r["V1.a"], r["V1.a"], net) for tm, y in zip(ts, pick)]
    if m1_trunk:
        have = {(v.cx, v.cy) for v in vias}
        vias += [centred("Via1", tx, y, r["V1.a"], r["V1.a"], net) for y in ys
                 if (round(tx, 4), round(y, 4)) not in {(round(a, 4), round(b, 4)) for a, b in have}]
    elif tx is not None:
        y0, y1 = min(pick), max(pick)
        m2.append(Rect("Metal2", round(tx - hw, 4), round(y0 - hw, 4), round(tx + hw, 4), round(y1 + hw, 4), net))
        cost += y1 - y0
    uniq: dict[tuple[float, float], Rect] = {}
    for v in vias:
        uniq.setdefault((round(v.cx, 4), round(v.cy, 4)), v)
    vias = list(uniq.values())
    if any(a.gap(b) < r["V1.b"] - 1e-6 for k, a in enumerate(vias) for b in vias[k + 1:]):
        return None                      # two vias of this net too close: not a wiring
    return m2, vias, cost


def _clusters(ts: list[Terminal], m1_line: float) -> list[Terminal]:
    """One terminal per piece of Metal1: terminals whose lines overlap are already joined; keep
    the one with the longest landing range of each group."""
    groups: list[list[Terminal]] = []
    for tm in ts:
        hit = [g for g in groups if any(abs(o.x - tm.x) < m1_line and o.ylo <= tm.yhi and tm.ylo <= o.yhi
                                       for o in g)]
        merged = [tm] + [o for g in hit for o in g]
        groups = [g for g in groups if g not in hit] + [merged]
    return [max(g, key=lambda o: o.yhi - o.ylo) for g in groups]


def route(s: Shapes, name: str, terms: list[Terminal], tracks: list[float], columns: list[float], t, r,
          budget: int = 20000, x_range: tuple[float, float] = (float("-inf"), float("inf"))) -> None:
    """Wire every net with two or more terminals; trunks stand at a terminal or on `columns`."""
    by_net: dict[str, list[Terminal]] = {}
    for tm in terms:
        by_net.setdefault(tm.net, []).append(tm)
    by_net = {n: _clusters(ts, t.m1_line) for n, ts in by_net.items()}
    nets = {n: ts for n, ts in by_net.items() if len(ts) > 1}
    pins = {p: pin_landings(s.pins, p, r) for p in s.pins if p not in RAIL_NETS}
    short = sorted(p for p, lds in pins.items() if not lds)
    if short:
        raise RoutingError(f"{name}: pin(s) {short} too short for a Via1 landing")
    if not nets:
        return
    EDGE[:] = list(x_range)
    opts = {n: [o for o in _options(ts, tracks, columns, t, r)
                if all(x_range[0] - 1e-6 <= m.x0 and m.x1 <= x_range[1] + 1e-6 for m in o[0]) and not _notch(o[0], r)]
            for n, ts in nets.items()}
    # an option that alone leaves some pin no landing can never be part of a wiring
    opts = {n: [o for o in os_ if all(any(usable(ld, p, o[0], o[1], r) for ld in lds)
                                      for p, lds in pins.items() if p != n)]
            for n, os_ in opts.items()}
    for n, o in opts.items():
        if not o:
            raise RoutingError(f"{name}: net {n} has no Metal2 track reaching all its terminals")
    placed: list[tuple] = []
    left = [budget]

    def clash(a, b) -> bool:
        return any(x.gap(y) < r["M2.b"] - 1e-6 for x in a[0] for y in b[0]) or \
            any(x.gap(y) < r["V1.b"] - 1e-6 for x in a[1] for y in b[1])

    def go(rem: dict[str, list], alive: dict[str, list]) -> bool:
        """Most-constrained net first; after each choice drop the options it rules out and the
        pin landings it blocks (a choice that leaves a pin none is not taken)."""
        if not rem:
            return True
        net = min(rem, key=lambda n: (len(rem[n]), n))
        for o in rem[net]:
            left[0] -= 1
            if left[0] < 0:
                return False
            nxt = {}
            for n, os_ in rem.items():
                if n == net:
                    continue
                nxt[n] = [p for p in os_ if not clash(o, p)]
                if not nxt[n]:
                    break
            else:
                still = {p: [ld for ld in lds if usable(ld, p, o[0], o[1], r)] for p, lds in alive.items()}
                if any(not lds for lds in still.values()):
                    continue
                placed.append(o)
                if go(nxt, still):
                    return True
                placed.pop()
        return False

    if not go(opts, pins):
        why = "search budget spent" if left[0] < 0 else "none exists"
        raise RoutingError(f"{name}: no Metal2 wiring keeps nets {sorted(nets)} apart and every pin "
                           f"reachable by a Via1 ({why}); change the placement")
    for m2, vias, _ in placed:
        for x in m2 + vias:
            s.add(x)
    # Every Via1 must land on Metal1 of its own net with the V1.c1 endcap: fail loudly if not
    m1 = s.on("Metal1")
    for v in s.on("Via1"):
        host = [m for m in m1 if m.net == v.net and m.x0 <= v.x0 and m.x1 >= v.x1
                and m.y0 <= v.y0 - r["V1.c1"] + 1e-6 and m.y1 >= v.y1 + r["V1.c1"] - 1e-6]
        if not host:
            raise SiloopError(f"{name}: Via1 of {v.net} at ({v.cx:.3f}, {v.cy:.3f}) has no Metal1 landing")
