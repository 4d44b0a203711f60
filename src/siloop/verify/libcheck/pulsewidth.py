"""A D flip-flop's minimum clock pulse widths at one clock slew, by bisection: the ``min_pulse_width``
entries of its clock pin (``rise_constraint``: the shortest high pulse, ``fall_constraint``: the
shortest low pulse).

The pulse (``pulse_points``): both edges linear at the slew's 0-100 % ramp (``Conventions.ramp``),
the width measured between the pulse's two crossings of the input threshold (50 %); a width
under the full-rail minimum is a triangle of the same edge rate that does not reach the other
rail.

A width is good when the flip-flop still captures with the 10 % push-out criterion: Q ends with
the right value and the clock -> Q delay (the capturing rising edge's threshold crossing to Q's
output threshold crossing) is at most ``PUSHOUT`` times the delay with an ample pulse (the
full-rail minimum plus ``AMPLE``). Each trial is one run that tries both data values (Q from 0
to 1, then from 1 to 0); a width is good when both are.

- High pulse: Q holds the old value (written by a fast clock pulse), D takes the new value
  ``DATA_LEAD`` before the pulse; the clock rises (Q must take D) and falls after the width.
- Low pulse: Q holds the old value with the clock high (written by a fast rising edge); D takes
  the new value ``HOLD_CLEAR`` after that edge (clear of hold) and settles; the clock falls and
  rises again after the width: Q must take the new value at that rising edge.

The least good width is found by bisection to ``RESOLUTION`` between ``RESOLUTION`` (which must
fail) and the ample width; Q's load is ``seq.CONSTRAINT_LOAD``.
"""

from __future__ import annotations

from pathlib import Path

from siloop.errors import SiloopError

from . import waves
from .edges import step_for
from .seq import CONSTRAINT_LOAD, PUSHOUT
from .setup import Dut
from .spice import Deck, Wave, node, run_transient

T0 = 0.3e-9
FAST = 20e-12
LEAD = 0.5e-9          # D set before the fast pulse that writes Q
CAPTURE = 0.6e-9
SETTLE = 1.0e-9
DATA_LEAD = 1.0e-9     # high pulse: D at its new value this long before the pulse starts
HOLD_CLEAR = 0.5e-9    # low pulse: D moves this long after the rising edge that wrote Q
AFTER = 1.5e-9         # after the pulse's last edge, before Q is read
AMPLE = 2e-9           # the reference pulse: this much wider than the full-rail minimum
RESOLUTION = 4e-12


def full_rail(ramp: float, theta: float) -> float:
    """The least width (threshold to threshold) of a pulse that reaches the other rail."""
    return 2 * (1 - theta) * ramp


def pulse_points(t0: float, ramp: float, width: float, theta: float, vdd: float, high: bool) -> list[tuple[float, float]]:
    """The clock's pulse from its rail at ``t0``: a high pulse (from 0) or a low one (from VDD), its
    edges ``vdd / ramp`` steep, its two crossings of ``theta`` x VDD ``width`` apart."""
    if width <= 0:
        raise SiloopError(f"libcheck: a pulse width must be positive, not {width:g} s")
    u = theta if high else 1 - theta           # the threshold, counted from the pulse's own rail

    def v(x: float) -> float:                   # x: the pulse's height as a fraction of VDD
        return x * vdd if high else (1 - x) * vdd
    if width >= full_rail(ramp, u):
        t_back = t0 + u * ramp + width - (1 - u) * ramp
        return [(t0, v(0)), (t0 + ramp, v(1)), (t_back, v(1)), (t_back + ramp, v(0))]
    peak = u + width / (2 * ramp)
    t_peak = t0 + peak * ramp
    return [(t0, v(0)), (t_peak, v(peak)), (t_peak + peak * ramp, v(0))]


