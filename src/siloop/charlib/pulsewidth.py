"""A flip-flop's shortest clock pulses (Liberty ``min_pulse_width`` on the clock pin: its
rise_constraint the shortest high pulse, its fall_constraint the shortest low pulse, over the
clock's transition).

A pulse is good when the flip-flop still captures with the setup/hold criterion: Q ends with the
new value and its clock -> Q delay (the capturing edge's 50 % to Q's 50 %) is at most
``seqchar.PUSHOUT`` (10 %) above the delay with an ample pulse (the pulse's ramps plus 2 ns).
Both edges of a pulse ramp at the index slew's 0-100 % rate; its width is the time between its
two 50 % crossings; a width below the ramp time is a pulse of the same edge rate that turns
back before the rail (a triangle).

- The pulse at the clock's active level (high, for a rising-edge flip-flop) captures at its
  leading edge and must stay long enough for the slave to take the value: D is set ``LEAD``
  before it, Q held the old value.
- The pulse at the inactive level (low) opens the master, which must take D before the
  trailing (active) edge: Q holds the old value with the clock active, D moves ``LEAD`` after
  that edge (clear of hold), and the pulse starts ``LEAD`` later.

Each width is searched for D rising and for D falling, and the table takes the larger (the
worse). The search is a bisection from the bracket (0, ramp time + ``SPAN``] (its top must pass)
to ``RESOLUTION``, every search of a table in step (one ngspice run a round); the value is the
bracket's passing end. A wider pulse is taken to pass where a narrower one does.
"""

from __future__ import annotations

from pathlib import Path

from siloop.errors import SiloopError
from siloop.charlib.bench import Point, node, simulate, step_for
from siloop.charlib.corners import Corner
from siloop.charlib.model import CellModel
from siloop.charlib.seqchar import PUSHOUT
from siloop.charlib.thresholds import Thresholds

FAST = 20e-12          # ramps of the capture pulse and of D (s)
LEAD = 1.5e-9          # D and the pulse this far from other edges (s)
AMPLE = 2.0e-9         # the reference pulse: ramp time + this (s)
SPAN = 1.0e-9          # the first bracket: (0, ramp time + this] (s)
RESOLUTION = 4e-12     # the search stops at a bracket this wide (s)
AFTER = 1.5e-9         # a trial ends this long after its pulse (s)
STEP = 25e-12          # largest time step (s): ngspice's own step control resolves the edges (sl_dff_1, typ: the same widths to 0.1 ps at 2-5, 10 and 25 ps)
LOAD = 5e-15           # Q's load (F), as in setup/hold


def pulse(a: float, b: float, t: float, ramp: float, width: float) -> list[tuple[float, float]]:
    """PWL of a pulse from level ``a`` to ``b`` and back starting at ``t``: edges of rate
    |b - a| / ``ramp``, ``width`` between the two 50 % crossings (a triangle below ``ramp``)."""
    if width <= 0 or ramp <= 0:
        raise SiloopError(f"pulse width {width} and ramp {ramp} must be positive")
    if width >= ramp:
        return [(t, a), (t + ramp, b), (t + width, b), (t + width + ramp, a)]
    tp = (width + ramp) / 2
    return [(t, a), (t + tp, a + (b - a) * tp / ramp), (t + width + ramp, a)]


def worst(a: float, b: float) -> float:
    """The width a table gives for two data directions: the longer (a shorter pulse fails one)."""
    return max(a, b)


def _ff(model: CellModel):
    ff = model.ff
    if ff is None:
        raise SiloopError(f"{model.name}: not a flip-flop")
    clk, edge = ff.clock
    outs = [o for o in model.outputs if model.state_function(o) is not None]
    return clk, edge, ff.data, ff.async_pins(), outs[0]


