"""Verilog specify delays from the typ Liberty (lib/siloop_typ.lib), when it exists.

A path's (rise, fall) delay is the Liberty cell_rise / cell_fall entry at the tables' second
slew and second load index (0.0966 ns input transition, 0.0234 pF x drive: a light fan-out),
the worst over the arc's timing groups, in ns.
"""

from __future__ import annotations

from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

from siloop.paths import LIB_DIR

TYP_LIB = LIB_DIR / "siloop_typ.lib"
POINT = (1, 1)


def _s(v) -> str:
    return str(v).strip().strip('"') if v is not None else ""


@lru_cache(maxsize=4)
def _read(path: str, mtime: float) -> dict[str, dict[tuple[str, str], tuple[float, float]]]:
    lib = parse_liberty(Path(path).read_text())
    out: dict[str, dict[tuple[str, str], tuple[float, float]]] = {}
    for cell in lib.get_groups("cell"):
        arcs: dict[tuple[str, str], tuple[float, float]] = {}
        for pin in cell.get_groups("pin"):
            for t in pin.get_groups("timing"):
                key = (_s(t["related_pin"]), _s(pin.args[0]))
                vals = []
                for k in ("cell_rise", "cell_fall"):
                    g = t.get_groups(k)
                    vals.append(float(g[0].get_array("values")[POINT]) if g else 0.0)
                old = arcs.get(key, (0.0, 0.0))
                arcs[key] = (max(old[0], vals[0]), max(old[1], vals[1]))
        out[_s(cell.args[0])] = arcs
    return out


def delays(cell: str, path: Path = TYP_LIB) -> dict[tuple[str, str], tuple[float, float]] | None:
    """{(input, output): (rise ns, fall ns)} of ``cell`` from the typ Liberty; None without one."""
    if not path.is_file():
        return None
    return _read(str(path), path.stat().st_mtime).get(cell)
