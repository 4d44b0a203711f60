"""Measurements on sampled waveforms (numpy arrays on one time scale), the bench's own.

- ``cross``: the first time after ``after`` that a signal crosses a level in one direction,
  linearly interpolated between the two samples around it;
- ``integral``: the trapezoidal integral of a signal between two times (ngspice's own
  integration rule, so a charge is the one the solver conserved), the ends interpolated;
- ``mean``: that integral over the interval's length;
- ``bracket`` and ``least_passing``: the least passing value of a monotone trial (a setup or hold
  offset), stepped out from zero and then bisected.

A level never crossed raises SiloopError: a measure that did not happen is never a number.
"""

from __future__ import annotations

import numpy as np

from siloop.errors import SiloopError


def cross(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float = 0.0,
          what: str = "signal") -> float:
    s = (v - level) if rising else (level - v)
    for k in np.nonzero((s[1:] >= 0) & (s[:-1] < 0) & (t[1:] > after))[0]:
        t0, t1, s0, s1 = t[k], t[k + 1], s[k], s[k + 1]
        x = float(t0 + (t1 - t0) * (-s0) / (s1 - s0))
        if x >= after:                  # a crossing inside the step that holds ``after`` may precede it
            return x
    raise SiloopError(f"libcheck: {what} never {'rises' if rising else 'falls'} through "
                      f"{level:.4g} after {after * 1e9:.4g} ns")


def _at(t: np.ndarray, y: np.ndarray, x: float) -> float:
    return float(np.interp(x, t, y))


EDGE = 1e-13      # an interval end this close past the run's last sample is its last sample (s)


def integral(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    if t[-1] < b <= t[-1] + EDGE:
        b = float(t[-1])
    if not (t[0] <= a < b <= t[-1]):
        raise SiloopError(f"libcheck: integral over [{a:.4g}, {b:.4g}] s outside the run [{t[0]:.4g}, {t[-1]:.4g}]")
    inside = (t > a) & (t < b)
    ts = np.concatenate(([a], t[inside], [b]))
    ys = np.concatenate(([_at(t, y, a)], y[inside], [_at(t, y, b)]))
    return float(np.sum((ts[1:] - ts[:-1]) * (ys[1:] + ys[:-1]) / 2))


def mean(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    return integral(t, y, a, b) / (b - a)


def level_at(t: np.ndarray, v: np.ndarray, x: float) -> float:
    return _at(t, v, x)


def least_passing(passes, lo: float, hi: float, resolution: float) -> float:
    """The least value in (``lo``, ``hi``] at which ``passes`` holds, by bisection to
    ``resolution``; ``passes(lo)`` must fail and ``passes(hi)`` hold (the caller has tried them),
    and a larger value is taken to pass where a smaller one does."""
    while hi - lo > resolution:
        mid = (lo + hi) / 2
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return hi


def bracket(passes, step: float, lo_end: float, hi_end: float) -> tuple[float, float]:
    """(lo, hi), lo < hi, with ``passes(lo)`` false and ``passes(hi)`` true (a larger value is taken
    to pass where a smaller one does): zero is tried first, then the values ``step``, 2 ``step``,
    4 ``step``, ... away from it on the side the answer lies, the last of them ``lo_end`` or
    ``hi_end`` itself. None within [``lo_end``, ``hi_end``] is a ValueError naming the end reached."""
    if not lo_end < 0.0 < hi_end or step <= 0.0:
        raise ValueError(f"a bracket needs lo_end < 0 < hi_end and a positive step, not {lo_end}, {hi_end}, {step}")
    up = not passes(0.0)
    inner, s = 0.0, step
    while True:
        x = min(s, hi_end) if up else max(-s, lo_end)
        if passes(x) == up:
            return (inner, x) if up else (x, inner)
        if x in (lo_end, hi_end):
            raise ValueError("hi_end" if up else "lo_end")
        inner, s = x, 2 * s
