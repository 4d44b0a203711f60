"""Leakage power per input state (and stored state, for a flip-flop): one ngspice run.

Each state is one point: combinational cells hold the input vector; a flip-flop first takes
the stored value through its clock (or its clear/preset), then the inputs settle to the
state's vector. Leakage = VDD x the supply current averaged over the last ``AVG`` of the point.

How long, and how integrated. A state's leakage is the cell's DC operating point in it, and a
transient reaches that point only when every node has settled. A node between two off
transistors, which only subthreshold current charges (in sl_dff_1 the node between the two PMOS
of the master's feedback), creeps for tens of microseconds. On sl_dff_1 with Gear every state
was within 1 % of its operating point after 50 us at typ (D&!CLK&!Q last: 449.5 pW at 20 us,
463.0 pW from 50 us on, as that node rose from 0.98 to 1.157 V), after 10 us at slow and at fast
(-40 C; there the last 0.5 % came between 50 and 100 us); sl_dff_2 alike (typ D&!CLK&!Q 528.1 pW
at 10 us, 541.5 pW from 50 us). After 2 us a state was up to 6 % off (typ !D&!CLK&!Q 507.6
against 477.7 pW). So each state is held ``HOLD`` = 1 ms, twenty times the slowest, and the run
integrates with Gear: under ngspice's default trapezoidal rule the supply current of a quiet
cell rings from step to step (up to 35 uA peak to peak at fast, against about 1 nA of leakage)
and its average over a window does not cancel it (sl_dff_1 at 2 us: D&!CLK&!Q at typ 408.8 pW
where it settles at 463.0, !D&!CLK&Q at fast 1180 pW where it settles at 1010); Gear does not
ring (under 0.1 nA from 0.5 us on) and, stable at any step, lets the step grow to
``HOLD`` / ``STEPS``, so the millisecond costs what 2 us did (2 to 3 CPU-s for a flip-flop's
eight states). Held 1 ms with Gear, every state of sl_dff_1 at typ, slow and fast equals the
cell's DC operating point in that state (``.op``, the storage nodes set to it) to 0.1 pW; the
combinational cells move by at most 0.3 % from the 2 us trapezoidal run. A state whose average
over the window ending at ``HOLD`` / 2 differs from the last window's by more than ``SETTLED``
has not settled: an error, not a value.
"""

from __future__ import annotations

import itertools
from pathlib import Path

from siloop.errors import SiloopError
from siloop.charlib.bench import Point, const, simulate, src
from siloop.charlib.corners import Corner
from siloop.charlib.model import CellModel

HOLD = 1e-3          # time in each state (s): see the module docstring
AVG = 0.1 * HOLD     # averaged over the last AVG of the state
STEPS = 400          # the run's largest step: HOLD / STEPS
SETTLED = 0.005      # the windows ending at HOLD / 2 and HOLD agree this closely (relative),
NOISE = 1e-15        # or to this (A): a cell with no path from VDD (a filler) draws ~1e-26 A
SET_UP = 2e-9        # a flip-flop's state is clocked in and its inputs set within this (s)
FAST = 20e-12
LOAD = 1e-15


def states(model: CellModel) -> list[tuple[dict[str, int], int | None]]:
    """(input vector, stored state or None) pairs to measure."""
    vecs = [dict(zip(model.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(model.inputs))]
    if model.ff is None:
        return [(v, None) for v in vecs]
    out = []
    for v in vecs:
        forced = [s for p, act, s in model.ff.async_pins() if v[p] == act]
        for q in ((forced[0],) if forced else (0, 1)):
            out.append((v, q))
    return out


def condition(model: CellModel, vec: dict[str, int], q: int | None) -> str:
    terms = [p if b else f"!{p}" for p, b in vec.items()]
    if q is not None:
        o = next(o for o in model.outputs if model.state_function(o) is not None)
        shown = q ^ model.state_function(o)
        terms.append(o if shown else f"!{o}")
    return "&".join(terms)


def _ff_waves(model: CellModel, vec: dict[str, int], q: int, vdd: float):
    clk, edge = model.ff.clock
    data = model.ff.data
    asy = {p: act for p, act, _ in model.ff.async_pins()}
    w = {p: [(0.0, 0.0)] for p in model.inputs}
    for p, act in asy.items():
        w[p] = [(0.0, (1 - act) * vdd)]
    w[clk] = [(0.0, (1 - edge) * vdd)]
    w[data] = [(0.0, q * vdd)]
    t = 0.3e-9                                      # clock the state in
    w[clk] += [(t, (1 - edge) * vdd), (t + FAST, edge * vdd)]
    if vec[clk] != edge:                            # the clock ends inactive: close the pulse
        w[clk] += [(t + 0.6e-9, edge * vdd), (t + 0.6e-9 + FAST, (1 - edge) * vdd)]
    t = 1.5e-9
    for p in model.inputs:                          # then the other inputs to the state's vector
        last = w[p][-1][1]
        if p != clk and last != vec[p] * vdd:
            w[p] += [(t, last), (t + FAST, vec[p] * vdd)]
    return w


def leakage(model: CellModel, corner: Corner, work: Path) -> list[tuple[str, float]]:
    """[(Liberty 'when' condition, leakage power W)]."""
    vdd = corner.vdd
    sts = states(model)
    points = []
    for k, (vec, q) in enumerate(sts):
        if q is None:
            waves = {p: const(b * vdd) for p, b in vec.items()}
            t0 = 0.0
        else:
            waves = _ff_waves(model, vec, q, vdd)
            t0 = SET_UP
        t_end = t0 + HOLD
        meas = [f"meas tran s{k} AVG i({src('VDD')}) FROM={t_end - AVG:.6g} TO={t_end:.6g}",
                f"meas tran s{k}_half AVG i({src('VDD')}) FROM={t0 + HOLD / 2 - AVG:.6g} TO={t0 + HOLD / 2:.6g}"]
        if q is not None:
            o = next(o for o in model.outputs if model.state_function(o) is not None)
            meas.append(f"meas tran s{k}_q FIND v(x_{o.lower()}) AT={t_end:.6g}")
        points.append(Point(waves, {o: LOAD for o in model.outputs}, t_end, meas, t_step=t_end / STEPS))
    res = simulate(model, corner, points, work, "leakage", gear=True)
    out = []
    for k, (vec, q) in enumerate(sts):
        where = f"{model.name} ({corner.name}) leakage state {condition(model, vec, q)}"
        i, i_half = res.get(f"s{k}"), res.get(f"s{k}_half")
        if i is None or i_half is None:
            raise SiloopError(f"{where}: measure failed (log: {Path(work) / 'leakage.out'})")
        if abs(i_half - i) > max(SETTLED * abs(i), NOISE):
            raise SiloopError(f"{where}: not settled after {HOLD * 1e6:g} us ({abs(i_half) * vdd * 1e12:.4g} pW "
                              f"at half of it, {abs(i) * vdd * 1e12:.4g} pW at the end)")
        if q is not None:
            o = next(o for o in model.outputs if model.state_function(o) is not None)
            want = (q ^ model.state_function(o)) * vdd
            got = res.get(f"s{k}_q")
            if got is None or abs(got - want) > 0.1 * vdd:
                raise SiloopError(f"{where}: stored state not set ({o}={got})")
        out.append((condition(model, vec, q), abs(i) * vdd))
    return out
