"""The damages: each turns an undamaged Target into a damaged GDS (or a damaged definition).

Common set (every cell): cont_removed, m1_open, m1_short, wrong_device, pin_shifted,
ring_segment_removed. Specials: ring_gap_psd / ring_gap_nwell (a gap cut into one guard ring;
cells with transistors and the abutment strip), two inputs of an asymmetric cell swapped
(mux2_data_swapped, ebuf_a_e_swapped, einv_a_e_swapped, mux4_s0_s1_swapped, dff_d_clk_swapped),
storage_drains_squeezed (spec level: diffusion breaks between a storage pair removed, the same
circuit with the drains moved inside the spacing rule; on cells with no such break, one storage
drain's diffusion grown toward its partner at GDS level), storage_marks_removed and
storage_net_unmarked (the storage marks of every net, or of one, deleted: a pair the deck cannot
measure) and div7_tap_moved (divider level).
Where a cell has nothing a damage needs (no transistor, no signal pin), the damage hits the
nearest thing of the same kind (a ring contact, a rail, a stray gate on the ring) and says so.
"""

from __future__ import annotations

import dataclasses
from pathlib import Path

from siloop.cells.spec import RAILS, CellSpec
from siloop.rules import load_rules
from siloop.layers import layer
from siloop.template import grid_x, load_hardening, template

from . import gdsops
from .cases import Target, draw_spec


class NotApplicable(Exception):
    """This damage has nothing to act on in this target."""


def _shapes(t: Target):
    if t.layout is None:
        raise NotApplicable(f"{t.name}: no generator layout")
    return t.layout.shapes


def _signal_pins(t: Target) -> list[str]:
    return [p for p in (t.spec.inputs + t.spec.outputs) if p in _shapes(t).pins]


