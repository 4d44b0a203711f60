"""Channel items and their site columns: gate lines, split gate pads and output stubs.

Every gate net of a row is grouped into runs of adjacent gate columns; one GatPoly head joins a
run to one pad Cont.  A run gated by the same net in both rows is a *line*: one Metal1 line from
its NMOS pad to its PMOS pad across both rings.  Any other run is a *pad* of one row (padN, padP),
whose Metal1 reaches half-way into the channel; an NMOS pad and a PMOS pad may share a site
column, one above the other.  An output that is not a gate line gets a *stub*: a Metal1 line
where the output pin lives.  Every item sits on a site centre (template grid_x).
"""

from __future__ import annotations

from dataclasses import dataclass
from functools import cached_property

from ..cells.spec import RAILS, CellSpec
from ..template import grid_x


@dataclass(frozen=True)
class Item:
    kind: str                  # "line" | "padN" | "padP" | "stub" | "join"
    net: str
    idx: tuple[int, ...]       # gate columns of the run; for a join its S/D column; () for a stub
    pin: bool = False          # a stub: always carries its output pin (on a site centre)

    @cached_property
    def slots(self) -> tuple[str, ...]:
        """Which halves of the channel the item's Metal1 takes."""
        return {"padN": ("N",), "padP": ("P",)}.get(self.kind, ("N", "P"))

    @cached_property
    def rows(self) -> tuple[str, ...]:
        """Rows whose pad level holds a GatPoly head of this item."""
        return {"padN": ("n",), "padP": ("p",), "line": ("n", "p")}.get(self.kind, ())


def _runs(cols: list[int]) -> list[tuple[int, ...]]:
    runs: list[list[int]] = []
    for c in sorted(cols):
        if runs and c == runs[-1][-1] + 1:
            runs[-1].append(c)
        else:
            runs.append([c])
    return [tuple(r) for r in runs]


def items(spec: CellSpec) -> list[Item]:
    per_row: dict[tuple[str, str], list[int]] = {}
    for i, g in enumerate(spec.gates):
        for row, net in (("N", g.n), ("P", g.p)):
            if net is not None:
                per_row.setdefault((row, net), []).append(i)
    out: list[Item] = []
    for net in sorted({k[1] for k in per_row}, key=lambda n: (min(
            i for (rw, nn), v in per_row.items() if nn == n for i in v), n)):
        n_runs = _runs(per_row.get(("N", net), []))
        p_runs = _runs(per_row.get(("P", net), []))
        for run in n_runs:
            out.append(Item("line" if run in p_runs else "padN", net, run))
        out += [Item("padP", net, run) for run in p_runs if run not in n_runs]
    gated = {it.net for it in out}
    out += [Item("stub", o, (), True) for o in spec.outputs if o not in gated]
    # An S/D node shared by both rows in one column may be joined straight up on Metal1.
    for i, (a, b) in enumerate(zip(spec.n_sd, spec.p_sd)):
        if a == b and a not in RAILS and _contacted(spec, i):
            out.append(Item("join", a, (i,)))
    return out


def _contacted(spec: CellSpec, i: int) -> bool:
    G = len(spec.gates)
    return all(any(0 <= j < G and getattr(spec.gates[j], rw) is not None for j in (i - 1, i))
               for rw in ("n", "p"))


def on_grid(x: float) -> bool:
    k = (x - grid_x(0)) / (grid_x(1) - grid_x(0))
    return abs(k - round(k)) < 1e-6


def full_channel(it: Item, x: float, col: dict, m1_gap: float) -> bool:
    """Does the item's Metal1 span the whole channel (a pad whose other half is free there)?"""
    if it.kind in ("line", "stub"):
        return True
    if it.kind == "join":
        return False
    return not any(abs(ox - x) < m1_gap and o is not it and (set(o.slots) - set(it.slots))
                   for o, ox in col.items() if ox is not None)


