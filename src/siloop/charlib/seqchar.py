"""Flip-flop characterisation: clock->Q and async clear/preset tables, setup and hold.

Clock->Q (per slew x load point, clock slew = index): capture 0 (unmeasured), capture 1
(measured: Q rise for a Q output), capture 0 (measured), then for each async pin capture the
opposite of its forced state and assert the pin with the point's slew (measured), release it.
The same points give the clock, data and async pins' input charge (pin capacitance). A clock
edge's energy takes its quiescent current before its data moved (the master latch still
settles 0.5 ns after, when the clock edge comes).

Setup/hold (per data slew x clock slew point, data rising and falling): the smallest
data-to-clock time (setup) or clock-to-data time (hold), 50 % to 50 %, at which the flip-flop
still takes the right value with a clock->Q delay at most 10 % above the delay with ample
margin, to within ``RESOLUTION``: the value passes and an offset ``RESOLUTION`` smaller fails,
both simulated. The search first brackets that offset between two neighbours of the lattice of
the first engine's search (three rounds of eight offsets, each round within the bracket the
last one found: ``_Lattice``, ``_first_pass``), then closes the bracket (``_close``). The
lattice alone is too coarse at slow slews: its bracket is 2 x span + 0.5 ns over 7^3 steps,
span the two ramps plus 0.5 ns, so a step is 4.7 ps at the fastest slews, 28.9 ps at (18.6 ps,
2.51 ns) and 53 ps at 2.51 ns both, and the first engine's value lay up to a step above the
criterion's (sl_dff_1 setup, D rising, typ, at 18.6 ps / 2.51 ns: 33.1 ps, the limit 28 to 29 ps).
The push-out (clock->Q over its ample-margin value, less 1) is near exponential in the offset
close to its limit, so a closing step interpolates its logarithm between the two ends of the
bracket and tries two offsets 0.9 x ``RESOLUTION`` apart around the offset where it reaches 10 %,
in one run (on sl_dff_1's setup with D rising every point closed in that run); it halves the
bracket instead where the failing end has no delay (Q ended wrong: setup with D falling and hold
often fail so right below the limit) or the step before did not close it. A trial that passes
below one that fails is an error, not a value. The points of a table run in order and each
starts from a guess extrapolated from those before it.
"""

from __future__ import annotations

import math
from pathlib import Path

from siloop.errors import SiloopError
from siloop.charlib import measure, settle as settling
from siloop.charlib.arcs import Arc
from siloop.charlib.bench import Point, const, node, simulate, step_for
from siloop.charlib.corners import Corner
from siloop.charlib.model import CellModel
from siloop.charlib.nldm import EPS, T0, Grid, point_error, run_table, store_edge
from siloop.charlib.thresholds import Thresholds

