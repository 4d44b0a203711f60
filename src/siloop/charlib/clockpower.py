"""A flip-flop's input-pin energies with its output held: the clock pin's edges and the data
pin's edges that leave Q where it is (Liberty ``internal_power`` on the input pin, no
``related_pin``, one table over the pin's own transition).

A block's power analysis charges the clock tree's every edge to the flip-flop's clock pin; the
clock -> Q arc's power covers only the edges that change Q. Here, per slew of the grid, two
points in one ngspice run:

- the clock point (the clock ramps at the slew, D moves in ``FAST`` ramps ``LEAD`` clear of any
  clock edge): Q is written 0 through a fast clock pulse, then, the state before each edge named
  by (D, Q): the active edge with D = Q = 0; the inactive edge with D = Q = 0; an active edge
  (not measured); D to 1 while the clock is active, then the inactive edge with D = 1, Q = 0
  (the master opens and flips); the active edge that writes Q = 1 (the clock -> Q arc's, not
  measured); the inactive and active edges with D = Q = 1; D to 0, the inactive edge with
  D = 0, Q = 1. An active edge with D != Q changes Q: its energy is the clock -> Q arc's, and the
  clock pin's entry for it is 0 (``None`` here; the writer gives a scalar 0, as the kit's
  sg13g2_dfrbpq_1 does).
- the data point (D ramps at the slew, the clock moves in fast ramps): Q written 0; D up and
  down with the clock inactive (the master follows D); the clock active (Q stays 0); D up and
  down with the clock active (only D's input stage moves).

Each measured window runs from the edge (less ``EPS``) to ``WAIT`` after its ramp ends; its
energy is charlib/measure.py's (the rails' charges averaged, the quiescent current averaged
before the window taken off), with no load term: Q does not move. Within each window Q must
stay within 10 % of VDD of its stored level (a measured MIN and MAX), else the run fails.
Asynchronous pins (a kit flip-flop's RESET_B) are held inactive, and named in the ``when``.
"""

from __future__ import annotations

from pathlib import Path

from siloop.errors import SiloopError
from siloop.charlib import measure
from siloop.charlib.bench import Point, node, simulate, step_for
from siloop.charlib.corners import Corner
from siloop.charlib.model import CellModel
from siloop.charlib.nldm import EPS, T0, Grid
from siloop.charlib.thresholds import Thresholds

FAST = 20e-12          # ramps of the pin not under test (s)
LEAD = 1.0e-9          # D moves this long clear of a clock edge (s)
WAIT = 2.0e-9          # a window ends this long after its ramp (s)
LOAD = 1e-15           # Q's load (F): the grid's first load
HELD = 0.1             # Q within this fraction of VDD of its level through a window


def _ff(model: CellModel):
    ff = model.ff
    if ff is None:
        raise SiloopError(f"{model.name}: not a flip-flop")
    clk, edge = ff.clock
    data = ff.data
    asyncs = ff.async_pins()
    extra = [p for p in model.inputs if p not in {clk, data} | {p for p, _, _ in asyncs}]
    if extra:
        raise SiloopError(f"{model.name}: flip-flop inputs {extra} are not supported")
    outs = [o for o in model.outputs if model.state_function(o) is not None]
    if not outs:
        raise SiloopError(f"{model.name}: no output shows the flip-flop's state")
    return clk, edge, data, asyncs, outs


def clock_when(model: CellModel, d: int, q: int) -> str:
    """The Liberty condition of a clock-pin entry: D, the inactive asynchronous pins, the output."""
    clk, edge, data, asyncs, outs = _ff(model)
    terms = [data if d else f"!{data}"] + [p if not act else f"!{p}" for p, act, _ in asyncs]
    o = outs[0]
    terms.append(o if q ^ model.state_function(o) else f"!{o}")
    return "&".join(terms)


def data_when(model: CellModel, active: bool) -> str:
    """The Liberty condition of a data-pin entry: the clock's level, the inactive asynchronous pins."""
    clk, edge, data, asyncs, outs = _ff(model)
    level = edge if active else 1 - edge
    return "&".join([clk if level else f"!{clk}"] + [p if not act else f"!{p}" for p, act, _ in asyncs])


class _Wave:
    def __init__(self, v0: float):
        self.pts = [(0.0, v0)]

    def move(self, t: float, ramp: float, v: float) -> None:
        if v != self.pts[-1][1]:
            self.pts += [(t, self.pts[-1][1]), (t + ramp, v)]


