"""Verilog specify delays from the typ Liberty (lib/siloop_typ.lib), when it exists.

A path's (rise, fall) delay, in ns, is the greatest cell_rise and the greatest cell_fall over the
arc's delay timing groups (combinational, rising_edge, falling_edge, three_state_enable,
three_state_disable; a group with no timing_type is combinational), each read at its tables'
second slew and second load index (0.0966 ns input transition, 0.0234 pF x drive: a light
fan-out). The greatest rise and the greatest fall may come from different groups (a mux select's
two `when` groups, a tristate's enable and disable). Setup, hold and pulse-width groups are not
delays and are not read.

How the Liberty is read:
- values are in the library's `time_unit` (1, 10 or 100 of s, ms, us, ns, ps or fs; "1ns" when
  the library states none) and are given here in ns; any other time_unit is an error;
- a group's `related_pin` may list several pins ("S0 S1"), and a pin group several pins
  (`pin (A, B)`): the group is an arc of each pair;
- a cell stated twice, a delay group with a side's table missing on every group of its arc, or a
  table too small to hold the point is an error naming the file, cell and arc;
- the parse is cached by the file's text, never by its name or time.
"""

from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

from liberty.parser import parse_liberty

from siloop.errors import SiloopError
from siloop.paths import LIB_DIR

TYP_LIB = LIB_DIR / "siloop_typ.lib"
POINT = (1, 1)
DELAY_TYPES = frozenset({"combinational", "rising_edge", "falling_edge", "three_state_enable",
                         "three_state_disable"})
EDGE_TYPES = frozenset({"rising_edge", "falling_edge"})
SIDES = ("cell_rise", "cell_fall")
NS_PER = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
_TIME_UNIT = re.compile(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)")


class Arc(NamedTuple):
    rise: float                 # ns, the greatest over the arc's delay groups
    fall: float
    types: frozenset[str]       # the timing_type of each of those groups


def _s(v) -> str:
    return str(v).strip().strip('"') if v is not None else ""


def worst(values: list[float]) -> float:
    """The delay a path carries: the greatest of its groups' values."""
    return max(values)


def ns_per_unit(time_unit: str, where: str) -> float:
    """ns in one of the Liberty's ``time_unit`` ("" is Liberty's default, 1ns)."""
    if not time_unit:
        return 1.0
    m = _TIME_UNIT.fullmatch(time_unit)
    if not m:
        raise SiloopError(f"{where}: time_unit {time_unit!r} is not 1, 10 or 100 of s, ms, us, ns, ps or fs")
    return int(m.group(1)) * NS_PER[m.group(2)]


def _at_point(table, where: str) -> float:
    try:
        return float(table.get_array("values")[POINT])
    except (IndexError, ValueError, TypeError) as e:
        raise SiloopError(f"{where}: no value at index {POINT} ({e})") from None


@lru_cache(maxsize=4)
def _read(text: str, path: str) -> dict[str, dict[tuple[str, str], Arc]]:
    """{cell: {(input, output): Arc}} of the Liberty ``text`` (read from ``path``)."""
    lib = parse_liberty(text)
    scale = ns_per_unit(_s(lib.get("time_unit")), path)
    out: dict[str, dict[tuple[str, str], Arc]] = {}
    for cell in lib.get_groups("cell"):
        name = _s(cell.args[0])
        if name in out:
            raise SiloopError(f"{path}: cell {name} is stated twice")
        values: dict[tuple[str, str], tuple[list[float], list[float], set[str]]] = {}
        for pin in cell.get_groups("pin"):
            for t in pin.get_groups("timing"):
                ttype = _s(t.get("timing_type")) or "combinational"
                if ttype not in DELAY_TYPES:
                    continue
                for rel in _s(t.get("related_pin")).split() or [""]:
                    for out_pin in map(_s, pin.args):
                        key = (rel, out_pin)
                        rises, falls, types = values.setdefault(key, ([], [], set()))
                        types.add(ttype)
                        for side, kind in zip((rises, falls), SIDES):
                            side.extend(_at_point(g, f"{path}: {name} {rel} => {out_pin} {kind}") * scale
                                        for g in t.get_groups(kind))
        arcs: dict[tuple[str, str], Arc] = {}
        for key, (rises, falls, types) in values.items():
            for side, kind in zip((rises, falls), SIDES):
                if not side:
                    raise SiloopError(f"{path}: {name} {key[0]} => {key[1]} has no {kind} table")
            arcs[key] = Arc(worst(rises), worst(falls), frozenset(types))
        out[name] = arcs
    return out


def arcs(cell: str, path: Path | None = None) -> dict[tuple[str, str], Arc] | None:
    """{(input, output): Arc} of ``cell`` from the Liberty at ``path`` (the typ Liberty by
    default); None without that file, {} when the file does not state the cell."""
    path = TYP_LIB if path is None else path
    if not path.is_file():
        return None
    return _read(path.read_text(), str(path)).get(cell, {})


def delays(cell: str, path: Path | None = None) -> dict[tuple[str, str], tuple[float, float]] | None:
    """{(input, output): (rise ns, fall ns)} of ``cell`` from the Liberty at ``path`` (the typ
    Liberty by default); None without that file, {} when the file does not state the cell."""
    found = arcs(cell, path)
    return None if found is None else {k: (a.rise, a.fall) for k, a in found.items()}
