"""The self-starting divide-by-N and N/N+1 shift-register dividers: one definition, and their state graphs.

A divider ("Divide-by-N and divide-by-N/N+1 prescalers based on a shift register and a
multi-input NOR gate", section 2, "Architecture of divide-by-N and divide-by-N/N+1 prescalers")
is a shift register of K flip-flops Q[K-1..0]; every clock Q[i] <- Q[i+1] and
Q[K-1] <- NOR(Q[R-1..0]).  K_N = floor(2N/3), R_N = 2 K_N - N + 1.
The dual-modulus N/N+1 divider has K = K_{N+1}, R = max(R_N, R_{N+1}) and one NOR input gated by
an AND: with MC at Q[0] when 3 does not divide N, with not-MC at Q[R_N-1] when it does.

`Divider` is the single definition: the state graphs here, and the Verilog of the demo block and
the SPICE of the strike benches are emitted from its `nor_inputs` / `and_gate` description.
A state is an int whose bit i is Q[i]; it is written as the string Q[K-1]..Q[0].  In a
dual-modulus divider the MC gate can silence the lowest taps: the flip-flops below the lowest live
tap are then a delayed tail, and "all-zero" means all-zero in the live register above it.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field

import networkx as nx

from .errors import SiloopError

# networkx keeps a dict per node and per edge (~1 KB a state); 2^20 states is ~1 GB and tens of
# seconds, the most this tool enumerates.  K=16 (N up to 24) takes about a second.
MAX_K = 20


def k_of(n: int) -> int:
    """Number of flip-flops of the divide-by-n divider."""
    return (2 * n) // 3


def r_of(n: int) -> int:
    """Number of NOR inputs of the divide-by-n divider."""
    return 2 * k_of(n) - n + 1


@dataclass(frozen=True)
class Divider:
    """A shift-register divider: K flip-flops, NOR on `nor_inputs`, optional MC gate on one input.

    `and_gate` is None or (q_index, inverted): NOR input Q[q_index] is replaced by
    Q[q_index] & MC (inverted=False) or Q[q_index] & ~MC (inverted=True).
    """

    n: int
    k: int
    nor_inputs: tuple[int, ...]
    and_gate: tuple[int, bool] | None = None
    dual: bool = False
    label: str = field(default="")

    @property
    def r(self) -> int:
        return len(self.nor_inputs)

    @property
    def key(self) -> str:
        return self.label or (f"{self.n}/{self.n + 1}" if self.dual else str(self.n))

    @property
    def mc_values(self) -> tuple[int, ...]:
        return (0, 1) if self.dual else (0,)

    def modulus(self, mc: int) -> int:
        """The division ratio the definition promises for this MC value."""
        return self.n + (1 if (self.dual and mc) else 0)

    def feedback(self, state: int, mc: int) -> int:
        """Value clocked into Q[K-1]: the NOR of the (possibly MC-gated) taps."""
        any_one = 0
        for i in self.nor_inputs:
            bit = (state >> i) & 1
            if self.and_gate is not None and self.and_gate[0] == i:
                inverted = self.and_gate[1]
                bit &= (1 - mc) if inverted else mc
            any_one |= bit
        return 1 - any_one

    def step(self, state: int, mc: int = 0) -> int:
        """The state after one clock edge."""
        return (state >> 1) | (self.feedback(state, mc) << (self.k - 1))

    def active_taps(self, mc: int) -> tuple[int, ...]:
        """NOR inputs that can be 1 for this MC (the gated one drops out when its gate is 0)."""
        if self.and_gate is None:
            return self.nor_inputs
        gi, inverted = self.and_gate
        on = (1 - mc) if inverted else mc
        return tuple(i for i in self.nor_inputs if i != gi or on)

    def dead_tail(self, mc: int) -> int:
        """Flip-flops below the lowest active tap: delayed copies that feed nothing in this mode."""
        taps = self.active_taps(mc)
        return min(taps) if taps else self.k

    def fmt(self, state: int) -> str:
        return format(state, f"0{self.k}b")


def divider(n: int) -> Divider:
    """The divide-by-n divider of the prescaler paper (section 2; see the module docstring)."""
    if n < 2:
        raise SiloopError(f"N={n}: a divider needs N >= 2")
    return Divider(n=n, k=k_of(n), nor_inputs=tuple(range(r_of(n))))


def dual_divider(n: int) -> Divider:
    """The divide-by-n/n+1 dual-modulus divider (MC=0: n, MC=1: n+1)."""
    if n < 2:
        raise SiloopError(f"N={n}: a dual-modulus divider needs N >= 2")
    k = k_of(n + 1)
    r = max(r_of(n), r_of(n + 1))
    gate = (r_of(n) - 1, True) if n % 3 == 0 else (0, False)
    return Divider(n=n, k=k, nor_inputs=tuple(range(r)), and_gate=gate, dual=True)


_RANGE = re.compile(r"^(\d+)\.\.(\d+)$")
_DUAL = re.compile(r"^(\d+)/(\d+)$")
_SINGLE = re.compile(r"^(\d+)$")


def parse_n(spec: str) -> list[Divider]:
    """Parse '7', '2..16', '2..7,10/11' into dividers, in order, without repeats."""
    out: list[Divider] = []
    seen: set[str] = set()
    if not spec or not spec.strip():
        raise SiloopError("--n is empty: give e.g. 7, 2..16 or 2..7,10/11")
    for part in spec.split(","):
        part = part.strip()
        if m := _RANGE.match(part):
            lo, hi = int(m[1]), int(m[2])
            if lo > hi:
                raise SiloopError(f"--n range '{part}' is empty: its start is above its end")
            items = [divider(n) for n in range(lo, hi + 1)]
        elif m := _DUAL.match(part):
            lo, hi = int(m[1]), int(m[2])
            if hi != lo + 1:
                raise SiloopError(f"--n '{part}': a dual-modulus divider is N/N+1, e.g. 10/11")
            items = [dual_divider(lo)]
        elif _SINGLE.match(part):
            items = [divider(int(part))]
        else:
            raise SiloopError(f"--n '{part}' is malformed: use N, A..B or N/N+1, separated by commas")
        for d in items:
            if d.k > MAX_K:
                raise SiloopError(
                    f"--n {d.key}: K={d.k} flip-flops means 2^{d.k} states; the limit is K={MAX_K} "
                    f"(2^{MAX_K} states, about 1 GB in the networkx state graph)")
            if d.key not in seen:
                seen.add(d.key)
                out.append(d)
    return out


def state_graph(d: Divider, mc: int = 0) -> nx.DiGraph:
    """Every one of the 2^K states with its successor edge."""
    g = nx.DiGraph()
    g.add_edges_from((s, d.step(s, mc)) for s in range(1 << d.k))
    return g


def _is_zero(d: Divider, mc: int, state: int) -> bool:
    """All-zero in the live register Q[K-1:t]; the dead tail below the lowest active tap is ignored."""
    return (state >> d.dead_tail(mc)) == 0


def _loop_from_zero(d: Divider, mc: int, cycle_nodes: set[int]) -> list[int]:
    zeros = sorted(s for s in cycle_nodes if _is_zero(d, mc, s))
    start = zeros[0] if zeros else min(cycle_nodes)
    loop = [start]
    s = d.step(start, mc)
    while s != start:
        loop.append(s)
        s = d.step(s, mc)
    return loop


@dataclass
class ModeResult:
    """What the state graph of one MC value shows."""

    mc: int
    loop: list[int]
    attractors: int
    longest_transient: int
    worst_start: int
    distance: dict[int, int]


def analyse_mode(d: Divider, mc: int = 0) -> ModeResult:
    """Attractors, the loop through all-zero, and the transient of every start state."""
    g = state_graph(d, mc)
    attractors = [set(c) for c in nx.attracting_components(g)]
    cycle_nodes: set[int] = set().union(*attractors)
    dist = nx.multi_source_dijkstra_path_length(g.reverse(copy=False), cycle_nodes)
    worst = max(range(1 << d.k), key=lambda s: (dist[s], -s))
    with_zero = [a for a in attractors if any(_is_zero(d, mc, s) for s in a)]
    loop_set = with_zero[0] if with_zero else attractors[0]
    return ModeResult(mc=mc, loop=_loop_from_zero(d, mc, loop_set), attractors=len(attractors),
                      longest_transient=dist[worst], worst_start=worst, distance=dist)


def fb_clk(d: Divider, loop: list[int]) -> str:
    """FB_CLK = Q[K-1] over one period, starting at the first 1 after the all-zero state."""
    bits = [(s >> (d.k - 1)) & 1 for s in loop]
    i = bits.index(1) if 1 in bits else 0
    return "".join(str(b) for b in bits[i:] + bits[:i])


def switch_steps(d: Divider, old: ModeResult, new: ModeResult) -> int:
    """Worst number of clocks to reach the new loop after MC switches at any state of the old loop."""
    target = set(new.loop)
    worst = 0
    for s in old.loop:
        steps = 0
        while s not in target:
            s = d.step(s, new.mc)
            steps += 1
            if steps > (1 << d.k):
                raise SiloopError(f"{d.key}: state graph has no path to the loop")
        worst = max(worst, steps)
    return worst


def check(d: Divider) -> tuple[dict, list[str]]:
    """Analyse every MC value; return the json record and the list of problems (empty if correct)."""
    problems: list[str] = []
    if d.dual:
        want_k, want_r = k_of(d.n + 1), max(r_of(d.n), r_of(d.n + 1))
    else:
        want_k, want_r = k_of(d.n), r_of(d.n)
    if d.k != want_k:
        problems.append(f"K={d.k}, the formula gives {want_k}")
    if d.r != want_r:
        problems.append(f"R={d.r}, the formula gives {want_r}")
    if d.nor_inputs != tuple(range(want_r)):
        problems.append(f"NOR taps Q{list(d.nor_inputs)}, expected Q[{want_r - 1}:0]")

    modes = {mc: analyse_mode(d, mc) for mc in d.mc_values}
    per_mc = {}
    for mc, m in modes.items():
        want = d.modulus(mc)
        if m.attractors != 1:
            problems.append(f"MC={mc}: {m.attractors} attractors, expected exactly one loop")
        if len(m.loop) != want:
            problems.append(f"MC={mc}: loop length {len(m.loop)}, expected {want}")
        if not _is_zero(d, mc, m.loop[0]):
            problems.append(f"MC={mc}: the loop does not contain the all-zero state")
        per_mc[str(mc)] = {
            "N": want,
            "loop": [d.fmt(s) for s in m.loop],
            "longest_transient": m.longest_transient,
            "worst_start": d.fmt(m.worst_start),
            "fb_clk": fb_clk(d, m.loop),
        }
    record: dict = {"K": d.k, "R": d.r}
    if d.dual:
        gi, inv = d.and_gate
        record["and_gate"] = {"q": gi, "mc": "~MC" if inv else "MC"}
        record["mc"] = per_mc
        sw = {}
        for a in (0, 1):
            b = 1 - a
            steps = switch_steps(d, modes[a], modes[b])
            sw[f"{a}->{b}"] = {"worst_steps": steps, "bound": modes[b].longest_transient}
            if steps > modes[b].longest_transient:
                problems.append(f"MC {a}->{b}: {steps} clocks to the new loop, bound {modes[b].longest_transient}")
        record["switch"] = sw
    else:
        record.update(per_mc["0"])
        del record["N"]
    return record, problems
