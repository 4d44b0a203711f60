"""Flip-flop characterisation: clock->Q and async clear/preset tables, setup and hold.

Clock->Q (per slew x load point, clock slew = index): capture 0 (unmeasured), capture 1
(measured: Q rise for a Q output), capture 0 (measured), then for each async pin capture the
opposite of its forced state and assert the pin with the point's slew (measured), release it.
The same points give the clock, data and async pins' input charge (pin capacitance).

Setup/hold (per data slew x clock slew point, data rising and falling): the smallest
data-to-clock time (setup) or clock-to-data time (hold) at which the flip-flop still takes
the right value with a clock->Q delay at most 10 % above the delay with ample margin. The
search runs a few offsets per ngspice run and narrows the bracket each round.
"""

from __future__ import annotations

from pathlib import Path

from siloop.errors import SiloopError
from siloop.lib import measure
from siloop.lib.arcs import Arc
from siloop.lib.bench import Point, const, node, simulate
from siloop.lib.corners import Corner
from siloop.lib.model import CellModel
from siloop.lib.nldm import EPS, T0, Grid, point_error, settle, store_edge
from siloop.lib.thresholds import Thresholds

FAST = 20e-12            # data ramp in the clock->Q points (s)
DATA_LEAD = 0.5e-9       # data settles this long before the clock edge in clock->Q points (s)
PUSHOUT = 1.10           # setup/hold: clock->Q at most 10 % above its ample-margin value
OFFSETS = 8              # offsets per search round
ROUNDS = 3
CONSTRAINT_LOAD = 5e-15  # output load during setup/hold searches (F)


class _Wave:
    """A PWL being built phase by phase."""

    def __init__(self, v0: float):
        self.pts = [(0.0, v0)]

    @property
    def level(self) -> float:
        return self.pts[-1][1]

    def move(self, t: float, ramp: float, v: float) -> None:
        if v != self.level:
            self.pts += [(t, self.level), (t + ramp, v)]


def _ff_pins(model: CellModel):
    ff = model.ff
    clk, edge = ff.clock
    data = ff.data
    asyncs = ff.async_pins()
    known = {clk, data} | {p for p, _, _ in asyncs}
    extra = [p for p in model.inputs if p not in known]
    if extra:
        raise SiloopError(f"{model.name}: flip-flop inputs {extra} are not supported (clock, data, clear, preset only)")
    out = next(o for o in model.outputs if model.state_function(o) is not None)
    return clk, edge, data, asyncs, out