def _trial(model: CellModel, corner: Corner, thr: Thresholds, active: bool, new: int, slew: float,
           width: float, tag: str) -> tuple[Point, float]:
    """One pulse of ``width`` (s) at the clock's active (or inactive) level; D moves to ``new``.
    Returns the point and Q's expected final level (V)."""
    vdd = corner.vdd
    clk, edge, data, asyncs, out = _ff(model)
    on, off = edge * vdd, (1 - edge) * vdd
    ramp = thr.ramp(slew)
    old = 1 - new
    h = thr.delay * vdd
    w = {data: [(0.0, old * vdd)]}
    for p, act, _ in asyncs:
        w[p] = [(0.0, (1 - act) * vdd)]
    t = 0.2e-9
    if active:                               # Q = old through a fast pulse, D = new, the pulse
        ck = [(0.0, off), (t, off), (t + FAST, on), (t + 0.6e-9, on), (t + 0.6e-9 + FAST, off)]
        t_d = t + 0.6e-9 + FAST + 0.5e-9
        t0 = t_d + FAST + LEAD
        ck += pulse(off, on, t0, ramp, width)[0:]
    else:                                    # clock active holding Q = old, D = new, the low pulse
        ck = [(0.0, off), (t, off), (t + FAST, on)]
        t_d = t + FAST + LEAD
        t0 = t_d + FAST + LEAD
        ck += pulse(on, off, t0, ramp, width)
    w[data] += [(t_d, old * vdd), (t_d + FAST, new * vdd)]
    w[clk] = ck
    t_stop = t0 + width + ramp + AFTER
    inv = model.state_function(out)
    final = (new ^ inv) * vdd
    out_dir = "RISE" if final > 0 else "FALL"
    cap_dir = "RISE" if edge else "FALL"
    meas = [f"meas tran {tag}_d TRIG v({node(clk)}) VAL={h:.6g} TD={t0:.6g} {cap_dir}=1 "
            f"TARG v({node(out)}) VAL={h:.6g} TD={t0:.6g} {out_dir}=1",
            f"meas tran {tag}_v FIND v({node(out)}) AT={t_stop - 20e-12:.6g}"]
    waves = {p: pts for p, pts in w.items()}
    return Point(waves, {o: LOAD for o in model.outputs}, t_stop, meas, STEP), final


def _passes(res: dict, tag: str, final: float, vdd: float, ref: float | None) -> bool:
    d, v = res.get(f"{tag}_d"), res.get(f"{tag}_v")
    if d is None or v is None or abs(v - final) > 0.1 * vdd:
        return False
    return ref is None or d <= PUSHOUT * ref


def pulse_table(model: CellModel, corner: Corner, thr: Thresholds, active: bool,
                slews: tuple[float, ...], work: Path) -> list[float]:
    """The shortest good pulse (s) at the clock's active (``active``) or inactive level, per slew."""
    vdd = corner.vdd
    searches = [(i, new) for i in range(len(slews)) for new in (1, 0)]
    lo = {s: 0.0 for s in searches}                       # fails (a pulse of no width)
    hi = {s: thr.ramp(slews[s[0]]) + SPAN for s in searches}
    ref: dict[tuple, float] = {}
    name = f"mpw_{'active' if active else 'inactive'}"
    rnd = 0
    while True:
        todo = [s for s in searches if rnd == 0 or hi[s] - lo[s] > RESOLUTION]
        if not todo:
            break
        points, tried = [], {}
        for s in todo:
            i, new = s
            widths = {"mid": (lo[s] + hi[s]) / 2}
            if rnd == 0:               # the ample reference and the bracket's top, first
                widths = {"ref": thr.ramp(slews[i]) + AMPLE, "top": hi[s]}
            for what, wd in widths.items():
                tag = f"{what}{i}_{new}"
                pt, fin = _trial(model, corner, thr, active, new, slews[i], wd, tag)
                points.append(pt)
                tried[(s, what)] = (tag, fin, wd)
        res = simulate(model, corner, points, work, f"{name}_{rnd}", klu=True)
        log = Path(work) / f"{name}_{rnd}.out"
        for s in todo:
            i, new = s
            where = f"{model.name} ({corner.name}) {name} D={new} slew={slews[i] * 1e9:.4g} ns"
            if rnd == 0:
                tag, fin, _ = tried[(s, "ref")]
                if not _passes(res, tag, fin, vdd, None):
                    raise SiloopError(f"{where}: no capture even with an ample pulse (log: {log})")
                ref[s] = res[f"{tag}_d"]
                tag, fin, _ = tried[(s, "top")]
                if not _passes(res, tag, fin, vdd, ref[s]):
                    raise SiloopError(f"{where}: no good pulse up to {hi[s] * 1e9:.4g} ns (log: {log})")
                continue
            tag, fin, wd = tried[(s, "mid")]
            if _passes(res, tag, fin, vdd, ref[s]):
                hi[s] = wd
            else:
                lo[s] = wd
        rnd += 1
    return [worst(hi[(i, 1)], hi[(i, 0)]) for i in range(len(slews))]