FAST = 20e-12            # data ramp in the clock->Q points (s)
DATA_LEAD = 0.5e-9       # data settles this long before the clock edge in clock->Q points (s)
PUSHOUT = 1.10           # setup/hold: clock->Q at most 10 % above its ample-margin value
OFFSETS = 8              # offsets per search round
ROUNDS = 3
RESOLUTION = 2e-12       # setup/hold: the value passes, the value less this fails (s)
CONSTRAINT_LOAD = 5e-15  # output load during setup/hold searches (F)
QUIET_AFTER = 1.5e-9     # a trial ends this long after its last input move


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
    meta: dict[str, tuple] = {}          # measured window tag -> (output direction, moving pin, output)

    def build(i: int, j: int, wt: settling.Waits):
        s, c = grid.slews[i], grid.loads[j]
        waits = [wt.between] * (2 * (3 + len(asyncs)) + 2 * len(asyncs) - 1) + [wt.last]   # in order
        ramp = thr.ramp(s)
        w = {clk: _Wave(c_off), data: _Wave(0.0)}
        for p, active, _ in asyncs:
            w[p] = _Wave((1 - active) * vdd)
        t = T0
        meas: list[str] = []
        edges: list[settling.Edge] = []
        pid = f"p{i}_{j}"
        din: dict[str, tuple[float, float]] = {}
        quiet: dict[str, tuple[float, float]] = {}
        def capture(value: int, tag: str | None):
            nonlocal t
            w[data].move(t, FAST, value * vdd)
            if tag:
                din[f"{pid}{tag}_din"] = (t, t + FAST)
                quiet[tag] = (t - measure.QUIET, t)        # settled, before the data moves
            t += FAST + DATA_LEAD
            t_edge = t
            w[clk].move(t, ramp, c_on)
            t += ramp + waits.pop(0)
            w[clk].move(t, ramp, c_off)
            t_back = t
            t += ramp + waits.pop(0)
            return t_edge, t_back

        capture(0, None)
        for value, tag in ((1, "r"), (0, "f")):
            t_edge, t_back = capture(value, tag)
            for o in model.outputs:
                inv = model.state_function(o)
                odir = "rise" if value ^ inv else "fall"
                m = f"{pid}{tag}_{o}"
                meta[m] = (odir, "clk", o)
                edges.append(settling.Edge(m, t_edge - EPS, t_back - EPS, o, vdd if odir == "rise" else 0.0))
                meas += measure.edge_lines(m, clk, "rise" if edge else "fall", o, odir,
                                           t_edge - EPS, t_back - EPS, vdd, thr, charge=False, quiet=quiet[tag])
            meas += measure.edge_lines(f"{pid}{tag}_ck", clk, "rise" if edge else "fall", None, "",
                                       t_edge - EPS, t_back - EPS, vdd, thr, delay=False, energy=False,
                                       ramp=(t_edge, t_edge + ramp))
            meas += measure.edge_lines(f"{pid}{tag}_ckb", clk, "fall" if edge else "rise", None, "",
                                       t_back - EPS, t - EPS, vdd, thr, delay=False, energy=False,
                                       ramp=(t_back, t_back + ramp))
            meas += measure.edge_lines(f"{pid}{tag}_din", data, "", None, "", 0, 0, vdd, thr,
                                       delay=False, energy=False, ramp=din[f"{pid}{tag}_din"])
        for p, active, state in asyncs:
            capture(1 - state, None)
            t_a = t
            w[p].move(t, ramp, active * vdd)
            t += ramp + waits.pop(0)
            for o in model.outputs:
                inv = model.state_function(o)
                odir = "rise" if state ^ inv else "fall"
                m = f"{pid}{p}_{o}".lower()
                meta[m] = (odir, p, o)
                edges.append(settling.Edge(m, t_a - EPS, t - EPS, o, vdd if odir == "rise" else 0.0))
                meas += measure.edge_lines(m, p, "rise" if active else "fall", o, odir,
                                           t_a - EPS, t - EPS, vdd, thr, charge=False)
            meas += measure.edge_lines(f"{pid}{p}_as".lower(), p, "", None, "", 0, 0, vdd, thr,
                                       delay=False, energy=False, ramp=(t_a, t_a + ramp))
            t_r = t
            w[p].move(t, ramp, (1 - active) * vdd)
            t += ramp + waits.pop(0)
            meas += measure.edge_lines(f"{pid}{p}_de".lower(), p, "", None, "", 0, 0, vdd, thr,
                                       delay=False, energy=False, ramp=(t_r, t_r + ramp))
        loads = {o: c for o in model.outputs}
        return Point({p: wv.pts for p, wv in w.items()}, loads, t, meas), edges

    res, used, log = run_table(model, corner, grid, build, work, "clock_q")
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
                    key = key if key in meta else f"{pid}{tag}_{arc.out}"
                    odir = meta[key][0]
                    e = used[key]
                    fail = lambda what: point_error(model, corner, f"{arc.label} (output {odir})", i, j,
                                                    grid, what, log(i))
                    store_edge(tab, res, key, (e.t_from, e.t_to), odir, i, j, grid, vdd, thr, fail)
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
                    raise point_error(model, corner, f"{p} input charge", i, j, grid, "charge", log(i))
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
    t_end = t + rc + max(rd, 0) + abs(offset) + 1.5e-9          # the first engine's stop
    # stop QUIET_AFTER past the last input move (clock or data ramp end), on the first engine's
    # time step: the same solution up to there, less quiet tail. The ample-margin reference
    # (``ref``) only gives the clock->Q delay: it stops after the clock edge, before a hold
    # reference's data moves (2 to 10 ns later)
    last_move = t + rc if tag == "ref" else max(t + rc, t_d50 - thr.delay * rd + rd)
    t_stop = min(t_end, last_move + QUIET_AFTER)
    odir = "rise" if expect ^ inv else "fall"
    h = thr.delay * vdd
    final = (expect ^ inv) * vdd
    meas = [f"meas tran {tag}_d TRIG v({node(clk)}) VAL={h:.6g} TD={t - EPS:.6g} {'RISE' if edge else 'FALL'}=1 "
            f"TARG v({node(out)}) VAL={h:.6g} TD={t - EPS:.6g} {'RISE' if odir == 'rise' else 'FALL'}=1",
            f"meas tran {tag}_v FIND v({node(out)}) AT={t_stop - 20e-12:.6g}"]
    waves = {p: wv.pts for p, wv in w.items()}
    for p in model.inputs:
        waves.setdefault(p, const(0.0))
    return Point(waves, {o: CONSTRAINT_LOAD for o in model.outputs}, t_stop, meas, step_for(t_end)), final