def m1_span(it: Item, x: float, col: dict, t, r) -> tuple[float, float]:
    """y extent of the item's channel Metal1 (as drawn): a join from strap to strap, a pad to the
    channel middle (or across it when the other half is free there), a line or stub across."""
    if it.kind == "join":
        return (round(t.n_pad_y - t.pad_m1_h / 2 - r["M1.b"] - 0.01, 4),
                round(t.p_pad_y + t.pad_m1_h / 2 + r["M1.b"] + 0.01, 4))
    lo_pad = round(t.n_pad_y - t.pad_m1_h / 2, 4)
    hi_pad = round(t.p_pad_y + t.pad_m1_h / 2, 4)
    mid = (t.chan_lo + t.chan_hi) / 2
    split_lo, split_hi = t.snap(mid - r["M1.b"] / 2), t.snap(mid + r["M1.b"] / 2)
    if full_channel(it, x, col, t.m1_line + r["M1.b"] - 1e-6):
        return lo_pad, hi_pad
    return {"padN": (lo_pad, split_lo), "padP": (split_hi, hi_pad)}[it.kind]


def m1e_clean(col: dict, t, r) -> bool:
    """Rule M1.e, exactly as the kit deck checks it: where same-net Metal1 lines overlap into a
    piece at least M1.e_w wide (both ways), no other net's Metal1 may run beside that piece
    closer than M1.e over more than M1.e_cr."""
    hw = t.m1_line / 2
    rects = [(x - hw, x + hw, *m1_span(it, x, col, t, r), it.net) for it, x in col.items() if x is not None]
    wide = []
    for k, a in enumerate(rects):
        for b in rects[k + 1:]:
            if a[4] != b[4] or max(a[0], b[0]) > min(a[1], b[1]) + 1e-6:
                continue
            y0, y1 = max(a[2], b[2]), min(a[3], b[3])
            x0, x1 = min(a[0], b[0]), max(a[1], b[1])
            if x1 - x0 >= r["M1.e_w"] - 1e-6 and y1 - y0 >= r["M1.e_w"] - 1e-6:
                wide.append((x0, x1, y0, y1, a[4]))
    for w in wide:
        for o in rects:
            run = min(w[3], o[3]) - max(w[2], o[2])
            gap = max(o[0] - w[1], w[0] - o[1])
            if o[4] != w[4] and run > r["M1.e_cr"] + 1e-6 and gap < r["M1.e"] - 1e-6:
                return False
    return True


def carriers(col: dict, spec: CellSpec, m1_gap: float) -> dict[str, Item] | None:
    """The item that carries each pin: on a site centre and across the whole channel."""
    out = {}
    for net in spec.pins:
        its = sorted((it for it, x in col.items() if x is not None and it.net == net and it.kind != "join"
                      and on_grid(x) and full_channel(it, x, col, m1_gap)), key=lambda it: col[it])
        if not its:
            return None
        out[net] = its[0]
    return out


def reach(item: Item, spec: CellSpec, gx: list[float], slack: float, lo: float, hi: float) -> tuple[float, float]:
    """The x interval a pad of `item` may take: its head keeps `slack` from other nets' gates."""
    others = [j for j, g in enumerate(spec.gates) if j not in item.idx
              and any(getattr(g, rw) not in (None, item.net) for rw in item.rows)]
    first, last = gx[item.idx[0]], gx[item.idx[-1]]
    left = [gx[j] + spec.gates[j].l / 2 for j in others if gx[j] < first]
    right = [gx[j] - spec.gates[j].l / 2 for j in others if gx[j] > last]
    return max([lo] + [x + slack for x in left]), min([hi] + [x - slack for x in right])


def head(item: Item, x: float, spec: CellSpec, gx: list[float], pad_h: float) -> tuple[float, float]:
    """x extent of the GatPoly head joining the item's gates to its pad at x."""
    xs = [gx[i] for i in item.idx]
    l = max(spec.gates[i].l for i in item.idx)
    return min(min(xs) - l / 2, x - pad_h / 2), max(max(xs) + l / 2, x + pad_h / 2)


BUDGET = 1500             # placement search nodes per try (the shift and width loops try many)


