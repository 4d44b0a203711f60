"""An independent count of the dividers' state graphs, for the tests that hold ring.json to it.

Written from the prescaler paper alone ("Divide-by-N and divide-by-N/N+1 prescalers based on a
shift register and a multi-input NOR gate", section 2): K_N = floor(2N/3) flip-flops,
R_N = 2 K_N - N + 1 NOR inputs, each clock Q[i] <- Q[i+1] and Q[K-1] <- NOR(Q[R-1..0]); the
N/N+1 divider has K = K_{N+1}, R = max(R_N, R_{N+1}) and one NOR input ANDed with MC (at Q[0],
when 3 does not divide N) or with not-MC (at Q[R_N-1], when it does).

It imports nothing of siloop and shares no code or representation with `siloop.ring` (which
builds a networkx graph of int states and takes multi-source shortest paths from the attractors):
here a state is a tuple of bits (Q[0], ..., Q[K-1]), and each start state is stepped, one clock at
a time, until a state comes round again; the clocks before the first state of that cycle are the
start's transient.  `compare` names every field of a ring.json record that differs from this
count.
"""

from __future__ import annotations

from dataclasses import dataclass


def k_n(n: int) -> int:
    return 2 * n // 3


def r_n(n: int) -> int:
    return 2 * k_n(n) - n + 1


@dataclass(frozen=True)
class Paper:
    """One divider as the paper draws it; NOR input `gate_tap`, if any, is ANDed with MC (or with
    not-MC when `gate_not_mc`)."""

    k: int
    r: int
    gate_tap: int | None = None
    gate_not_mc: bool = False

    def clock(self, q: tuple[int, ...], mc: int) -> tuple[int, ...]:
        taps = []
        for i in range(self.r):
            v = q[i]
            if i == self.gate_tap:
                v = v and (not mc if self.gate_not_mc else mc)
            taps.append(v)
        return q[1:] + (0 if any(taps) else 1,)


def single(n: int) -> Paper:
    return Paper(k=k_n(n), r=r_n(n))


def dual(n: int) -> Paper:
    if n % 3:
        return Paper(k=k_n(n + 1), r=max(r_n(n), r_n(n + 1)), gate_tap=0, gate_not_mc=False)
    return Paper(k=k_n(n + 1), r=max(r_n(n), r_n(n + 1)), gate_tap=r_n(n) - 1, gate_not_mc=True)


def paper(key: str) -> Paper:
    """The divider of a ring.json key: '7' or '10/11'."""
    return dual(int(key.split("/")[0])) if "/" in key else single(int(key))


def text(q: tuple[int, ...]) -> str:
    """Q[K-1]..Q[0], as ring.json writes a state."""
    return "".join(str(b) for b in reversed(q))


def all_states(k: int):
    for v in range(1 << k):
        yield tuple((v >> i) & 1 for i in range(k))


def walk(p: Paper, start: tuple[int, ...], mc: int) -> tuple[int, list[tuple[int, ...]]]:
    """(transient, cycle): clocks from `start` to its first state that comes round again, and the
    cycle from that state."""
    seen: dict[tuple[int, ...], int] = {}
    path = []
    q = start
    while q not in seen:
        seen[q] = len(path)
        path.append(q)
        q = p.clock(q, mc)
    return seen[q], path[seen[q]:]


@dataclass
class Mode:
    transients: dict[str, int]      # every start state's transient, by its text
    cycles: list[frozenset[str]]
    cycle: list[str]                # the (one) cycle, in clock order

    @property
    def longest(self) -> int:
        return max(self.transients.values())

    @property
    def worst_starts(self) -> list[str]:
        longest = self.longest
        return sorted(s for s, t in self.transients.items() if t == longest)


def mode(p: Paper, mc: int = 0) -> Mode:
    transients, cycles, first = {}, [], None
    for start in all_states(p.k):
        t, cyc = walk(p, start, mc)
        transients[text(start)] = t
        if not any(text(cyc[0]) in c for c in cycles):
            cycles.append(frozenset(text(q) for q in cyc))
            first = first or [text(q) for q in cyc]
    return Mode(transients=transients, cycles=cycles, cycle=first)


def switch_worst(p: Paper, old: Mode, new_mc: int, new: Mode) -> int:
    """The greatest number of clocks from a state of the old loop to the new loop, MC switched."""
    target = set(new.cycle)
    worst = 0
    for s in old.cycle:
        q = tuple(int(b) for b in reversed(s))
        steps = 0
        while text(q) not in target:
            q = p.clock(q, new_mc)
            steps += 1
            if steps > (1 << p.k):
                raise AssertionError(f"no way from {s} to the MC={new_mc} loop")
        worst = max(worst, steps)
    return worst


def _rotation(a: list[str], b: list[str]) -> bool:
    return len(a) == len(b) and any(a == b[i:] + b[:i] for i in range(len(b)))


def _mode_fields(where: str, rec: dict, m: Mode, k: int) -> list[str]:
    bad = []
    if len(m.cycles) != 1:
        bad.append(f"{where}: the paper's divider has {len(m.cycles)} cycles here, not one")
    if rec.get("longest_transient") != m.longest:
        bad.append(f"{where}: longest_transient {rec.get('longest_transient')}, the count gives {m.longest}")
    if rec.get("worst_start") != m.worst_starts[0]:
        bad.append(f"{where}: worst_start {rec.get('worst_start')}, the count gives {m.worst_starts[0]} "
                   f"(transient {m.longest}; the least of {len(m.worst_starts)} start(s) that need it)")
    if not _rotation(list(rec.get("loop", [])), m.cycle):
        bad.append(f"{where}: loop {rec.get('loop')} is not the counted cycle {m.cycle}")
    fb, got = "".join(s[0] for s in m.cycle), str(rec.get("fb_clk", ""))
    # one period of Q[K-1], from the first 1 after the run of 0s
    if not (_rotation(list(got), list(fb)) and got.startswith("1") and got.endswith("0")):
        bad.append(f"{where}: fb_clk {rec.get('fb_clk')} is not Q[{k - 1}] round the counted cycle ({fb})")
    return bad


def compare(key: str, rec: dict) -> list[str]:
    """Every field of ring.json's record `key` ('7', '10/11') that differs from this count."""
    p, n = paper(key), int(key.split("/")[0])
    bad = []
    if (rec.get("K"), rec.get("R")) != (p.k, p.r):
        bad.append(f"N={key}: K, R = {rec.get('K')}, {rec.get('R')}; the paper gives {p.k}, {p.r}")
    if "/" not in key:
        return bad + _mode_fields(f"N={key}", rec, mode(p), p.k)
    modes = {mc: mode(p, mc) for mc in (0, 1)}
    for mc in (0, 1):
        sub = rec.get("mc", {}).get(str(mc), {})
        if sub.get("N") != n + mc:
            bad.append(f"N={key} MC={mc}: N {sub.get('N')}, expected {n + mc}")
        bad += _mode_fields(f"N={key} MC={mc}", sub, modes[mc], p.k)
    for a in (0, 1):
        b = 1 - a
        sw = rec.get("switch", {}).get(f"{a}->{b}", {})
        worst = switch_worst(p, modes[a], b, modes[b])
        if sw.get("worst_steps") != worst:
            bad.append(f"N={key} MC {a}->{b}: worst_steps {sw.get('worst_steps')}, the count gives {worst}")
        if sw.get("bound") != modes[b].longest:
            bad.append(f"N={key} MC {a}->{b}: bound {sw.get('bound')}, the count gives {modes[b].longest}")
    return bad
