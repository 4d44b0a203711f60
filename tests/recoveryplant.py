"""Planted divider strike runs whose recovery counts are known by construction, and the verdict each
must get from the code that judges the real strikes (`siloop.strike.recovery`).

The runs are built from the paper's divider as tests/ringref.py counts it (its loop in clock
order, its FB_CLK = Q[K-1] along the loop, its longest transient: the bound), never from
`siloop.ring`. A run is what the bench samples: the state before each rising edge 1, 2, ..., as an
int with bit i = Q[i], beside the clean run (the loop from all-zero). The strike falls after rising
edge ``EDGE``, so sample ``EDGE`` is the first after it and the counts run from there.

- ``state_at(c)``: samples 0..c-1 after the strike are states off the loop whose Q[K-1] is the bit
  the loop's FB_CLK has there, and the loop follows from sample c: recovery c by state, 0 from
  FB_CLK.
- ``fb_at(c)``: every sample is a state of the loop; the loop follows from sample c, and sample
  c-1 is a loop state with the other Q[K-1]: recovery 0 by state, c from FB_CLK (the FB_CLK
  pattern of every divider here has no shorter period, so no other rotation fits from c-1).
- ``passing(start)``: the divider stepped as the paper defines it from ``start``: recovery within
  the bound, always.

`CASES` lists the judgements: each count at the bound (recovered) and one past it (not), by state
and from FB_CLK separately, for five dividers; never recovered either way; the window the judge
needs (bound + one period, judged; one sample fewer, refused); garbled runs (refused); whole runs
of eight strikes in which one planted strike (first, middle or last) is named while the seven
stepped as defined are not: one past the bound (named for recovery, and for the definition, which
no run past the bound can keep), its twin at the bound (named for the definition only), one that
changed nothing (named for that only), one held a clock within the bound (named for the definition
only), and one from a worst start stepped as defined (named for nothing); and the worst counts over
a run in both orders. `misjudged(recovery, ring)` runs every case on the modules it is given (the
product's, or a patched copy's) and names each case judged otherwise.
"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import ringref

NS = (5, 6, 7, 10, 16)         # single dividers with states off the loop of either Q[K-1]
EDGE = 9                       # the strike falls after this rising edge (sample EDGE is the first after)
SPARE = 3                      # samples past the bound + one period in a planted run


@dataclass(frozen=True)
class Paper:
    """The paper's divide-by-n as ints: loop (clock order, from all-zero), bound, states off it."""

    n: int
    k: int
    loop: tuple[int, ...]
    bound: int
    off: tuple[int, ...]
    transient: dict

    def clock(self, s: int) -> int:
        q = tuple((s >> i) & 1 for i in range(self.k))
        return _int(ringref.single(self.n).clock(q, 0))

    def fb(self, s: int) -> int:
        return (s >> (self.k - 1)) & 1


def _int(q: tuple[int, ...]) -> int:
    return sum(b << i for i, b in enumerate(q))


def paper(n: int) -> Paper:
    m = ringref.mode(ringref.single(n))
    loop = tuple(int(s, 2) for s in m.cycle)
    zero = loop.index(0)
    loop = loop[zero:] + loop[:zero]
    return Paper(n=n, k=ringref.k_n(n), loop=loop, bound=m.longest,
                 off=tuple(sorted(int(s, 2) for s in m.transients if int(s, 2) not in loop)),
                 transient={int(s, 2): t for s, t in m.transients.items()})


def length(p: Paper, window: int | None = None) -> int:
    """Samples in a planted run: EDGE before the strike, then ``window`` (default: the bound, one
    period and SPARE)."""
    return EDGE + (p.bound + p.n + SPARE if window is None else window)


def clean(p: Paper, window: int | None = None) -> list[int]:
    return [p.loop[j % p.n] for j in range(length(p, window))]


def _loop_from(p: Paper, j0: int, count: int) -> list[int]:
    return [p.loop[(j0 + j) % p.n] for j in range(count)]


def _struck(p: Paper, after: list[int], window: int | None = None) -> list[int]:
    return clean(p, window)[:EDGE] + after


def state_at(p: Paper, c: int, window: int | None = None) -> list[int]:
    """Off the loop for c samples (each with the loop's FB_CLK bit there), then the loop."""
    w = length(p, window) - EDGE
    j0 = 3                                     # the loop resumes at its state 3 (a phase unlike the clean run's)
    after = []
    for i in range(c):
        want = p.fb(p.loop[(j0 - (c - i)) % p.n])
        after.append(next(s for s in p.off if p.fb(s) == want))
    return _struck(p, after + _loop_from(p, j0, w - c), window)


