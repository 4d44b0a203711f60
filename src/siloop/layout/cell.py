"""Generate one cell's layout from its CellSpec: diffusion rows, gates, pads, pins and wiring.

Placement: S/D contact columns at the contacted pitch (template sd_pitch), centred in the cell.
Gates: straight GatPoly rectangles over Activ, ending in a GatPoly contact head beside the row.
Pins: Metal1 lines on site centres in the channel between the two rings; an input pin is the
Metal1 line joining its NMOS and PMOS gate pads across both rings.
Wiring: S/D straps on Metal1; everything that must join across columns or rows goes on Metal2
(a trunk plus one horizontal per row), found by a small search that keeps nets apart by M2.b.
"""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

from ..cells.spec import RAILS, CellSpec
from ..errors import SiloopError
from ..rules import load_rules
from ..template import grid_x, template
from .frame import draw_frame
from . import channel
from .geom import Rect, Shapes, centred
from .route import RoutingError, Terminal, route, track_heights

ROUTE_TRIES = 12         # placements tried before giving up on the Metal2 wiring
JOIN_ROOM = 0.03         # extra S/D width beside a join column (um), see generate()
STORAGE_MARK = "siloop_storage:"  # text on the kit TEXT layer at each storage-node drain


@dataclass
class Layout:
    spec: CellSpec
    width: float
    sites: int
    shapes: Shapes


def _contacts(x: float, y0: float, y1: float, t, r) -> list[float]:
    """Centres of a column of Cont between y0 and y1 (Activ edges), enclosure Cnt.c, space Cnt.b."""
    span = y1 - y0 - 2 * r["Cnt.c"]
    n = max(1, int(math.floor((span + r["Cnt.b"]) / (t.cont + r["Cnt.b"]) + 1e-9)))
    pitch = t.cont + r["Cnt.b"]
    first = (y0 + y1) / 2 - (n - 1) * pitch / 2
    return [t.snap(first + k * pitch) for k in range(n)]


def _rail_tie(straps: list[Terminal], px: float, net: str) -> Terminal:
    """The rail strap a rail-tied gate pad joins: the nearest one on the left for VDD and on the
    right for VSS (either side if there is none), so a VDD tie and a VSS tie never cross."""
    side = [tm for tm in straps if (tm.x <= px if net == "VDD" else tm.x >= px)] or straps
    return min(side, key=lambda tm: abs(tm.x - px))


_DRAWN: dict[str, Layout] = {}


def generate(spec: CellSpec) -> Layout:
    """The cell's layout (remembered per process by the spec's full text: the search is slow)."""
    key = repr(spec)
    if key not in _DRAWN:
        _DRAWN[key] = _generate(spec)
    return _DRAWN[key]