def clock_tables(model: CellModel, corner: Corner, thr: Thresholds, arcs: list[Arc], grid: Grid,
                 work: Path) -> tuple[dict[str, dict], dict[str, dict[str, list[float]]]]:
    """{arc label: tables} for clock and async arcs, and {pin: {'rise','fall': charges}}."""
    vdd = corner.vdd
    clk, edge, data, asyncs, _ = _ff_pins(model)
    c_on, c_off = edge * vdd, (1 - edge) * vdd
    points, windows = [], {}
    for i, s in enumerate(grid.slews):
        for j, c in enumerate(grid.loads):
            ramp, st = thr.ramp(s), settle(c)
            w = {clk: _Wave(c_off), data: _Wave(0.0)}
            for p, active, _ in asyncs:
                w[p] = _Wave((1 - active) * vdd)
            t = T0
            meas: list[str] = []
            pid = f"p{i}_{j}"

            def capture(value: int, tag: str | None):
                nonlocal t
                w[data].move(t, FAST, value * vdd)
                if tag:
                    windows[f"{pid}{tag}_din"] = (t, t + FAST, "rise" if value else "fall")
                t += FAST + DATA_LEAD
                t_edge = t
                w[clk].move(t, ramp, c_on)
                t += ramp + st
                w[clk].move(t, ramp, c_off)
                t_back = t
                t += ramp + st
                return t_edge, t_back

            capture(0, None)
            for value, tag in ((1, "r"), (0, "f")):
                t_edge, t_back = capture(value, tag)
                for o in model.outputs:
                    inv = model.state_function(o)
                    odir = "rise" if value ^ inv else "fall"
                    m = f"{pid}{tag}_{o}"
                    windows[m] = (t_edge - EPS, t_back - EPS, odir, "clk", o)
                    meas += measure.edge_lines(m, clk, "rise" if edge else "fall", o, odir,
                                               t_edge - EPS, t_back - EPS, vdd, thr, charge=False)
                meas += measure.edge_lines(f"{pid}{tag}_ck", clk, "rise" if edge else "fall", None, "",
                                           t_edge - EPS, t_back - EPS, vdd, thr, delay=False, energy=False,
                                           ramp=(t_edge, t_edge + ramp))
                meas += measure.edge_lines(f"{pid}{tag}_ckb", clk, "fall" if edge else "rise", None, "",
                                           t_back - EPS, t - EPS, vdd, thr, delay=False, energy=False,
                                           ramp=(t_back, t_back + ramp))
                meas += measure.edge_lines(f"{pid}{tag}_din", data, "", None, "", 0, 0, vdd, thr,
                                           delay=False, energy=False,
                                           ramp=windows[f"{pid}{tag}_din"][:2])
            for p, active, state in asyncs:
                capture(1 - state, None)
                t_a = t
                w[p].move(t, ramp, active * vdd)
                t += ramp + st
                for o in model.outputs:
                    inv = model.state_function(o)
                    odir = "rise" if state ^ inv else "fall"
                    m = f"{pid}{p}_{o}".lower()
                    windows[m] = (t_a - EPS, t - EPS, odir, p, o)
                    meas += measure.edge_lines(m, p, "rise" if active else "fall", o, odir,
                                               t_a - EPS, t - EPS, vdd, thr, charge=False)
                meas += measure.edge_lines(f"{pid}{p}_as".lower(), p, "", None, "", 0, 0, vdd, thr,
                                           delay=False, energy=False, ramp=(t_a, t_a + ramp))
                t_r = t
                w[p].move(t, ramp, (1 - active) * vdd)
                t += ramp + st
                meas += measure.edge_lines(f"{pid}{p}_de".lower(), p, "", None, "", 0, 0, vdd, thr,
                                           delay=False, energy=False, ramp=(t_r, t_r + ramp))
            loads = {o: c for o in model.outputs}
            points.append(Point({p: wv.pts for p, wv in w.items()}, loads, t, meas))
    res = simulate(model, corner, points, work, "clock_q")
    log = Path(work) / "clock_q.out"
    n, m = len(grid.slews), len(grid.loads)
    tables: dict[str, dict] = {}
    charges = {p: {"rise": [], "fall": []} for p in model.inputs}
    for arc in arcs:
        tab = {}
        for i in range(n):
            for j in range(m):
                pid = f"p{i}_{j}"
                tags = ("r", "f") if arc.pin == clk else (arc.pin.lower(),)
                for tag in tags:
                    key = f"{pid}{tag}_{arc.out}".lower()
                    tf, tt, odir, _, _ = windows[key if key in windows else f"{pid}{tag}_{arc.out}"]
                    fail = lambda what: point_error(model, corner, f"{arc.label} (output {odir})", i, j,
                                                    grid, what, log)
                    store_edge(tab, res, key, (tf, tt), odir, i, j, grid, vdd, thr, fail)
        tables[arc.label] = tab
    for i in range(n):
        for j in range(m):
            pid = f"p{i}_{j}"
            got = [(clk, f"{pid}r_ck", "rise" if edge else "fall"), (clk, f"{pid}f_ck", "rise" if edge else "fall"),
                   (clk, f"{pid}r_ckb", "fall" if edge else "rise"), (clk, f"{pid}f_ckb", "fall" if edge else "rise"),
                   (data, f"{pid}r_din", "rise"), (data, f"{pid}f_din", "fall")]
            for p, active, _ in asyncs:
                got += [(p, f"{pid}{p}_as".lower(), "rise" if active else "fall"),
                        (p, f"{pid}{p}_de".lower(), "fall" if active else "rise")]
            for p, key, d in got:
                q = measure.charge(res, key)
                if q is None:
                    raise point_error(model, corner, f"{p} input charge", i, j, grid, "charge", log)
                charges[p][d].append(abs(q))
    return tables, charges


# ---------------------------------------------------------------- setup / hold