def fb_at(p: Paper, c: int) -> list[int]:
    """In the loop throughout; FB_CLK follows the loop's pattern from sample c, not from c-1."""
    w = length(p) - EDGE
    j0 = 2
    after = _loop_from(p, j0 - c, w)          # the loop, aligned so that sample c is loop[j0]
    if c:
        want = 1 - p.fb(p.loop[(j0 - 1) % p.n])
        after[c - 1] = next(s for s in p.loop if p.fb(s) == want)
    return _struck(p, after)


def passing(p: Paper, start: int) -> list[int]:
    """Stepped as the paper defines it from ``start`` (a state the clean run does not have there)."""
    w = length(p) - EDGE
    after = [start]
    while len(after) < w:
        after.append(p.clock(after[-1]))
    return _struck(p, after)


def never_in_loop(p: Paper) -> list[int]:
    """Off the loop to the end, each sample with the loop's FB_CLK bit there: FB_CLK follows from
    sample 0, the state never comes back."""
    w = length(p) - EDGE
    return _struck(p, [next(s for s in p.off if p.fb(s) == p.fb(p.loop[j % p.n])) for j in range(w)])


def fb_never(p: Paper) -> list[int]:
    """In the loop throughout, but its last sample has the other Q[K-1]: no tail follows FB_CLK."""
    run = clean(p)
    run[-1] = next(s for s in p.loop if p.fb(s) != p.fb(run[-1]))
    return run


def worst_start(p: Paper) -> int:
    """A start state whose transient is the bound."""
    return max(p.transient, key=lambda s: (p.transient[s], s))


def stalled(p: Paper, transient: int = 1) -> list[int]:
    """Stepped as defined from a state ``transient`` clocks off the loop, but held one clock first:
    back by state one clock later than the definition allows from there."""
    start = next(s for s in p.off if p.transient[s] == transient)
    after = [start, start]
    w = length(p) - EDGE
    while len(after) < w:
        after.append(p.clock(after[-1]))
    return _struck(p, after)


# ------------------------------------------------------------------ the judgements

@dataclass(frozen=True)
class Case:
    name: str
    check: Callable      # (recovery, ring) -> list of what was judged otherwise


def _one(n: int, run_of: Callable, counts: tuple, recovered: bool) -> Callable:
    def check(recovery, ring) -> list[str]:
        p = paper(n)
        rec = recovery.judge(ring.divider(n), run_of(p), clean(p, len(run_of(p)) - EDGE), EDGE)
        got = (rec["cycles_state"], rec["cycles_fb_clk"])
        bad = []
        if rec["bound"] != p.bound:
            bad.append(f"bound {rec['bound']}, the paper's {p.bound}")
        if got != counts:
            bad.append(f"counts (state, FB_CLK) {got}, built as {counts}")
        if rec["recovered"] is not recovered:
            bad.append(f"recovered {rec['recovered']}, must be {recovered} (counts {got}, bound {p.bound})")
        return bad
    return check


def _refused(n: int, run_of: Callable, clean_of: Callable, edge: int = EDGE) -> Callable:
    def check(recovery, ring) -> list[str]:
        p = paper(n)
        try:
            rec = recovery.judge(ring.divider(n), run_of(p), clean_of(p), edge)
        except Exception as exc:             # SiloopError, from whichever package is judged
            return [] if type(exc).__name__ == "SiloopError" else [f"{type(exc).__name__}: {exc}"]
        return [f"judged (recovered {rec['recovered']}), must be refused"]
    return check


def strike_record(recovery, ring, p: Paper, run: list[int], i: int) -> dict:
    """The i-th strike of a run, as the bench records it: its label fields and the verdict on ``run``."""
    x = {"q": f"Q{i % p.k}", "drain": ("nmos", "pmos")[i % 2], "phase": 0.1 * (i + 1)}
    x.update(recovery.judge(ring.divider(p.n), run, clean(p), EDGE))
    return x


def _passing_runs(p: Paper, count: int) -> list[list[int]]:
    """``count`` struck runs stepped as defined, from starts unlike the clean sample at the strike."""
    hit = clean(p)[EDGE]
    starts = [s for s in sorted(p.transient, key=lambda s: (-p.transient[s], s)) if s != hit]
    return [passing(p, starts[j % len(starts)]) for j in range(count)]


def _in_a_run(n: int, run_of: Callable, at: int, terms: set[str]) -> Callable:
    """Eight strikes, seven stepped as defined, the planted one at index ``at``: the run's failures
    must be exactly ``terms`` of the planted strike."""
    def check(recovery, ring) -> list[str]:
        p = paper(n)
        runs = _passing_runs(p, 7)
        runs.insert(at, run_of(p))
        strikes = [strike_record(recovery, ring, p, r, i) for i, r in enumerate(runs)]
        named = {(f.strike, f.term) for f in recovery.failures({"strikes": strikes})}
        s = strikes[at]
        want = {(f"{s['q']} {s['drain']} phase {s['phase']:g}", t) for t in terms}
        return [] if named == want else [f"failures {sorted(named)}, must be {sorted(want)}"]
    return check


