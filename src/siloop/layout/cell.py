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
from ..template import template, grid_x
from .frame import draw_frame
from .geom import Rect, Shapes, centred


@dataclass
class Terminal:
    """A place where a net can take a Via1: x, the track region, and the Metal1 shape it sits on."""

    net: str
    x: float
    region: str          # "N", "C" (channel), "P"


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


def _assign(gate_items, stub_items, spec, cx, gx, shift, sites, slack, pad_edge, width, t):
    """Give every channel item its own site column; None if some pad cannot reach a column."""
    cols = [grid_x(j) for j in range(sites)]
    taken: set[float] = set()
    out: dict[tuple[str, str], float] = {}
    ivs = []
    for kind, net, idx in gate_items:
        rows = ("n", "p") if kind == "line" else (kind[-1].lower(),)
        others = [j for j, g in enumerate(spec.gates) if j not in idx
                  and any(getattr(g, rw) not in (None, net) for rw in rows)]
        left = [gx[j] + spec.gates[j].l / 2 for j in others if gx[j] < min(gx[i] for i in idx)]
        right = [gx[j] - spec.gates[j].l / 2 for j in others if gx[j] > max(gx[i] for i in idx)]
        lo = max([pad_edge - shift] + [x + slack for x in left]) + shift
        hi = min([width - pad_edge - shift] + [x - slack for x in right]) + shift
        ivs.append((hi, lo, kind, net))
    for hi, lo, kind, net in sorted(ivs):          # earliest deadline first
        free = [c for c in cols if c not in taken and lo - 1e-6 <= c <= hi + 1e-6]
        if not free:
            return None
        out[(kind, net)] = free[0]
        taken.add(free[0])
    for net in stub_items:
        xs = [cx[i] + shift for i, n in enumerate(spec.n_sd) if n == net] + \
             [cx[i] + shift for i, n in enumerate(spec.p_sd) if n == net]
        want = sum(xs) / len(xs) if xs else width / 2
        free = [c for c in cols if c not in taken]
        if not free:
            return None
        c = min(free, key=lambda c: abs(c - want))
        out[("stub", net)] = c
        taken.add(c)
    return out


