"""The longest reach of the kit DRC run without density: how far apart batch members must stand.

A rule can only see two members at once if it measures a distance between shapes: a space, a
notch, a separation, a distance to a tie. The reach is the largest length value of such a rule
among the rules a run without density or antenna checks (``rules.checked_rules``: the outputs of
the main deck's rule files and of the extra deck), read from the kit deck, not retyped.
Width, enclosure and area rules act inside one shape or one touching group and reach no further.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from siloop.errors import SiloopError

_DISTANCE = re.compile(r"\b(space|spacing|notch|separation|distance)\b", re.I)
MARGIN = 10.0          # um beyond the reach: members stand reach + MARGIN apart


@dataclass(frozen=True)
class Reach:
    value: float        # um
    rule: str
    description: str
    source: str

    @property
    def gap(self) -> float:
        return self.value + MARGIN


def longest_of(rules: dict) -> Reach:
    """The distance rule of ``rules`` (name -> entry with value, unit, description, source) with
    the largest length value."""
    dist = [(e.value, n, e) for n, e in rules.items() if e.unit == "um" and _DISTANCE.search(e.description)]
    if not dist:
        raise SiloopError("no distance rule found in the kit DRC deck")
    value, name, e = max(dist, key=lambda t: (t[0], t[1]))
    return Reach(value, name, e.description, e.source)


def longest_reach(kit: Path | None = None) -> Reach:
    """The distance rule with the largest length value that the run without density checks."""
    from siloop.kit import kit_root
    from siloop.rules import checked_rules
    return longest_of(checked_rules(Path(kit) if kit else kit_root()))
