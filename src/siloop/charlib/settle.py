"""How long a table point waits for its output to settle.

Every point of a table (NLDM arc, tristate enable, clock->Q) used to wait ``full(load)`` after
each input ramp: 2 ns plus 40 ns per pF, enough for the weakest cell at its largest load, and
far more than a strong cell or a light load needs. A table is now three ngspice runs:

1. a coarse run of the first slew row (a step of 1/``COARSE`` of the point): each load's
   output transition (between the kit's slew thresholds, raw), roughly;
2. the first row as before, but for its last wait: ``K_PLANNED`` of those rough transitions;
3. every other row waits ``K`` times the first row's transition at that load, at least
   ``FLOOR`` (the old 2 ns: floating internal nodes, such as a NOR stack's, drift as long as
   before the next edge, and a tristate buffer's inner nodes finish within an energy window),
   never longer than the full wait; a wait before anything moved (a tristate enable's first,
   from the DC operating point) is ``FROM_DC``. After its input ramp an output settles with
   the same time constant whatever the ramp's slew, so the first row tells each load's.

A shortened point keeps the time step of its full-length twin (``bench.step_for`` of the full
stop time): its edges are solved on the same step, only quiet time is dropped. A point whose
output is not within ``SETTLED`` of its rail at the end of a measured window, or whose
measures failed, is simulated again at full length. The first row keeps the full wait between
its edges: at its 18.6 ps ramps an energy moves by up to 2 % when a later edge falls on another
time grid (as it also does between 2000 and 8000 steps a point). A 1 ns floor moved a NOR4's
energies by up to 1.5 % (and left weak outputs unsettled after their last edge: simulated
again), a 0.3 ns one a tristate enable's by 1.5 %. Light loads keep the full
wait; strong cells' heavy loads (X2 to X8: 26 to 98 ns before) gain most.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from typing import Callable

from siloop.charlib.bench import Point, node, step_for

SETTLE_MIN = 2e-9                # full wait: 2 ns ...
SETTLE_PER_F = 40e-9 / 1e-12     # ... plus 40 ns per pF of load (s/F)
K = 8                            # shortened wait: 8 output transitions (raw) ...
FLOOR = SETTLE_MIN               # ... and at least this long
K_PLANNED = 12                   # the first row's last wait: 12 transitions of the coarse run
COARSE = 200                     # steps of a planning point
FROM_DC = 0.2e-9                 # a wait before anything moved (the DC operating point)
SETTLED = 0.01                   # an output within 1 % of VDD of its rail has settled


def full(load: float) -> float:
    return SETTLE_MIN + SETTLE_PER_F * load


@dataclass(frozen=True)
class Waits:
    """How long a point waits: before its first edge (nothing has moved since the DC operating
    point), after an edge that another edge follows, and after its last edge (s)."""
    first: float
    between: float
    last: float

    @staticmethod
    def full(load: float) -> "Waits":
        f = full(load)
        return Waits(f, f, f)


def wait(load: float, transition: float | None, k: float = K) -> float | None:
    """The shortened wait of a point at ``load`` whose output edges take ``transition`` (raw);
    None when it would not be shorter than the full wait."""
    if transition is None or transition <= 0:
        return None
    w = max(FLOOR, k * transition)
    return w if w < full(load) else None


@dataclass(frozen=True)
class Edge:
    """A measured output window of a point: its tag, span, output pin and final level (V)."""
    tag: str
    t_from: float
    t_to: float
    out: str
    level: float


Build = Callable[[int, int, Waits], tuple[Point, list[Edge]]]
_NAME = re.compile(r"^\s*meas\s+tran\s+(\S+)", re.IGNORECASE)


def _complete(res: dict, pt: Point) -> bool:
    return all(res.get(m.group(1).lower()) is not None for line in pt.meas if (m := _NAME.match(line)))


def _end_lines(edges: list[Edge]) -> list[str]:
    return [f"meas tran {e.tag}_ve FIND v({node(e.out)}) AT={e.t_to:.6g}" for e in edges]


def settled(res: dict, e: Edge, vdd: float) -> bool:
    v = res.get(f"{e.tag.lower()}_ve")
    return v is not None and abs(v - e.level) <= SETTLED * vdd


def _transitions(res: dict, points: list[tuple[Point, list[Edge]]]) -> list[float | None]:
    out = []
    for _, edges in points:
        ts = [res.get(f"{e.tag}_t".lower()) for e in edges]
        out.append(max(ts) if ts and None not in ts else None)
    return out


def simulate_table(loads: tuple[float, ...], rows: int, build: Build,
                   sim: Callable[[list[Point], str], dict], vdd: float) -> tuple[dict, dict[str, Edge]]:
    """Every point (i, j) of a table as the module docstring says. ``build(i, j, waits)`` gives
    the point and its measured output edges; ``sim(points, suffix)`` runs points in one ngspice
    process. Returns the measures and, per edge tag, the edge as simulated (its window)."""
    plan = [build(0, j, Waits.full(c)) for j, c in enumerate(loads)]
    for pt, edges in plan:
        pt.t_step = pt.t_stop / COARSE
        pt.meas = [m for m in pt.meas if any(f" {e.tag}_t ".lower() in m.lower() for e in edges)]
    planned = _transitions(sim([p for p, _ in plan], "plan"), plan)
    res: dict = {}
    used: dict[str, Edge] = {}
    shortened = []

    def add(pts: list, i: int, j: int, w: Waits | None) -> None:
        full_pt, full_edges = build(i, j, Waits.full(loads[j]))
        if w is None:
            pts.append(full_pt)
            used.update({e.tag: e for e in full_edges})
            return
        pt, edges = build(i, j, w)
        pt.t_step = step_for(full_pt.t_stop)
        pt.meas += _end_lines(edges)
        pts.append(pt)
        used.update({e.tag: e for e in edges})
        shortened.append((pt, edges, full_pt, full_edges))

    first: list[Point] = []
    for j, c in enumerate(loads):                # the first row: only its last wait shortened
        last = wait(c, planned[j], K_PLANNED)
        add(first, 0, j, None if last is None else Waits(full(c), full(c), last))
    res.update(sim(first, "r0"))
    rest: list[Point] = []
    for j, (c, tr) in enumerate(zip(loads, _transitions(res, plan))):    # plan's tags are row 0's
        st = wait(c, tr) or full(c)
        for i in range(1, rows):
            add(rest, i, j, Waits(FROM_DC, st, st))
    if rest:
        res.update(sim(rest, "rows"))
    redo = [(pf, ef) for pt, edges, pf, ef in shortened
            if not _complete(res, pt) or not all(settled(res, e, vdd) for e in edges)]
    if redo:
        res.update(sim([pf for pf, _ in redo], "full"))
        for _, edges_full in redo:
            used.update({e.tag: e for e in edges_full})
    return res, used