def generate(spec: CellSpec) -> Layout:
    spec.check()
    t, r = template(), load_rules()
    s = Shapes()
    G = len(spec.gates)
    # ---- columns (x relative to the first contact centre, shifted later)
    cx = [0.0]
    for g in spec.gates:
        cx.append(round(cx[-1] + r["Cnt.a"] + 2 * r["Cnt.f"] + g.l, 4))
    span = (cx[-1] + t.cont / 2 + r["Cnt.c"]) - (cx[0] - t.cont / 2 - r["Cnt.c"]) if G else 0.0
    shift = 0.0
    core = span + 2 * t.act_x_lo if G else 0.0
    sites = max(spec.min_sites, math.ceil(round(core / t.site_w, 6)))

    # ---- channel items: one site column each (gate lines, split pads, output stubs)
    gx = [round(cx[i] + t.cont / 2 + r["Cnt.f"] + g.l / 2, 4) for i, g in enumerate(spec.gates)]
    gate_nets: dict[tuple[str, str], list[int]] = {}
    for i, g in enumerate(spec.gates):
        for row, net in (("N", g.n), ("P", g.p)):
            if net is not None:
                gate_nets.setdefault((row, net), []).append(i)
    gate_items: list[tuple[str, str, list[int]]] = []     # (kind, net, gate indices)
    for net in sorted({k[1] for k in gate_nets}, key=lambda n: min(i for k, v in gate_nets.items() if k[1] == n for i in v)):
        n_idx, p_idx = gate_nets.get(("N", net)), gate_nets.get(("P", net))
        if n_idx is not None and n_idx == p_idx:
            gate_items.append(("line", net, n_idx))
        else:
            for row, idx in (("N", n_idx), ("P", p_idx)):
                if idx is not None:
                    gate_items.append((f"pad{row}", net, idx))
    stub_items = [out for out in spec.outputs if not any(k == "line" and n == out for k, n, _ in gate_items)]
    # A pad's GatPoly head keeps Gat.b from every other net's gate, Gat.d from the ring Activ,
    # and its Cont keeps Cnt.e from the ring Activ.
    slack = r["Gat.b"] + t.pad_h / 2      # pad centre to the nearest other-net GatPoly edge
    pad_edge = t.ring_w / 2 + max(r["Gat.d"] + t.pad_h / 2, r["Cnt.e"] + t.cont / 2)
    n_items = len(gate_items) + len(stub_items)
    col: dict[tuple[str, str], float] = {}
    for sites in range(max(sites, n_items), max(sites, n_items) + 8):
        width = round(sites * t.site_w, 4)
        room = width - core
        found = None
        for step in sorted(range(0, int(round(room / t.grid)) + 1), key=lambda k: abs(k * t.grid - room / 2)):
            shift = t.snap(step * t.grid + t.act_x_lo + t.cont / 2 + r["Cnt.c"]) if G else 0.0
            found = _assign(gate_items, stub_items, spec, cx, gx, shift, sites, slack, pad_edge, width, t)
            if found is not None:
                break
        if found is not None:
            col = found
            break
    else:
        raise SiloopError(f"{spec.name}: no pin placement on the site grid fits")
    cx = [round(x + shift, 4) for x in cx]
    gx = [round(x + shift, 4) for x in gx]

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
                terms.append(Terminal(net, cx[i], row))
            s.add(Rect("Metal1", round(cx[i] - t.m1_line / 2, 4), round(lo, 4),
                       round(cx[i] + t.m1_line / 2, 4), round(hi, 4), net))

    # ---- gates, heads and pads
    for (row, net), idx in gate_nets.items():
        kind = "line" if ("line", net) in col else f"pad{row}"
        px = col[(kind, net)]
        pad_y = t.n_pad_y if row == "N" else t.p_pad_y
        for i in idx:
            g = spec.gates[i]
            if row == "N":
                s.add(Rect("GatPoly", gx[i] - g.l / 2, n_y0 - r["Gat.c"], gx[i] + g.l / 2, pad_y, net))
            else:
                s.add(Rect("GatPoly", gx[i] - g.l / 2, pad_y, gx[i] + g.l / 2, p_y1 + r["Gat.c"], net))
        xs = [gx[i] for i in idx]
        l_max = max(spec.gates[i].l for i in idx)
        s.add(Rect("GatPoly", round(min(min(xs) - l_max / 2, px - t.pad_h / 2), 4), round(pad_y - t.pad_h / 2, 4),
                   round(max(max(xs) + l_max / 2, px + t.pad_h / 2), 4), round(pad_y + t.pad_h / 2, 4), net))
        s.add(centred("Cont", px, pad_y, t.cont, t.cont, net))
    chan_tracks = [t.snap((t.chan_lo + t.chan_hi) / 2 - t.m2_pitch / 2),
                   t.snap((t.chan_lo + t.chan_hi) / 2 + t.m2_pitch / 2)]
    for (kind, net), px in col.items():
        lo_pad = t.n_pad_y - t.pad_m1_h / 2
        hi_pad = t.p_pad_y + t.pad_m1_h / 2
        if kind == "line":
            m = Rect("Metal1", px - t.m1_line / 2, lo_pad, px + t.m1_line / 2, hi_pad, net)
        elif kind == "padN":
            m = Rect("Metal1", px - t.m1_line / 2, lo_pad, px + t.m1_line / 2, chan_tracks[0] + t.via_m1_end, net)
        elif kind == "padP":
            m = Rect("Metal1", px - t.m1_line / 2, chan_tracks[1] - t.via_m1_end, px + t.m1_line / 2, hi_pad, net)
        else:
            m = Rect("Metal1", px - t.m1_line / 2, t.chan_lo, px + t.m1_line / 2, t.chan_hi, net)
        m = Rect(m.layer, round(m.x0, 4), round(m.y0, 4), round(m.x1, 4), round(m.y1, 4), net)
        s.add(m)
        if net in spec.pins:
            s.pin(net, m)
        needs_m2 = net in RAILS or any(tm.net == net for tm in terms) or kind.startswith("pad")
        if needs_m2 and not (kind == "line" and not any(tm.net == net for tm in terms) and net not in RAILS):
            terms.append(Terminal(net, px, {"padN": "CN", "padP": "CP"}.get(kind, "C")))
    # rail straps as terminals for gates tied to a rail (decap)
    for tm in list(terms):
        if tm.net in RAILS and tm.region.startswith("C"):
            row = "N" if tm.net == "VSS" else "P"
            sd = spec.n_sd if row == "N" else spec.p_sd
            for i, n in enumerate(sd):
                if n == tm.net:
                    terms.append(Terminal(tm.net, cx[i], row))
                    break
    _route_m2(s, spec, t, r, terms, chan_tracks, n_y0, p_y1)
    return Layout(spec, width, sites, s)