def _passes(res, tag, final, vdd, ref) -> bool:
    d, v = res.get(f"{tag}_d"), res.get(f"{tag}_v")
    if d is None or v is None or abs(v - final) > 0.1 * vdd:
        return False
    return ref is None or d <= PUSHOUT * ref


def _first_pass(n: int, passes, guess: float | None) -> int:
    """The smallest index m in 0..n whose trial passes, for ``passes(ms) -> {m: bool}`` that
    rises with m (a later data change never helps a setup, an earlier one never a hold). From a
    guess it probes the guessed pair, then gallops away from it (1, 2, 4 ... points: a guess is
    most often one point off) and bisects; without one it bisects 0..n. Returns n + 1 when even
    n fails."""
    fail, ok = -1, n + 1                       # every m <= fail fails, every m >= ok passes
    step = 1
    if guess is not None:
        g = min(max(int(-(-guess // 1)), 1), n)
        got = passes([g - 1, g])
        fail = max([m for m, v in got.items() if not v], default=fail)
        ok = min([m for m, v in got.items() if v], default=ok)
    while ok - fail > 1:
        if ok == n + 1 and guess is not None:          # all failed so far: gallop up
            m = min(n, fail + step)
        elif fail == -1 and guess is not None:         # all passed so far: gallop down
            m = max(0, ok - step)
        else:
            m = (fail + ok) // 2
        step *= 2
        if passes([m])[m]:
            ok = m
        else:
            fail = m
        if fail == n:
            return n + 1
    return ok


class _Lattice:
    """The offsets the search of the first engine tried: ``levels`` rounds of OFFSETS points,
    each round over the bracket the previous one found; index m in 0..7**levels names the
    offset that search returns when m is the first passing point (the same float arithmetic)."""

    def __init__(self, lo: float, hi: float, levels: int):
        self.lo, self.hi, self.levels = lo, hi, levels
        self.n = (OFFSETS - 1) ** levels

    def offset(self, m: int) -> float:
        lo, hi, k = self.lo, self.hi, OFFSETS - 1
        if m == 0:
            return lo + (hi - lo) * 0 / k
        size = self.n // k                    # finest points per bracket of this round
        while size > 1:
            a = (m - 1) // size               # this round's bracket [a, a + 1]
            lo, hi = lo + (hi - lo) * a / k, lo + (hi - lo) * (a + 1) / k
            m -= a * size
            size //= k
        return lo + (hi - lo) * m / k         # m in 1..k: the last round's offs[m]

    def index(self, v: float) -> float:
        """Where offset ``v`` falls on the finest lattice (a float)."""
        return (v - self.lo) / (self.hi - self.lo) * self.n


def constraint_table(model: CellModel, corner: Corner, thr: Thresholds, kind: str, d_dir: str,
                     slews: tuple[float, ...], work: Path) -> list[list[float]]:
    """Setup or hold times (s) for one data direction over (data slew, clock slew) points.

    Each point's value is the least offset at which the flip-flop takes the right value within
    the 10 % push-out, to ``RESOLUTION``: bracketed on the lattice of the first engine's three
    rounds of OFFSETS trials (``_Lattice``), then closed (``_close``). The points run in order,
    each guessing from the points before it (``_guess``) and probing around the guess. The
    ample-margin clock->Q delay is a clock slew's, with the data settled 2 to 10 ns before the
    edge: it is measured once per clock slew (at the first row's data slew) and shared by the
    column (on sl_dff_1 at typ it moves by at most 0.27 ps, 0.2 %, over the data slews)."""
    n = len(slews)
    out = [[0.0] * n for _ in range(n)]
    refs: dict[float, float] = {}
    for i in range(n):
        for j in range(n):
            out[i][j] = _constraint_point(model, corner, thr, kind, d_dir, slews[i], slews[j], work,
                                          _guess(out, i, j), refs)
    return out


def _guess(v: list[list[float]], i: int, j: int) -> float | None:
    """The value at (i, j) extrapolated from the points before it (row by row)."""
    if i and j:
        return v[i][j - 1] + v[i - 1][j] - v[i - 1][j - 1]
    if j:
        return v[i][j - 1] + (v[i][j - 1] - v[i][j - 2] if j > 1 else 0.0)
    if i:
        return v[i - 1][j] + (v[i - 1][j] - v[i - 2][j] if i > 1 else 0.0)
    return None


Verdict = tuple[bool, float | None]       # (passes, clock->Q / ample-margin clock->Q or None)


def _close(fail: float, ok: float, seen: dict[float, Verdict], run) -> float:
    """The least passing offset, within ``RESOLUTION`` of one that fails, inside the bracket
    ``fail`` < ``ok`` (``fail`` fails, ``ok`` passes). ``seen`` holds the verdicts so far
    ({offset: (passes, delay ratio)}); ``run(offsets)`` tries offsets in one simulation and adds
    them to it. Pass/fail must rise with the offset: a trial that contradicts it raises."""
    half, margin = 0.45 * RESOLUTION, 0.05 * RESOLUTION
    last_guessed = False
    while ok - fail > RESOLUTION:
        rf, ro = seen[fail][1], seen[ok][1]
        if not last_guessed and rf is not None and ro is not None and rf > PUSHOUT >= ro > 1:
            # where the push-out reaches PUSHOUT - 1, its logarithm taken as linear in the offset
            lf, lo, lp = math.log(rf - 1), math.log(ro - 1), math.log(PUSHOUT - 1)
            at = fail + (lf - lp) / (lf - lo) * (ok - fail)
            at = min(max(at, fail + half + margin), ok - half - margin)
            tries = [at - half, at + half]
            last_guessed = True
        else:
            tries = [(fail + ok) / 2]
            last_guessed = False
        run(tries)
        for o in tries:
            if seen[o][0]:
                ok = min(ok, o)
            else:
                fail = max(fail, o)
        if fail > ok:
            raise SiloopError(f"offset {fail * 1e12:.4g} ps fails above {ok * 1e12:.4g} ps, which passes: "
                              f"pass/fail is not monotonic in the offset")
    return ok


def _constraint_point(model: CellModel, corner: Corner, thr: Thresholds, kind: str, d_dir: str,
                      s_d: float, s_c: float, work: Path, guess: float | None,
                      refs: dict[float, float]) -> float:
    """Setup or hold time (s) for one data direction and one (data slew, clock slew) point;
    ``refs`` holds the ample-margin clock->Q delay per clock slew (measured here if missing)."""
    clk, edge, data, asyncs, out = _ff_pins(model)
    vdd = corner.vdd
    span = thr.ramp(s_d) + thr.ramp(s_c) + 0.5e-9
    lo, hi = -span, span + 0.5e-9
    ref_off = span + 1.5e-9
    name = f"{kind}_{d_dir}_{s_d * 1e12:.0f}_{s_c * 1e12:.0f}"
    where = (f"{model.name} ({corner.name}) {kind} {data} {d_dir} point data slew={s_d * 1e9:.4g} ns "
             f"clock slew={s_c * 1e9:.4g} ns")
    state = {"ref": refs.get(s_c), "runs": 0}
    seen: dict[float, Verdict] = {}

    def run(offsets: list[float]) -> None:
        """Try ``offsets`` (one ngspice run, the reference first if not yet run) into ``seen``."""
        trials = [(f"o{k}", o) for k, o in enumerate(offsets)]
        if state["ref"] is None:
            trials = [("ref", ref_off)] + trials
        points, finals = [], {}
        for tag, o in trials:
            pt, fin = _trial(model, corner, thr, clk, edge, data, asyncs, out, kind, d_dir, s_d, s_c, o, tag)
            points.append(pt)
            finals[tag] = fin
        label = f"{name}_{state['runs']}"
        state["runs"] += 1
        res = simulate(model, corner, points, work, label, klu=True)
        if state["ref"] is None:
            if not _passes(res, "ref", finals["ref"], vdd, None):
                raise SiloopError(f"{where}: the flip-flop fails even with {ref_off * 1e9:.3g} ns margin "
                                  f"(log: {work / (label + '.out')})")
            state["ref"] = refs[s_c] = res["ref_d"]
        for k, o in enumerate(offsets):
            tag = f"o{k}"
            d = res.get(f"{tag}_d")
            seen[o] = (_passes(res, tag, finals[tag], vdd, state["ref"]),
                       None if d is None else d / state["ref"])

    def on(lattice: _Lattice):
        def passes(ms: list[int]) -> dict[int, bool]:
            run([lattice.offset(m) for m in ms])
            return {m: seen[lattice.offset(m)][0] for m in ms}
        return passes

    lat = _Lattice(lo, hi, ROUNDS)
    m = _first_pass(lat.n, on(lat), None if guess is None else lat.index(guess))
    if m > lat.n:
        raise SiloopError(f"{where}: no passing offset up to {hi * 1e9:.3g} ns (log: {work / (name + '_0.out')})")
    if m == 0:                                            # the first point passed: look below it
        lat = _Lattice(lo - 2 * span, lo, ROUNDS - 1)
        m = _first_pass(lat.n, on(lat), None)
        if m == 0 or m > lat.n:
            raise SiloopError(f"{where}: " + (f"passes even at {lat.lo * 1e9:.3g} ns: no failing offset" if m == 0
                                              else f"fails below {lo * 1e9:.3g} ns, which passed"))
    try:
        return _close(lat.offset(m - 1), lat.offset(m), seen, run)
    except SiloopError as exc:
        raise SiloopError(f"{where}: {exc} (log: {work})") from None
