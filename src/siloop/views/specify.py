"""Verilog specify delays from the typ Liberty (lib/siloop_typ.lib), when it exists.

A path's (rise, fall) delay, in ns, is the greatest cell_rise and the greatest cell_fall over the
arc's delay timing groups (combinational, rising_edge, falling_edge, three_state_enable,
three_state_disable; a group with no timing_type is combinational), each read at its tables'
second slew and second load index (0.0966 ns input transition, 0.0234 pF x drive: a light
fan-out). The greatest rise and the greatest fall may come from different groups (a mux select's
two `when` groups, a tristate's enable and disable). Setup, hold and pulse-width groups are not
delays and are not read. A delay group without a cell_rise or cell_fall table adds nothing to
that side; an arc left with no value on a side, or a table too small to hold the point, is an
error naming the cell and arc.
"""

from __future__ import annotations

from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

from siloop.errors import SiloopError
from siloop.paths import LIB_DIR

TYP_LIB = LIB_DIR / "siloop_typ.lib"
POINT = (1, 1)
DELAY_TYPES = frozenset({"combinational", "rising_edge", "falling_edge", "three_state_enable",
                         "three_state_disable"})
SIDES = ("cell_rise", "cell_fall")


def _s(v) -> str:
    return str(v).strip().strip('"') if v is not None else ""


def worst(values: list[float]) -> float:
    """The delay a path carries: the greatest of its groups' values."""
    return max(values)


def _at_point(table, where: str) -> float:
    try:
        return float(table.get_array("values")[POINT])
    except (IndexError, ValueError, TypeError) as e:
        raise SiloopError(f"{where}: no value at index {POINT} ({e})") from None


@lru_cache(maxsize=4)
def _read(path: str, mtime: float) -> dict[str, dict[tuple[str, str], tuple[float, float]]]:
    lib = parse_liberty(Path(path).read_text())
    out: dict[str, dict[tuple[str, str], tuple[float, float]]] = {}
    for cell in lib.get_groups("cell"):
        name = _s(cell.args[0])
        values: dict[tuple[str, str], tuple[list[float], list[float]]] = {}
        for pin in cell.get_groups("pin"):
            for t in pin.get_groups("timing"):
                if (_s(t.get("timing_type")) or "combinational") not in DELAY_TYPES:
                    continue
                key = (_s(t.get("related_pin")), _s(pin.args[0]))
                sides = values.setdefault(key, ([], []))
                for side, kind in zip(sides, SIDES):
                    side.extend(_at_point(g, f"{path}: {name} {key[0]} => {key[1]} {kind}")
                                for g in t.get_groups(kind))
        arcs: dict[tuple[str, str], tuple[float, float]] = {}
        for key, sides in values.items():
            for side, kind in zip(sides, SIDES):
                if not side:
                    raise SiloopError(f"{path}: {name} {key[0]} => {key[1]} has no {kind} table")
            arcs[key] = (worst(sides[0]), worst(sides[1]))
        out[name] = arcs
    return out


def delays(cell: str, path: Path | None = None) -> dict[tuple[str, str], tuple[float, float]] | None:
    """{(input, output): (rise ns, fall ns)} of ``cell`` from the Liberty at ``path`` (the typ
    Liberty by default); None without that file."""
    path = TYP_LIB if path is None else path
    if not path.is_file():
        return None
    return _read(str(path), path.stat().st_mtime).get(cell)
