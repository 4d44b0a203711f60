"""The recovery verdict of the divider strike bench: one struck run judged from its sampled states
(`judge`), a whole run of strikes judged strike by strike (`failures`), and its worst recovery
(`worst`).

A run is the list of states sampled before each rising edge 1, 2, ... (bit i = Q[i]), beside the
clean run's list. A strike in the cycle after rising edge ``edge`` is first seen in sample
``edge`` (the state sampled before edge ``edge`` + 1). Recovery is counted in clock edges from
that sample:

- by state: the first sample in the divider's loop;
- from FB_CLK alone: the first sample from which FB_CLK = Q[K-1] repeats the loop's FB_CLK pattern
  (in some rotation) to the end of the run, for at least one full period.

A strike has recovered when both counts exist and neither exceeds the bound: the longest transient
`siloop ring` computes for the divider (`analyse_mode`). A run whose samples after the strike are
too few to show a recovery at the bound, or whose samples are not states of the divider, is
refused with an error, never judged.
"""

from __future__ import annotations

from dataclasses import dataclass

from ..errors import SiloopError
from ..ring import Divider, analyse_mode, fb_clk


def fb_recovery(bits: list[int], pattern: str) -> int | None:
    """First index from which ``bits`` follow the periodic ``pattern`` (in some rotation) to the
    end, for at least one full period; None when there is none."""
    n = len(pattern)
    rots = [pattern[r:] + pattern[:r] for r in range(n)]
    for j in range(len(bits) - n + 1):
        tail = "".join(map(str, bits[j:]))
        if any(tail == (rot * (len(tail) // n + 1))[:len(tail)] for rot in rots):
            return j
    return None


def _checked(d: Divider, got: list[int], clean: list[int], edge: int, bound: int, period: int) -> None:
    if len(got) != len(clean):
        raise SiloopError(f"div{d.n}: {len(got)} samples of the struck run against {len(clean)} of the clean run")
    bad = [s for s in got + clean if not (isinstance(s, int) and 0 <= s < 1 << d.k)]
    if bad:
        raise SiloopError(f"div{d.n}: sample {bad[0]!r} is not a state of {d.k} flip-flops")
    if not 0 <= edge < len(got):
        raise SiloopError(f"div{d.n}: strike after edge {edge}, outside the {len(got)} samples")
    if len(got) - edge < bound + period:
        raise SiloopError(f"div{d.n}: {len(got) - edge} samples after the strike cannot show a recovery at "
                          f"the bound ({bound}) followed by one FB_CLK period ({period})")


def judge(d: Divider, got: list[int], clean: list[int], edge: int) -> dict:
    """The verdict on one struck run of divider ``d``: ``got`` and ``clean`` are the states sampled
    before rising edges 1.. of the struck and of the clean run, the strike in the cycle after
    rising edge ``edge``. Returns the record fields the report shows."""
    mode = analyse_mode(d)
    loop, bound, pattern = set(mode.loop), mode.longest_transient, fb_clk(d, mode.loop)
    _checked(d, got, clean, edge, bound, len(pattern))
    after, ref = got[edge:], clean[edge:]
    diff = [j for j, (a, b) in enumerate(zip(after, ref)) if a != b]
    bits = [(s >> (d.k - 1)) & 1 for s in after]
    rec = {"states": [d.fmt(s) for s in after], "expected": [d.fmt(s) for s in ref], "bound": bound,
           "corrupted": bool(diff), "corrupted_state": d.fmt(after[diff[0]]) if diff else None,
           "cycles_state": next((j for j, s in enumerate(after) if s in loop), None),
           "fb_clk": "".join(map(str, bits)), "cycles_fb_clk": fb_recovery(bits, pattern)}
    # the definition holds from the first corrupted sample, and from the first sample in the loop
    start = min(rec["cycles_state"] or 0, diff[0] if diff else 0)
    rec["follows_definition"] = all(d.step(after[j]) == after[j + 1] for j in range(start, len(after) - 1))
    counts = (rec["cycles_state"], rec["cycles_fb_clk"])
    rec["recovered"] = all(c is not None and c <= bound for c in counts)
    return rec


@dataclass(frozen=True)
class Failure:
    """One term of the verdict that one strike of a run fails."""

    strike: str      # "Q2 pmos phase 0.35"
    term: str        # "corrupted" | "recovered" | "definition"
    detail: str

    def __str__(self) -> str:
        return f"{self.strike}: {self.detail}"


def _label(x: dict) -> str:
    return f"{x['q']} {x['drain']} phase {x['phase']:g}"


def _count(c: int | None) -> str:
    return "never" if c is None else str(c)


def failures(rec: dict) -> list[Failure]:
    """Every term every strike of the run ``rec`` fails: the strike changed the state
    (``corrupted``), it recovered within the bound (``recovered``), and the divider stepped as
    defined after it (``definition``). An empty run is a failure, never a pass."""
    strikes = rec.get("strikes")
    if not strikes:
        return [Failure("the run", "recovered", "no strike was judged")]
    out = []
    for x in strikes:
        if not x["corrupted"]:
            out.append(Failure(_label(x), "corrupted", "the strike did not change the state"))
        if not x["recovered"]:
            out.append(Failure(_label(x), "recovered",
                               f"recovery {_count(x['cycles_state'])}/{_count(x['cycles_fb_clk'])} clock edges "
                               f"(state/FB_CLK), bound {x['bound']}"))
        if not x["follows_definition"]:
            out.append(Failure(_label(x), "definition", "the divider did not step as defined after the strike"))
    return out


def worst(rec: dict) -> tuple[str, str]:
    """The greatest recovery count over the run's strikes, by state and from FB_CLK ("never" when a
    strike did not recover that way)."""
    def most(key: str) -> str:
        counts = [x[key] for x in rec["strikes"]]
        if not counts:
            return "none"
        return "never" if None in counts else str(max(counts))
    return most("cycles_state"), most("cycles_fb_clk")
