"""Committed report vs the one a test regenerated under build/reports/.

Tests never write docs/: they write build/reports/NAME.md and compare it with the committed
docs/reports/NAME.md here. The text must be the same line by line; each number may differ by at
most `last_digits` units of its last printed digit (default 0: byte for byte). A report that
prints simulated figures passes a tolerance of 1 (one unit of the last digit it prints, e.g.
0.1 % of a percentage printed to one decimal), so a rounding edge does not fail it.
"""

from __future__ import annotations

import re

NUMBER = re.compile(r"[-+]?\d+(?:\.\d+)?")


def _skeleton(line: str) -> tuple[str, list[str]]:
    return NUMBER.sub("#", line), NUMBER.findall(line)


def _close(a: str, b: str, last_digits: int) -> bool:
    if a == b:
        return True
    da = len(a.split(".")[1]) if "." in a else 0
    db = len(b.split(".")[1]) if "." in b else 0
    return da == db and abs(float(a) - float(b)) <= last_digits * 10.0 ** -da + 1e-12


def differences(committed: str, fresh: str, last_digits: int = 0) -> list[str]:
    """One line per line that differs (at most the first 10), empty when the two agree."""
    a, b = committed.splitlines(), fresh.splitlines()
    out = []
    if len(a) != len(b):
        out.append(f"{len(a)} lines committed, {len(b)} regenerated")
    for i, (la, lb) in enumerate(zip(a, b), 1):
        (sa, na), (sb, nb) = _skeleton(la), _skeleton(lb)
        if sa != sb or len(na) != len(nb) or not all(_close(x, y, last_digits) for x, y in zip(na, nb)):
            out.append(f"line {i}: committed {la.strip()[:120]!r}, regenerated {lb.strip()[:120]!r}")
        if len(out) >= 10:
            break
    return out