def _route_m2(s: Shapes, spec: CellSpec, t, r, terms: list[Terminal], chan_tracks, n_y0, p_y1) -> None:
    """Join each net's terminals with one Metal2 trunk and one horizontal per region."""
    by_net: dict[str, list[Terminal]] = {}
    for tm in terms:
        by_net.setdefault(tm.net, []).append(tm)
    nets = {n: ts for n, ts in by_net.items() if len(ts) > 1}
    if not nets:
        return
    n_tracks = [t.snap(n_y0 + r["Cnt.c"] - r["M1.c1"] + t.via_m1_end + k * t.m2_pitch) for k in range(2)]
    p_tracks = [t.snap(p_y1 - r["Cnt.c"] + r["M1.c1"] - t.via_m1_end - k * t.m2_pitch) for k in range(3)]
    n_tracks = [y for y in n_tracks if y + t.via_m1_end <= t.n_pad_y - t.pad_m1_h / 2 - r["M1.b"] + 1e-6]
    p_tracks = [y for y in p_tracks if y - t.via_m1_end >= t.p_pad_y + t.pad_m1_h / 2 + r["M1.b"] - 1e-6]
    region_tracks = {"N": n_tracks, "P": p_tracks, "C": chan_tracks, "CN": chan_tracks[:1], "CP": chan_tracks[1:]}

    def options(net: str, ts: list[Terminal]):
        regions = sorted({tm.region for tm in ts})
        trunk_xs = sorted({tm.x for tm in ts})
        pin_x = [tm.x for tm in ts if tm.region.startswith("C")]
        if pin_x:
            trunk_xs = sorted(set(pin_x)) + [x for x in trunk_xs if x not in pin_x]
        for tx in trunk_xs:
            for tracks in itertools.product(*[region_tracks[g] for g in regions]):
                yield tx, dict(zip(regions, tracks))

    def shapes_for(net, ts, tx, tr):
        out = []
        ys = []
        for reg, y in tr.items():
            xs = [tm.x for tm in ts if tm.region == reg] + [tx]
            hw = t.m2_line / 2
            out.append(Rect("Metal2", round(min(xs) - r["V1.a"] / 2 - r["M2.c1"], 4),
                            round(y - hw, 4), round(max(xs) + r["V1.a"] / 2 + r["M2.c1"], 4), round(y + hw, 4), net))
            ys.append(y)
        if len(ys) > 1:
            out.append(Rect("Metal2", round(tx - t.m2_line / 2, 4), round(min(ys) - t.m2_line / 2, 4),
                            round(tx + t.m2_line / 2, 4), round(max(ys) + t.m2_line / 2, 4), net))
        vias = [centred("Via1", tm.x, tr[tm.region], r["V1.a"], r["V1.a"], net) for tm in ts]
        return out, vias

    names = sorted(nets)
    opts = [list(options(n, nets[n])) for n in names]
    best = None
    for choice in itertools.product(*opts):
        geo = [shapes_for(n, nets[n], tx, tr) for n, (tx, tr) in zip(names, choice)]
        ok = True
        for a in range(len(geo)):
            for b in range(a + 1, len(geo)):
                if any(ra.gap(rb) < r["M2.b"] - 1e-6 for ra in geo[a][0] for rb in geo[b][0]) or \
                   any(ra.gap(rb) < r["V1.b"] - 1e-6 for ra in geo[a][1] for rb in geo[b][1]):
                    ok = False
                    break
            if not ok:
                break
        if ok:
            best = geo
            break
    if best is None:
        raise SiloopError(f"{spec.name}: no Metal2 wiring keeps nets {names} apart; change the placement")
    for m2, vias in best:
        for x in m2:
            s.add(x)
        for v in vias:
            s.add(v)
    # Every Via1 must land on Metal1 of its own net with the V1.c1 endcap: fail loudly if not
    m1 = s.on("Metal1")
    for v in s.on("Via1"):
        host = [m for m in m1 if m.net == v.net and m.x0 <= v.x0 and m.x1 >= v.x1
                and m.y0 <= v.y0 - r["V1.c1"] + 1e-6 and m.y1 >= v.y1 + r["V1.c1"] - 1e-6]
        if not host:
            raise SiloopError(f"{spec.name}: Via1 of {v.net} at ({v.cx:.3f}, {v.cy:.3f}) has no Metal1 landing")
