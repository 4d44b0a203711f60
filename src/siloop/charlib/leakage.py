"""Leakage power per input state (and stored state, for a flip-flop): one ngspice run.

Each state is one point: combinational cells hold the input vector; a flip-flop first takes
the stored value through its clock (or its clear/preset), then the inputs settle to the
state's vector. Leakage = VDD x the supply current averaged over the last part of the point.
"""

from __future__ import annotations

import itertools
from pathlib import Path

from siloop.errors import SiloopError
from siloop.charlib.bench import Point, const, simulate, src
from siloop.charlib.corners import Corner
from siloop.charlib.model import CellModel

HOLD = 2e-6          # settle time in each state (s): internal nodes of a flip-flop settle
AVG = 0.2e-6         # through off transistors for hundreds of ns; average over the end (s)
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
            t_end = HOLD
        else:
            waves = _ff_waves(model, vec, q, vdd)
            t_end = 2e-9 + HOLD
        meas = [f"meas tran s{k} AVG i({src('VDD')}) FROM={t_end - AVG:.6g} TO={t_end:.6g}"]
        if q is not None:
            o = next(o for o in model.outputs if model.state_function(o) is not None)
            meas.append(f"meas tran s{k}_q FIND v(x_{o.lower()}) AT={t_end - AVG:.6g}")
        points.append(Point(waves, {o: LOAD for o in model.outputs}, t_end, meas, t_step=t_end / 400))
    res = simulate(model, corner, points, work, "leakage")
    out = []
    for k, (vec, q) in enumerate(sts):
        i = res.get(f"s{k}")
        if i is None:
            raise SiloopError(f"{model.name} ({corner.name}) leakage state {condition(model, vec, q)}: "
                              f"measure failed (log: {Path(work) / 'leakage.out'})")
        if q is not None:
            o = next(o for o in model.outputs if model.state_function(o) is not None)
            want = (q ^ model.state_function(o)) * vdd
            got = res.get(f"s{k}_q")
            if got is None or abs(got - want) > 0.1 * vdd:
                raise SiloopError(f"{model.name} ({corner.name}) leakage state {condition(model, vec, q)}: "
                                  f"stored state not set ({o}={got})")
        out.append((condition(model, vec, q), abs(i) * vdd))
    return out