def _generate(spec: CellSpec) -> Layout:
    spec.check()
    t, r = template(), load_rules()
    s = Shapes()
    G = len(spec.gates)
    # ---- S/D columns (x relative to the first contact centre, shifted later); a column with no
    # device in either row is a diffusion break: the Activ is cut there.
    # S/D columns that may carry a join stand JOIN_ROOM further from their gates, so a pad of
    # the gates beside them can keep M1.b from the join's Metal1.
    joins = {it.idx[0] for it in channel.items(spec) if it.kind == "join"}
    cx = [0.0]
    for i, g in enumerate(spec.gates):
        extra = JOIN_ROOM * ((i in joins) + (i + 1 in joins))
        cx.append(round(cx[-1] + r["Cnt.a"] + 2 * r["Cnt.f"] + g.l + extra, 4))
    span = (cx[-1] + t.cont / 2 + r["Cnt.c"]) - (cx[0] - t.cont / 2 - r["Cnt.c"]) if G else 0.0
    shift = 0.0
    core = span + 2 * t.act_x_lo if G else 0.0
    sites = max(spec.min_sites, math.ceil(round(core / t.site_w, 6)))

    # ---- channel items on site columns (see channel.py)
    gx0 = [round(cx[i] + t.cont / 2 + r["Cnt.f"] + g.l / 2 + JOIN_ROOM * (i in joins), 4)
           for i, g in enumerate(spec.gates)]
    its = channel.items(spec)
    # A pad's GatPoly head keeps Gat.b from every other net's gate, Gat.d from the ring Activ,
    # and its Cont keeps Cnt.e from the ring Activ.
    slack = r["Gat.b"] + t.pad_h / 2      # pad centre to the nearest other-net GatPoly edge
    pad_edge = t.ring_w / 2 + max(r["Gat.d"] + t.pad_h / 2, r["Cnt.e"] + t.cont / 2)
    need = len(spec.pins)
    # Among the narrowest few widths and every shift of the rows on the site grid, keep the
    # placement with the most joins (each saves Metal2), then the narrowest, then the most centred.
    col: dict = {}
    n_joins = sum(1 for it in its if it.kind == "join") + sum(
        1 for a in its for b in its if a.kind == "stub" and b.kind == "join" and a.net == b.net)
    found_all = []       # (joins placed, sites, distance from centred, shift, placement)
    first = max(sites, need)
    for sites in range(first, first + 12):
        best = max((f[0] for f in found_all), default=None)
        if best is not None and (best == n_joins or sites > min(f[1] for f in found_all) + 3):
            break
        width = round(sites * t.site_w, 4)
        room = width - core
        for step in sorted(range(0, int(round(room / t.grid)) + 1, 2), key=lambda k: abs(k * t.grid - room / 2)):
            sh = t.snap(step * t.grid + t.act_x_lo + t.cont / 2 + r["Cnt.c"]) if G else 0.0
            gx = [round(x + sh, 4) for x in gx0]
            sd_x: dict[str, list[float]] = {}
            for row in (spec.n_sd, spec.p_sd):
                for i, n in enumerate(row):
                    sd_x.setdefault(n, []).append(cx[i] + sh)
            found = channel.assign(its, spec, gx, [x + sh for x in cx], sd_x, sites, t, r, slack, pad_edge,
                                   width - pad_edge)
            if found is not None:
                score = sum(1 for it in found if it.kind == "join") + sum(
                    1 for a in found for b in found if a.kind == "stub" and b.kind == "join" and a.net == b.net
                    and abs(found[a] - found[b]) < t.m1_line)
                found_all.append((score, sites, abs(step * t.grid - room / 2), sh, found))
                if score == n_joins or len(found_all) >= 3 * ROUTE_TRIES:
                    break
        if found_all and len(found_all) >= 3 * ROUTE_TRIES:
            break
    if not found_all:
        raise SiloopError(f"{spec.name}: no pin placement on the site grid fits")
    found_all.sort(key=lambda f: (-f[0], f[1], f[2]))
    # Draw the best placement; if its Metal2 wiring does not close, try the next ones.
    cx0 = cx
    err = None
    for score, sites, _, shift, col in found_all[:ROUTE_TRIES]:
        try:
            return _draw(spec, t, r, sites, shift, col, cx0, gx0, its)
        except RoutingError as exc:
            err = exc
    raise SiloopError(f"{spec.name}: {err} (tried {min(len(found_all), ROUTE_TRIES)} placements)")