def _trial(model, corner, thr, clk, edge, data, asyncs, out, kind, d_dir, s_d, s_c, offset, tag):
    """One trial point: capture the prior value, then the tested edge with D moving at ``offset``."""
    vdd = corner.vdd
    inv = model.state_function(out)
    new = 1 if d_dir == "rise" else 0
    old = 1 - new
    # setup: D old -> new at clock - offset, Q must take `new`.
    # hold:  D (= old) -> new at clock + offset, Q must keep `old` (captured at this edge).
    prior = old if kind == "setup" else new
    expect = new if kind == "setup" else old
    rd, rc = thr.ramp(s_d), thr.ramp(s_c)
    c_on, c_off = edge * vdd, (1 - edge) * vdd
    w = {clk: _Wave(c_off), data: _Wave(prior * vdd)}
    for p, active, _ in asyncs:
        w[p] = _Wave((1 - active) * vdd)
    t = T0
    w[clk].move(t, FAST, c_on)                      # capture the prior value
    t += FAST + 0.6e-9
    w[clk].move(t, FAST, c_off)
    t += FAST + 0.4e-9
    if kind == "hold":
        w[data].move(t, FAST, old * vdd)
    t += FAST + rd + abs(offset) + 0.6e-9
    t_c50 = t + thr.delay * rc                      # clock edge 50 % point
    t_d50 = t_c50 - offset if kind == "setup" else t_c50 + offset
    w[data].move(t_d50 - thr.delay * rd, rd, (new) * vdd)
    w[clk].move(t, rc, c_on)
    t_end = t + rc + max(rd, 0) + abs(offset) + 1.5e-9
    odir = "rise" if expect ^ inv else "fall"
    h = thr.delay * vdd
    final = (expect ^ inv) * vdd
    meas = [f"meas tran {tag}_d TRIG v({node(clk)}) VAL={h:.6g} TD={t - EPS:.6g} {'RISE' if edge else 'FALL'}=1 "
            f"TARG v({node(out)}) VAL={h:.6g} TD={t - EPS:.6g} {'RISE' if odir == 'rise' else 'FALL'}=1",
            f"meas tran {tag}_v FIND v({node(out)}) AT={t_end - 20e-12:.6g}"]
    waves = {p: wv.pts for p, wv in w.items()}
    for p in model.inputs:
        waves.setdefault(p, const(0.0))
    return Point(waves, {o: CONSTRAINT_LOAD for o in model.outputs}, t_end, meas), final


def _passes(res, tag, final, vdd, ref) -> bool:
    d, v = res.get(f"{tag}_d"), res.get(f"{tag}_v")
    if d is None or v is None or abs(v - final) > 0.1 * vdd:
        return False
    return ref is None or d <= PUSHOUT * ref


def constraint(model: CellModel, corner: Corner, thr: Thresholds, kind: str, d_dir: str,
               s_d: float, s_c: float, work: Path) -> float:
    """Setup or hold time (s) for one data direction and one (data slew, clock slew) point."""
    clk, edge, data, asyncs, out = _ff_pins(model)
    vdd = corner.vdd
    span = thr.ramp(s_d) + thr.ramp(s_c) + 0.5e-9
    lo, hi = -span, span + 0.5e-9
    ref_off = span + 1.5e-9
    name = f"{kind}_{d_dir}_{s_d * 1e12:.0f}_{s_c * 1e12:.0f}"
    ref = None
    for rnd in range(ROUNDS):
        offs = [lo + (hi - lo) * k / (OFFSETS - 1) for k in range(OFFSETS)]
        trials = [(f"r{rnd}_{k}", o) for k, o in enumerate(offs)]
        if ref is None:
            trials = [("ref", ref_off)] + trials
        points, finals = [], {}
        for tag, o in trials:
            pt, fin = _trial(model, corner, thr, clk, edge, data, asyncs, out, kind, d_dir, s_d, s_c, o, tag)
            points.append(pt)
            finals[tag] = fin
        res = simulate(model, corner, points, work, f"{name}_r{rnd}")
        if ref is None:
            if not _passes(res, "ref", finals["ref"], vdd, None):
                raise SiloopError(f"{model.name} ({corner.name}) {kind} {data} {d_dir} point data slew="
                                  f"{s_d * 1e9:.4g} ns clock slew={s_c * 1e9:.4g} ns: the flip-flop fails even "
                                  f"with {ref_off * 1e9:.3g} ns margin (log: {work / (name + '_r0.out')})")
            ref = res["ref_d"]
        ok = [_passes(res, tag, finals[tag], vdd, ref) for tag, _ in trials if tag != "ref"]
        if not ok[-1]:
            raise SiloopError(f"{model.name} ({corner.name}) {kind} {data} {d_dir}: no passing offset up to "
                              f"{hi * 1e9:.3g} ns (log: {work / (name + f'_r{rnd}.out')})")
        first = ok.index(True)
        if first == 0:
            if rnd == 0:
                lo, hi = lo - 2 * span, lo          # widen downwards once
                continue
            return offs[0]
        lo, hi = offs[first - 1], offs[first]
    return hi