def assign(its: list[Item], spec: CellSpec, gx: list[float], cx: list[float], sd_x: dict[str, list[float]],
           sites: int, t, r, slack: float, lo: float, hi: float) -> dict[Item, float] | None:
    """Place every item (a join may be left out); None if no placement fits.

    Pads and lines sit anywhere their head can reach; each pin needs one item of its net on a
    site centre spanning the whole channel (see carriers).  Items sharing a channel half keep M1.b between their Metal1 lines; heads in one
    pad row keep Gat.b.  Most-constrained first, by a small backtracking search.
    """
    cols = [grid_x(j) for j in range(sites)]
    m1_gap = t.m1_line + r["M1.b"] - 1e-6
    cands: dict[Item, list] = {}
    for it in its:
        if it.kind == "join":
            cands[it] = [cx[it.idx[0]], None]
            continue
        if it.kind == "stub":
            xs = sd_x.get(it.net, [])
            want = sum(xs) / len(xs) if xs else (lo + hi) / 2
            cands[it] = sorted(cols, key=lambda c: abs(c - want))
            continue   # (a stub may overlap its own net's join: one Metal1 shape)
        a, b = reach(it, spec, gx, slack, lo, hi)
        want = sum(gx[i] for i in it.idx) / len(it.idx)
        if it.kind == "padN":          # pads of a longer run: N at its first gate, P at its last,
            want = gx[it.idx[0]]       # so they need not share a column
        elif it.kind == "padP":
            want = gx[it.idx[-1]]
        snap = lambda v: round(round(v / t.grid) * t.grid, 4)
        pool = set(cols) | {gx[i] for i in it.idx} | {snap(a + t.grid / 2), snap(b - t.grid / 2)}
        pin_net = it.net in spec.pins
        cands[it] = sorted((c for c in pool if a - 1e-6 <= c <= b + 1e-6),
                           key=lambda c: (pin_net and not on_grid(c), abs(c - want), c))
        if not cands[it]:
            return None
    order = sorted(its, key=lambda it: (it.kind != "join", len(cands[it]), it.idx))
    out: dict[Item, float | None] = {}
    budget = [BUDGET]
    last_of = {}
    for k, it in enumerate(order):
        if it.net in spec.pins and it.kind != "join":
            last_of[it.net] = k

    gat_b, m1_line, pad_h = r["Gat.b"] - 1e-6, t.m1_line, t.pad_h
    heads: dict[tuple[int, float], tuple[float, float]] = {}

    def head_at(it: Item, x: float) -> tuple[float, float]:
        k = (id(it), x)
        if k not in heads:
            heads[k] = head(it, x, spec, gx, pad_h)
        return heads[k]

    def fits(it: Item, x: float) -> bool:
        for o, ox in out.items():
            if ox is None:
                continue
            d = abs(ox - x)
            if d < m1_gap and not (o.net == it.net and d < m1_line) and set(it.slots) & set(o.slots):
                return False
            if set(it.rows) & set(o.rows):          # a pad row in common: heads keep Gat.b
                a0, a1 = head_at(it, x)
                b0, b1 = head_at(o, ox)
                gap = max(b0 - a1, a0 - b1)
                if gap < gat_b and not (o.net == it.net and gap <= 0):
                    return False
        return True

    def place(k: int) -> bool:
        if k == len(order):
            return carriers(out, spec, m1_gap) is not None and m1e_clean(out, t, r)
        budget[0] -= 1
        if budget[0] < 0:
            return False
        it = order[k]
        for c in cands[it]:
            if c is not None and not fits(it, c):
                continue
            out[it] = c
            if (it.net not in last_of or last_of[it.net] != k or _carried(it.net)) and place(k + 1):
                return True
            del out[it]
        return False

    def _carried(net: str) -> bool:
        """Once a pin net's items are all placed, one of them must be able to carry the pin."""
        return any(o.net == net and x is not None and o.kind != "join" and on_grid(x)
                   and full_channel(o, x, out, m1_gap) for o, x in out.items())


    if not place(0):
        return None
    return {it: x for it, x in out.items() if x is not None}