def _draw(spec: CellSpec, t, r, sites: int, shift: float, col: dict, cx: list[float], gx0: list[float],
          its) -> Layout:
    """Draw one placement: frame, rows, joins, gates and pads, channel Metal1, Metal2 wiring."""
    s = Shapes()
    G = len(spec.gates)
    width = round(sites * t.site_w, 4)
    cx = [round(x + shift, 4) for x in cx]
    gx = [round(x + shift, 4) for x in gx0]

    has_p = any(g.p for g in spec.gates)
    draw_frame(s, t, r, width, sites, has_p)
    if not G:
        return Layout(spec, width, sites, s)

    terms: list[Terminal] = []
    n_y0, n_y1 = t.n_act_lo, t.n_act_lo + spec.wn
    p_y0, p_y1 = t.p_act_hi - spec.wp, t.p_act_hi
    if spec.wn > t.wn_max + 1e-9 or spec.wp > t.wp_max + 1e-9:
        raise SiloopError(f"{spec.name}: W above the one-finger limit (wn_max {t.wn_max}, wp_max {t.wp_max})")
    n_strap_top = t.n_pad_y - t.pad_m1_h / 2 - r["M1.b"]
    p_strap_bot = t.p_pad_y + t.pad_m1_h / 2 + r["M1.b"]
    half_c = t.cont / 2 + r["Cnt.c"]
    vend = t.via_m1_end
    rail_terms: dict[str, list[Terminal]] = {}
    straps: dict[tuple[str, int], Terminal] = {}
    for row, sd, y0, y1, present in (("N", spec.n_sd, n_y0, n_y1, [g.n is not None for g in spec.gates]),
                                     ("P", spec.p_sd, p_y0, p_y1, [g.p is not None for g in spec.gates])):
        # Activ: one rectangle per run of columns with a device
        for present_run, grp in itertools.groupby(range(G), key=lambda i: present[i]):
            grp = list(grp)
            if present_run:
                s.add(Rect("Activ", cx[grp[0]] - half_c, y0, cx[grp[-1] + 1] + half_c, y1))
        # S/D columns: contacts and Metal1 straps where the node needs a connection
        for i, net in enumerate(sd):
            touching = [j for j in (i - 1, i) if 0 <= j < G and present[j]]
            if not touching:
                continue
            others = sum(1 for k, n in enumerate(sd) if n == net and k != i) + \
                sum(1 for n in (spec.p_sd if row == "N" else spec.n_sd) if n == net)
            gate_use = any(net in (g.n, g.p) for g in spec.gates)
            if net not in RAILS and not others and not gate_use and net not in spec.outputs:
                continue            # an internal series node: shared diffusion is its only wire
            ys = _contacts(cx[i], y0, y1, t, r)
            for y in ys:
                s.add(centred("Cont", cx[i], y, t.cont, t.cont, net))
            lo, hi = ys[0] - t.cont / 2 - r["M1.c1"], ys[-1] + t.cont / 2 + r["M1.c1"]
            if net == "VSS" and row == "N":
                lo = 0.0
            elif net == "VDD" and row == "P":
                hi = t.height
            elif net in RAILS:
                raise SiloopError(f"{spec.name}: rail {net} on the wrong row")
            else:
                if row == "N":
                    lo, hi = min(lo, y0 + r["Cnt.c"] - r["M1.c1"]), max(hi, n_strap_top)
                else:
                    lo, hi = min(lo, p_strap_bot), max(hi, y1 - r["Cnt.c"] + r["M1.c1"])
            lo, hi = round(lo, 4), round(hi, 4)
            s.add(Rect("Metal1", round(cx[i] - t.m1_line / 2, 4), lo, round(cx[i] + t.m1_line / 2, 4), hi, net))
            tm = Terminal(net, cx[i], lo + vend, hi - vend)
            if net in RAILS:
                rail_terms.setdefault(net, []).append(tm)
            else:
                straps[(row, i)] = tm
        if spec.storage:
            for i, net in enumerate(sd):
                if any(net in pair for pair in spec.storage) and any(
                        0 <= j < G and present[j] for j in (i - 1, i)):
                    s.mark(f"{STORAGE_MARK}{net}", cx[i], (y0 + y1) / 2)

    # ---- joins: an S/D node shared by both rows in one column goes straight up on Metal1
    for it, px in col.items():
        if it.kind == "join":
            i = it.idx[0]
            y0, y1 = channel.m1_span(it, px, col, t, r)
            s.add(Rect("Metal1", round(px - t.m1_line / 2, 4), y0, round(px + t.m1_line / 2, 4), y1, it.net))
            a, b = straps.pop(("N", i)), straps.pop(("P", i))
            straps[("J", i)] = Terminal(it.net, px, a.ylo, b.yhi)
    terms += list(straps.values())

    # ---- gates, heads and pads
    for it, px in col.items():
        if it.kind in ("stub", "join"):
            continue
        for row in it.rows:
            pad_y = t.n_pad_y if row == "n" else t.p_pad_y
            for i in it.idx:
                g = spec.gates[i]
                if row == "n":
                    s.add(Rect("GatPoly", gx[i] - g.l / 2, n_y0 - r["Gat.c"], gx[i] + g.l / 2, pad_y, it.net))
                else:
                    s.add(Rect("GatPoly", gx[i] - g.l / 2, pad_y, gx[i] + g.l / 2, p_y1 + r["Gat.c"], it.net))
            h0, h1 = channel.head(it, px, spec, gx, t.pad_h)
            s.add(Rect("GatPoly", round(h0, 4), round(pad_y - t.pad_h / 2, 4), round(h1, 4),
                       round(pad_y + t.pad_h / 2, 4), it.net))
            s.add(centred("Cont", px, pad_y, t.cont, t.cont, it.net))
    m1_gap = t.m1_line + r["M1.b"] - 1e-6
    pins = channel.carriers(col, spec, m1_gap)
    for it, px in col.items():
        if it.kind == "join":
            continue
        y0, y1 = channel.m1_span(it, px, col, t, r)
        m = Rect("Metal1", round(px - t.m1_line / 2, 4), y0, round(px + t.m1_line / 2, 4), y1, it.net)
        s.add(m)
        if pins.get(it.net) is it:
            s.pin(it.net, m)
        if it.net in RAILS:
            terms.append(_rail_tie(rail_terms[it.net], px, it.net))
        terms.append(Terminal(it.net, px, y0 + vend, y1 - vend))
    missing = [p for p in spec.pins if p not in s.pins]
    if missing:
        raise SiloopError(f"{spec.name}: pin(s) {missing} have no gate line or stub to carry them")
    route(s, spec.name, terms, track_heights(t, r, n_y0, p_y1), [grid_x(j) for j in range(sites)], t, r,
          x_range=(r["M2.b"] / 2, width - r["M2.b"] / 2))
    return Layout(spec, width, sites, s)