def _points(model: CellModel, corner: Corner, thr: Thresholds, slew: float, i: int):
    """([clock point, data point], {tag: (i, pin, state key, stored q, window)}) at slew index ``i``."""
    vdd = corner.vdd
    clk, edge, data, asyncs, outs = _ff(model)
    on, off = edge * vdd, (1 - edge) * vdd
    ramp = thr.ramp(slew)
    tags: dict[str, tuple] = {}
    pts = []
    for kind in ("clock", "data"):
        w = {clk: _Wave(off), data: _Wave(0.0)}
        for p, act, _ in asyncs:
            w[p] = _Wave((1 - act) * vdd)
        meas: list[str] = []
        t = T0
        w[clk].move(t, FAST, on)                    # write Q = 0
        t += FAST + LEAD
        w[clk].move(t, FAST, off)
        t += FAST + LEAD
        q = 0

        def event(pin: str, level: float, tag: str | None, key, dq: int):
            nonlocal t
            r = ramp if pin == (clk if kind == "clock" else data) else FAST
            w[pin].move(t, r, level)
            t_from, t_to = t - EPS, t + r + WAIT - EPS
            if tag:
                m = f"p{i}{tag}"
                meas.extend(measure.edge_lines(m, None, "", None, "", t_from, t_to, vdd, thr,
                                               delay=False, charge=False))
                for o in outs:
                    meas.append(f"meas tran {m}_{o}_hi MAX v({node(o)}) FROM={t_from:.6g} TO={t_to:.6g}".lower())
                    meas.append(f"meas tran {m}_{o}_lo MIN v({node(o)}) FROM={t_from:.6g} TO={t_to:.6g}".lower())
                tags[m] = (i, pin, key, dq, t_from, t_to)
            t += r + (WAIT if pin == (clk if kind == "clock" else data) else LEAD)

        if kind == "clock":
            act, ina = ("rise" if edge else "fall"), ("fall" if edge else "rise")
            event(clk, on, "a00", (0, 0, act), q)
            event(clk, off, "i00", (0, 0, ina), q)
            event(clk, on, None, None, q)
            event(data, vdd, None, None, q)
            event(clk, off, "i10", (1, 0, ina), q)
            event(clk, on, None, None, q)               # writes Q = 1: the clock -> Q arc's
            q = 1
            event(clk, off, "i11", (1, 1, ina), q)
            event(clk, on, "a11", (1, 1, act), q)
            event(data, 0.0, None, None, q)
            event(clk, off, "i01", (0, 1, ina), q)
        else:
            event(data, vdd, "dri", (False, "rise"), q)
            event(data, 0.0, "dfi", (False, "fall"), q)
            event(clk, on, None, None, q)
            event(data, vdd, "dra", (True, "rise"), q)
            event(data, 0.0, "dfa", (True, "fall"), q)
        pts.append(Point({p: wv.pts for p, wv in w.items()}, {o: LOAD for o in model.outputs}, t, meas,
                         step_for(t)))
    return pts, tags


def passive_tables(model: CellModel, corner: Corner, thr: Thresholds, grid: Grid, work: Path) -> dict:
    """{pin: {when: {'rise_power', 'fall_power': [energy per slew] (J) or None}}} for the clock
    and the data pin (None: the edge changes Q, its energy is the clock -> Q arc's)."""
    vdd = corner.vdd
    clk, edge, data, asyncs, outs = _ff(model)
    points, tags = [], {}
    for i, s in enumerate(grid.slews):
        pts, tg = _points(model, corner, thr, s, i)
        points += pts
        tags.update(tg)
    res = simulate(model, corner, points, work, "passive_power", klu=True)
    log = Path(work) / "passive_power.out"
    n = len(grid.slews)
    out: dict[str, dict[str, dict]] = {clk: {}, data: {}}
    for d in (0, 1):
        for q in (0, 1):
            ent = {"rise_power": [0.0] * n, "fall_power": [0.0] * n}
            if d != q:
                ent["rise_power" if edge else "fall_power"] = None      # the clock -> Q arc's
            out[clk][clock_when(model, d, q)] = ent
    for active in (False, True):
        out[data][data_when(model, active)] = {"rise_power": [0.0] * n, "fall_power": [0.0] * n}
    for m, (i, pin, key, q, t_from, t_to) in tags.items():
        e = measure.energy(res, m, t_from, t_to, vdd, 0.0)
        if e is None:
            raise SiloopError(f"{model.name} ({corner.name}) {pin} energy {m}: measure failed (log: {log})")
        for o in outs:
            level = (q ^ model.state_function(o)) * vdd
            hi, lo = res.get(f"{m}_{o}_hi".lower()), res.get(f"{m}_{o}_lo".lower())
            if hi is None or lo is None or max(abs(hi - level), abs(lo - level)) > HELD * vdd:
                raise SiloopError(f"{model.name} ({corner.name}) {pin} edge {m}: {o} did not hold "
                                  f"{level:g} V (between {lo} and {hi} V; log: {log})")
        if pin == clk:
            d, qq, direction = key
            out[clk][clock_when(model, d, qq)][f"{direction}_power"][i] = e
        else:
            active, direction = key
            out[data][data_when(model, active)][f"{direction}_power"][i] = e
    return out