def _worst(first: tuple, second: tuple, want: tuple) -> Callable:
    """The run's worst counts over two strikes with the given (state, FB_CLK) counts."""
    def check(recovery, ring) -> list[str]:
        strikes = [{"cycles_state": a, "cycles_fb_clk": b} for a, b in (first, second)]
        got = recovery.worst({"strikes": strikes})
        return [] if got == want else [f"worst {got}, must be {want}"]
    return check


def _empty_run(recovery, ring) -> list[str]:
    return [] if recovery.failures({"strikes": []}) else ["a run with no strike judged passes"]


def _cases() -> list[Case]:
    out = []
    for n in NS:
        b = paper(n).bound
        out += [Case(f"div{n} state at the bound ({b})", _one(n, lambda p: state_at(p, p.bound), (b, 0), True)),
                Case(f"div{n} state one past ({b + 1})", _one(n, lambda p: state_at(p, p.bound + 1), (b + 1, 0), False)),
                Case(f"div{n} FB_CLK at the bound ({b})", _one(n, lambda p: fb_at(p, p.bound), (0, b), True)),
                Case(f"div{n} FB_CLK one past ({b + 1})", _one(n, lambda p: fb_at(p, p.bound + 1), (0, b + 1), False)),
                Case(f"div{n} never in the loop", _one(n, never_in_loop, (None, 0), False)),
                Case(f"div{n} FB_CLK never follows", _one(n, fb_never, (0, None), False)),
                Case(f"div{n} window of bound + one period, judged",
                     _one(n, lambda p: state_at(p, p.bound, p.bound + p.n), (b, 0), True)),
                Case(f"div{n} window one sample short, refused",
                     _refused(n, lambda p: state_at(p, p.bound, p.bound + p.n - 1),
                              lambda p: clean(p, p.bound + p.n - 1)))]
    out += [Case("div7 struck run one sample short of the clean run, refused",
                 _refused(7, lambda p: state_at(p, p.bound)[:-1], clean)),
            Case("div7 a sample that is no state of 4 flip-flops, refused",
                 _refused(7, lambda p: state_at(p, p.bound)[:-1] + [1 << p.k], clean)),
            Case("div7 a negative sample, refused", _refused(7, lambda p: [-1] + state_at(p, p.bound)[1:], clean)),
            Case("div7 strike after the last sample, refused",
                 _refused(7, lambda p: state_at(p, p.bound), clean, edge=length(paper(7)))),
            Case("a run with no strike fails", _empty_run)]
    places = {"first": 0, "middle": 4, "last": 7}
    for n in (6, 7):
        for where, at in places.items():
            out += [Case(f"div{n} run, {where} strike state one past", _in_a_run(n, lambda p: state_at(p, p.bound + 1), at, {"recovered", "definition"})),
                    Case(f"div{n} run, {where} strike state at the bound", _in_a_run(n, lambda p: state_at(p, p.bound), at, {"definition"})),
                    Case(f"div{n} run, {where} strike FB_CLK one past", _in_a_run(n, lambda p: fb_at(p, p.bound + 1), at, {"recovered", "definition"})),
                    Case(f"div{n} run, {where} strike FB_CLK at the bound", _in_a_run(n, lambda p: fb_at(p, p.bound), at, {"definition"})),
                    Case(f"div{n} run, {where} strike from a worst start", _in_a_run(n, lambda p: passing(p, worst_start(p)), at, set())),
                    Case(f"div{n} run, {where} strike from a worst start held one clock",
                         _in_a_run(n, lambda p: stalled(p, p.bound), at, {"recovered", "definition"})),
                    Case(f"div{n} run, {where} strike changed nothing", _in_a_run(n, clean, at, {"corrupted"})),
                    Case(f"div{n} run, {where} strike held one clock, within the bound", _in_a_run(n, stalled, at, {"definition"}))]
    out += [Case("worst of (4, 1) then (1, 2)", _worst((4, 1), (1, 2), ("4", "2"))),
            Case("worst of (1, 2) then (4, 1)", _worst((1, 2), (4, 1), ("4", "2"))),
            Case("worst of (None, 1) then (3, None)", _worst((None, 1), (3, None), ("never", "never"))),
            Case("worst of (3, 0) then (None, 0)", _worst((3, 0), (None, 0), ("never", "0")))]
    return out


CASES = _cases()


def misjudged(recovery, ring) -> dict[str, list[str]]:
    """Every case judged otherwise by these modules, with what was judged."""
    out = {}
    for c in CASES:
        try:
            bad = c.check(recovery, ring)
        except Exception as exc:
            bad = [f"{type(exc).__name__}: {exc}"]
        if bad:
            out[c.name] = bad
    return out