def _trial(dut: Dut, clk: str, d: str, q: str, high: bool, slew: float, width: float,
           work: Path) -> dict[int, tuple[bool, float | None]]:
    """{the new value of Q: (Q ended with it, the clock -> Q delay or None)} for one width."""
    c, vdd = dut.conv, dut.vdd
    ramp, theta = c.ramp(slew), c.delay_in
    wc, wd = Wave(0.0), Wave(0.0)
    t, marks = T0, []
    for new in (1, 0):
        old = 1 - new
        wd.move(t, FAST, old * vdd)
        t += FAST + LEAD
        wc.move(t, FAST, vdd)                   # Q written old
        if high:
            t += FAST + CAPTURE
            wc.move(t, FAST, 0.0)
            t += FAST + SETTLE
            wd.move(t, FAST, new * vdd)
            t += FAST + DATA_LEAD
        else:
            t += FAST + HOLD_CLEAR
            wd.move(t, FAST, new * vdd)
            t += FAST + SETTLE
        pts = pulse_points(t, ramp, width, theta, vdd, high)
        wc.follow(pts)
        # the capturing rising edge crosses the threshold: the pulse's first crossing (high) or
        # its second, ``width`` after the first (low)
        t_cap = t + theta * ramp if high else t + (1 - theta) * ramp + width
        t_end = pts[-1][0] + AFTER
        marks.append((new, t, t_cap, t_end))
        t = t_end
        if not high:
            wc.move(t, FAST, 0.0)
            t += FAST + SETTLE
    deck = Deck(dut.cell, dut.netlist, list(dut.ports), dut.corner, vdd, c.temp)
    deck.drives = {clk: wc.text(t), d: wd.text(t)}
    deck.loads = {q: CONSTRAINT_LOAD}
    w = run_transient(deck.transient(t, step_for(ramp), [f"v({node(clk)})", f"v({node(q)})"]), work)
    tt, vq = w["time"], w[f"v({node(q)})"]
    out: dict[int, tuple[bool, float | None]] = {}
    for new, start, t_cap, t_end in marks:
        if abs(waves.level_at(tt, vq, t_end) - new * vdd) >= 0.1 * vdd:
            out[new] = (False, None)
            continue
        try:
            t_out = waves.cross(tt, vq, c.delay_out * vdd, new == 1, start, q)
        except SiloopError:
            out[new] = (False, None)
            continue
        out[new] = (True, t_out - t_cap)
    return out


def min_width(dut: Dut, clk: str, d: str, q: str, high: bool, slew: float, work: Path) -> dict:
    """{'value': the least good width (s), 'ref': {new value: the ample pulse's delay (s)},
    'ample': its width (s), 'trials': the runs made}."""
    work = Path(work)
    theta = dut.conv.delay_in
    ramp = dut.conv.ramp(slew)
    ample = full_rail(ramp, theta if high else 1 - theta) + AMPLE
    ref = _trial(dut, clk, d, q, high, slew, ample, work / "ref")
    for new, (ok, delay) in ref.items():
        if not ok or delay is None or delay <= 0:
            raise SiloopError(f"libcheck: {dut.cell}: no capture of {new} even with a {ample * 1e9:.3g} ns "
                              f"{'high' if high else 'low'} pulse (slew {slew:.4g} s)")
    n = 0

    def good(width: float) -> bool:
        nonlocal n
        n += 1
        got = _trial(dut, clk, d, q, high, slew, width, work / f"t{n}")
        return all(ok and delay is not None and delay <= PUSHOUT * ref[new][1] for new, (ok, delay) in got.items()) \
            and set(got) == set(ref)

    lo, hi = RESOLUTION, ample
    if good(lo):
        raise SiloopError(f"libcheck: {dut.cell}: a {lo * 1e12:g} ps {'high' if high else 'low'} pulse "
                          f"still captures: no bracket")
    hi = waves.least_passing(good, lo, hi, RESOLUTION)
    return {"value": hi, "ref": {str(k): v[1] for k, v in ref.items()}, "ample": ample, "trials": n + 1}
