"""Critical charge of one (node, state, polarity) by bracketing bisection over the tau sweep.

For every (tau_rise, tau_fall) of the sweep the smallest upsetting charge is bracketed in
[lo, hi]: lo never upsets, hi does. Round 0 tries Q_MAX for every tau (a tau that does not
upset there is reported as not sensitive up to Q_MAX). Each later round places ``POINTS``
trial charges inside every open bracket (geometrically spaced: one run holds all of them, so a
round divides the bracket ratio by POINTS+1, where a plain bisection halves it) until
hi - lo <= max(REL_TOL * hi, ABS_TOL). Qcrit is the bracket's hi (the smallest charge seen
to upset); the worst case over the sweep is the smallest Qcrit. A tau whose lo already reaches
the smallest hi of another tau cannot be the worst: its bracket is left open (still true: lo
does not upset, hi does) and it takes no more trials.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from .deck import Trial, strike
from .pulse import TAUS

FC = 1e-15
Q_MAX = 1000 * FC       # beyond: "not sensitive" (48 MeV cm2/mg at the 2 um collection depth)
Q_MIN = 0.3 * FC        # first trial points are spread from here
REL_TOL = 0.01
ABS_TOL = 0.1 * FC
POINTS = 4
MAX_ROUNDS = 12


@dataclass
class QcritResult:
    per_tau: dict[str, dict] = field(default_factory=dict)   # "tr/tf ps" -> {lo, hi} in fC or None
    sims: int = 0

    @property
    def worst(self) -> tuple[str | None, float | None]:
        """(tau key, Qcrit fC) of the smallest Qcrit over the sweep; (None, None) if never upset."""
        hits = [(v["hi"], k) for k, v in self.per_tau.items() if v["hi"] is not None]
        if not hits:
            return None, None
        q, k = min(hits)
        return k, q


def tau_key(tr: float, tf: float) -> str:
    return f"{tr * 1e12:g}/{tf * 1e12:g}"


def _points(lo: float, hi: float, n: int) -> list[float]:
    base = max(lo, Q_MIN) if lo > 0 else Q_MIN
    if base >= hi:                                # bracket below Q_MIN: split it linearly
        return [lo + (hi - lo) * (i + 1) / (n + 1) for i in range(n)]
    r = (hi / base) ** (1 / (n + 1))
    return [base * r ** (i + 1) for i in range(n)] if lo > 0 else \
        [base * r ** i for i in range(n)]


def _closed(lo: float, hi: float) -> bool:
    return hi - lo <= max(REL_TOL * hi, ABS_TOL)


def find_qcrit(ex, info, corner, st, site: str, polarity: str, c_add: float = 0.0,
               taus=TAUS) -> QcritResult:
    res = QcritResult()
    first = [Trial(Q_MAX, tr, tf) for tr, tf in taus]
    up = strike(ex, info, corner, st, site, polarity, first, c_add)
    res.sims += len(first)
    open_: dict[tuple[float, float], list[float]] = {}
    for (tr, tf), u in zip(taus, up):
        if u:
            open_[(tr, tf)] = [0.0, Q_MAX]
        else:
            res.per_tau[tau_key(tr, tf)] = {"lo": Q_MAX / FC, "hi": None}
    for _ in range(MAX_ROUNDS):
        best = min(b[1] for b in open_.values()) if open_ else Q_MAX
        todo = {t: b for t, b in open_.items() if not _closed(*b) and b[0] < best}
        if not todo:
            break
        trials, owner = [], []
        for t, (lo, hi) in todo.items():
            for q in _points(lo, hi, POINTS):
                trials.append(Trial(q, *t))
                owner.append(t)
        ups = strike(ex, info, corner, st, site, polarity, trials, c_add)
        res.sims += len(trials)
        for t in todo:
            lo, hi = open_[t]
            for tr_, own, u in zip(trials, owner, ups):
                if own != t:
                    continue
                if u:
                    hi = min(hi, tr_.q)
                else:
                    lo = max(lo, tr_.q) if tr_.q < hi else lo
            open_[t] = [lo, hi]
    for (tr, tf), (lo, hi) in open_.items():
        res.per_tau[tau_key(tr, tf)] = {"lo": lo / FC, "hi": hi / FC}
    return res