def cont_removed(t: Target, cell) -> str:
    """Remove a Cont that is the only link it makes: a gate-pad Cont, else a ring Cont."""
    tm, s = template(), _shapes(t)
    pads = [r for r in s.on("Cont") if r.net not in RAILS and abs(r.cy - tm.n_pad_y) < 1e-6]
    if pads:
        r = pads[0]
        what = f"gate-pad Cont of {r.net}"
    else:
        x = grid_x(t.layout.sites // 2)
        r = next(r for r in s.on("Cont") if abs(r.cx - x) < 1e-6 and abs(r.cy) < 1e-6)
        what = "VSS ring Cont (no gate pads)"
    gdsops.cut(cell, "Cont", (r.x0, r.y0, r.x1, r.y1))
    return what


def m1_open(t: Target, cell) -> str:
    """Cut an input pin's Metal1 line between its NMOS gate pad and its label; else the VSS rail."""
    tm, r = template(), load_rules()
    ins = [p for p in t.spec.inputs if p in _shapes(t).pins]
    if ins:
        pr = _shapes(t).pins[ins[0]][0]
        y = tm.snap((tm.n_pad_y + tm.pad_m1_h / 2 + pr.cy) / 2)
        gdsops.cut(cell, "Metal1", (pr.x0 - 0.001, y - r["M1.b"] / 2, pr.x1 + 0.001, y + r["M1.b"] / 2))
        return f"input {ins[0]} line cut"
    x = tm.snap(t.layout.width / 4)
    gdsops.cut(cell, "Metal1", (x - r["M1.b"] / 2, -tm.rail_w, x + r["M1.b"] / 2, tm.rail_w))
    return "VSS rail cut (no input pin)"


def m1_short(t: Target, cell) -> str:
    """Bridge the two nearest signal pin lines of different nets; else VDD to VSS."""
    tm = template()
    s = _shapes(t)
    lines = [(p, s.pins[p][0]) for p in _signal_pins(t)]
    best = None
    for i, (a, ra) in enumerate(lines):
        for b, rb in lines[i + 1:]:
            lo, hi = max(ra.y0, rb.y0), min(ra.y1, rb.y1)
            if hi - lo >= tm.m1_line:
                d = abs(ra.cx - rb.cx)
                if best is None or d < best[0]:
                    best = (d, a, ra, b, rb, (lo + hi) / 2)
    if best:
        _, a, ra, b, rb, y = best
        left, right = (ra, rb) if ra.cx < rb.cx else (rb, ra)
        gdsops.add(cell, "Metal1", (left.cx, y - tm.m1_line / 2, right.cx, y + tm.m1_line / 2))
        return f"{a} shorted to {b}"
    x = tm.snap(t.layout.width / 2)
    gdsops.add(cell, "Metal1", (x - tm.m1_line / 2, 0, x + tm.m1_line / 2, tm.height))
    return "VDD shorted to VSS (fewer than two signal pins)"


def wrong_device(t: Target, cell) -> str:
    """Narrow the first NMOS Activ by one contact width (wrong W); no device: a gate across the ring."""
    tm, r = template(), load_rules()
    s = _shapes(t)
    acts = [a for a in s.on("Activ") if a.net is None and abs(a.y0 - tm.n_act_lo) < 1e-6]
    if acts:
        a = acts[0]
        gdsops.cut(cell, "Activ", (a.x0 - 0.001, a.y1 - r["Cnt.a"], a.x1 + 0.001, a.y1 + 0.001))
        return f"NMOS Activ narrowed by {r['Cnt.a']} um (W)"
    x = tm.snap(t.layout.width / 2)
    gdsops.add(cell, "GatPoly", (x - r["Gat.a"] / 2, tm.n_ring_top_lo - r["Gat.c"], x + r["Gat.a"] / 2,
                                 tm.n_ring_top_hi + r["Gat.c"]))
    return "stray gate across the pSD ring (no device in the cell)"


def pin_shifted(t: Target, cell) -> str:
    """Move a signal pin label one site sideways (off its line); no signal pin: the VSS label up."""
    tm = template()
    s = _shapes(t)
    pins = _signal_pins(t)
    if pins:
        p = pins[0]
        pr = s.pins[p][0]
        for dx in (tm.site_w, -tm.site_w):
            x = pr.cx + dx
            if not (pr.x0 <= x <= pr.x1) and 0 < x < t.layout.width:
                gdsops.move_label(cell, p, x, pr.cy)
                return f"label {p} moved {dx:+.2f} um"
        raise NotApplicable("no room to shift the pin label")
    gdsops.move_label(cell, "VSS", t.layout.width / 2, (tm.chan_lo + tm.chan_hi) / 2)
    return "VSS label moved off its rail (no signal pin)"


def _psd_ring_is_loop(t: Target) -> bool:
    return sum(1 for a in _shapes(t).on("Activ") if a.net == "VSS") == 4


def ring_segment_removed(t: Target, cell) -> str:
    """Remove the inner (top) segment of the pSD ring; a solid ring loses its contacted segment."""
    tm = template()
    w = t.layout.width
    if _psd_ring_is_loop(t):
        gdsops.cut(cell, "Activ", (-1, tm.n_ring_top_lo, w + 1, tm.n_ring_top_hi))
        return "pSD ring top segment removed"
    gdsops.cut(cell, "Activ", (-1, -tm.ring_w, w + 1, tm.ring_w / 2))
    return "pSD ring (solid) contacted segment removed"


def _gap(cell, x: float, y0: float, y1: float) -> None:
    g = load_rules()["Act.b"]
    gdsops.cut(cell, "Activ", (x - g / 2, y0, x + g / 2, y1))


def ring_gap_psd(t: Target, cell) -> str:
    """Cut an Act.b-wide gap into the pSD ring's top segment, mid-cell (mid-array)."""
    tm = template()
    x = _mid_x(t, cell)
    _gap(cell, x, tm.n_ring_top_lo - 0.01, tm.n_ring_top_hi + 0.01)
    return f"gap at x={x:.2f} in the pSD ring"


def ring_gap_nwell(t: Target, cell) -> str:
    """Cut an Act.b-wide gap into the NWell ring's bottom segment, mid-cell (mid-array)."""
    tm = template()
    x = _mid_x(t, cell)
    _gap(cell, x, tm.p_ring_bot_lo - 0.01, tm.p_ring_bot_hi + 0.01)
    return f"gap at x={x:.2f} in the NWell ring"


def _mid_x(t: Target, cell) -> float:
    tm = template()
    if t.layout is not None:
        return tm.snap(t.layout.width / 2)
    (x0, _), (x1, _) = cell.bounding_box()
    return tm.snap((x0 + x1) / 2)


def swap(a: str, b: str):
    def _swap(t: Target, cell) -> str:
        gdsops.swap_labels(cell, a, b)
        return f"pin labels {a} and {b} swapped"
    _swap.__doc__ = f"Swap the labels of {a} and {b}."
    return _swap


def squeeze_storage(spec: CellSpec) -> CellSpec:
    """The same circuit with the diffusion breaks between storage drains removed (drains closer)."""
    gates, n_sd, p_sd = list(spec.gates), list(spec.n_sd), list(spec.p_sd)
    stor = {x for pair in spec.storage for x in pair}
    changed = False
    i = 0
    while i < len(gates):
        g = gates[i]
        left = {n_sd[i], p_sd[i]}
        if g.n is None and g.p is None and n_sd[i] == n_sd[i + 1] and p_sd[i] == p_sd[i + 1] \
                and any(x in stor for x in n_sd[:i] + p_sd[:i]) and any(x in stor for x in n_sd[i + 2:] + p_sd[i + 2:]) \
                and not (left & stor):
            del gates[i], n_sd[i + 1], p_sd[i + 1]
            changed = True
            continue
        i += 1
    if not changed:
        raise NotApplicable(f"{spec.name}: no removable diffusion break between storage drains")
    return dataclasses.replace(spec, gates=tuple(gates), n_sd=tuple(n_sd), p_sd=tuple(p_sd))


def storage_drain_grown(t: Target, cell) -> str:
    """Grow one storage drain's diffusion toward its partner's, inside the spacing rule (the same
    circuit): for cells whose storage drains stand apart across device-less spacer columns, where
    there is no diffusion break to remove. The new Activ crosses no GatPoly and no other Activ."""
    import gdstk
    from siloop.layout.cell import STORAGE_MARK
    if t.spec is None or not t.spec.storage:
        raise NotApplicable("no storage pair")
    spacing = load_hardening()["storage_drain_spacing"]["value"]
    act, poly = layer("Activ"), layer("GatPoly")
    acts = [p for p in cell.polygons if (p.layer, p.datatype) == act]
    polys = [p for p in cell.polygons if (p.layer, p.datatype) == poly]
    sd = gdstk.boolean(acts, polys, "not")

    def drains(net):
        pts = [lb.origin for lb in cell.labels if lb.text == STORAGE_MARK + net]
        return [d for d in sd if any(d.contain(pt) for pt in pts)]

    for a, b in t.spec.storage:
        for da in drains(a):
            (ax0, ay0), (ax1, ay1) = da.bounding_box()
            for db in drains(b):
                (bx0, by0), (bx1, by1) = db.bounding_box()
                if min(ay1, by1) - max(ay0, by0) <= 0:
                    continue                                 # not in the same row
                lo, hi = (ax1, bx0) if ax1 <= bx0 else (bx1, ax0)
                if hi - lo < spacing:
                    continue
                gap = template().snap(spacing / 2)
                box = (lo, ay0, hi - gap, ay1) if ax1 <= bx0 else (lo + gap, ay0, hi, ay1)
                rect = gdstk.rectangle(box[:2], box[2:])
                if gdstk.boolean(rect, polys, "and") or gdstk.boolean(
                        rect, [p for p in acts if not gdstk.boolean(p, da, "and")], "and"):
                    continue
                gdsops.add(cell, "Activ", box)
                return (f"{a}'s drain diffusion grown {box[2] - box[0]:.2f} um toward {b}'s "
                        f"(gap {gap:.2f} um < {spacing:.2f}; same circuit)")
    raise NotApplicable(f"{t.name}: no storage drain can grow toward its partner")


def storage_squeezed(t: Target, out_dir: Path) -> Target:
    """Redraw the squeezed spec with our generator (GDS + its own CDL: the circuit is unchanged)."""
    if t.spec is None or not t.spec.storage:
        raise NotApplicable("no storage pair")
    return draw_spec(squeeze_storage(t.spec), out_dir)


def _unmark(t: Target, cell, nets: set[str]) -> int:
    if t.spec is None or not t.spec.storage:
        raise NotApplicable("no storage pair")
    n = gdsops.remove_storage_marks(cell, nets)
    if not n:
        raise NotApplicable(f"{t.name}: no storage mark of {', '.join(sorted(nets))}")
    return n


def storage_marks_removed(t: Target, cell) -> str:
    """Delete every storage mark (siloop_storage:<net> on TEXT): no pair can be measured."""
    n = _unmark(t, cell, {x for pair in (t.spec.storage if t.spec else ()) for x in pair})
    return f"all {n} storage marks (siloop_storage:<net> on TEXT) deleted"


def storage_net_unmarked(t: Target, cell) -> str:
    """Delete the storage marks of one net (the last pair's second): that pair alone is unmeasured."""
    net = t.spec.storage[-1][1] if t.spec is not None and t.spec.storage else ""
    n = _unmark(t, cell, {net})
    return f"the {n} storage mark(s) of {net} deleted (its partner's kept)"


STORAGE_MARKS = {"storage_marks_removed": storage_marks_removed,
                 "storage_net_unmarked": storage_net_unmarked}

COMMON = {
    "cont_removed": cont_removed,
    "m1_open": m1_open,
    "m1_short": m1_short,
    "wrong_device": wrong_device,
    "pin_shifted": pin_shifted,
    "ring_segment_removed": ring_segment_removed,
}
GAPS = {"ring_gap_psd": ring_gap_psd, "ring_gap_nwell": ring_gap_nwell}

def specials(name: str) -> dict:
    """Damages beyond the common set that apply to cell ``name``."""
    out = dict(GAPS)
    if name.startswith("sl_mux2_"):
        out["mux2_data_swapped"] = swap("A0", "A1")
    if name.startswith("sl_ebuf_"):
        out["ebuf_a_e_swapped"] = swap("A", "E")
    if name.startswith("sl_einv_"):
        out["einv_a_e_swapped"] = swap("A", "E")
    if name.startswith("sl_mux4_"):
        out["mux4_s0_s1_swapped"] = swap("S0", "S1")
    if name.startswith("sl_dff_"):
        out["dff_d_clk_swapped"] = swap("D", "CLK")
    return out


def div7_tap_moved():
    """Divider definition of div7 with its NOR taps moved one flip-flop up (Q[R:1] for Q[R-1:0])."""
    from siloop.ring import divider
    d = divider(7)
    return dataclasses.replace(d, nor_inputs=tuple(i + 1 for i in d.nor_inputs))


