"""Markers of a KLayout report database (.lyrdb) attributed to the batch members they lie in.

A marker reported in a cell's context belongs to the member that owns the cell (the variant
suffix ``:r0`` ... is dropped); one reported in the batch's top cell belongs to the member whose
region holds its first point. The witness markers (the rule the member's witness shape must
raise, inside the witness box) prove that the report covers the member and are not counted;
a member with no witness marker gets an undecided verdict. A marker that belongs to no member,
an unreadable report or an unparsed marker raises SiloopError: the batch gave no verdict.
"""

from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from collections import Counter, defaultdict
from pathlib import Path

from siloop.errors import SiloopError

from .layout import Manifest
from .verdict import MemberVerdict, summary

_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:e-?\d+)?")


def read_items(path: Path) -> list[tuple[str, str, tuple[float, float]]]:
    """(rule, cell, first point) of every item of a .lyrdb; SiloopError if it cannot be read."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as exc:
        raise SiloopError(f"cannot read report {path}: {exc}") from None
    items = root.find("items")
    if root.find("categories") is None or items is None:
        raise SiloopError(f"report {path} has no categories or items section")
    out = []
    for it in items:
        rule = (it.findtext("category") or "").strip().strip("'")
        cell = (it.findtext("cell") or "").strip()
        vals = it.find("values")
        text = vals[0].text if vals is not None and len(vals) else ""
        nums = _NUM.findall((text or "").split(":", 1)[-1])
        if not rule or not cell or len(nums) < 2:
            raise SiloopError(f"report {path}: an item not understood (rule {rule!r}, cell {cell!r}, {text!r})")
        out.append((rule, cell, (float(nums[0]), float(nums[1]))))
    return out


def verdicts(report: Path, man: Manifest, check: str, witness_rule: str) -> dict[str, MemberVerdict]:
    """Per-member verdicts of ``check`` from its report; a report that cannot be read names every
    member it leaves without a verdict."""
    try:
        items = read_items(report)
    except SiloopError as exc:
        raise SiloopError(f"{check}: {exc}; no verdict for {', '.join(man.names())}") from None
    return attribute(items, man, check, witness_rule)


def attribute(items, man: Manifest, check: str, witness_rule: str) -> dict[str, MemberVerdict]:
    """Per-member verdicts of ``check`` from its report items (the witness box of ``check``)."""
    owner = man.owner_of_cell()
    counts: dict[str, Counter] = defaultdict(Counter)
    witnessed: set[str] = set()
    placed = {p.name: p for p in man.members}
    for rule, cell, (x, y) in items:
        base = cell.split(":", 1)[0]
        if base == man.top:
            who = man.member_at(x, y)
            if who is None:
                raise SiloopError(f"{check}: a {rule} marker at ({x}, {y}) lies in no member's region")
            wx0, wy0, wx1, wy1 = placed[who].witness[check]
            if rule == witness_rule and wx0 - 0.01 <= x <= wx1 + 0.01 and wy0 - 0.01 <= y <= wy1 + 0.01:
                witnessed.add(who)
                continue
        else:
            who = owner.get(base)
            if who is None:
                raise SiloopError(f"{check}: a {rule} marker in cell {cell}, which no member owns")
        counts[who][rule] += 1
    out = {}
    for name in man.names():
        c = dict(sorted(counts[name].items()))
        v = MemberVerdict(check, name, failed=bool(c), detail=summary(c), counts=c)
        if name not in witnessed:
            v.error = f"its witness ({witness_rule}) is not in the report: the run did not cover it"
        out[name] = v
    return out
