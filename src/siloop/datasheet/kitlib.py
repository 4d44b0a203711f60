"""The kit's own Liberty value of a delay at the datasheet's operating point.

The kit's NLDM tables are indexed by input transition (ns) and total output capacitance (pF);
the value at our slew and load is interpolated bilinearly between the four surrounding index
points. A tristate output's tables count the output pin's own capacitance in the load (as the
kit's file does), so that capacitance is added to the external load before the lookup.
Several groups of one arc (``when`` conditions) give their worst (largest) value.
"""

from __future__ import annotations

import bisect

import numpy as np

from ..charlib.kit_cells import _s, kit_cell_group
from ..charlib.corners import CORNERS

NS, PF = 1e-9, 1e-12


def bilinear(x1: list[float], x2: list[float], table, a: float, b: float) -> float:
    """Table[i][j] at (index_1 = a, index_2 = b), linear between (and beyond) the nearest points."""
    t = np.asarray(table, float)

    def bracket(xs, v):
        i = min(max(bisect.bisect_right(xs, v) - 1, 0), len(xs) - 2)
        return i, (v - xs[i]) / (xs[i + 1] - xs[i])

    i, u = bracket(x1, a)
    j, w = bracket(x2, b)
    return float((1 - u) * (1 - w) * t[i, j] + u * (1 - w) * t[i + 1, j]
                 + (1 - u) * w * t[i, j + 1] + u * w * t[i + 1, j + 1])


def arc_delays(cell: str, corner: str, pin: str, out: str, ttype: str, slew: float,
               load: float) -> dict[str, float]:
    """{'cell_rise': s, 'cell_fall': s} of the kit's arc pin -> out (missing edges left out)."""
    g = kit_cell_group(cell, CORNERS[corner].kit_lib)
    opin = g.get_group("pin", out)
    extra = float(opin["rise_capacitance"] or 0.0) * PF if opin["three_state"] is not None else 0.0
    res: dict[str, float] = {}
    for t in opin.get_groups("timing"):
        if _s(t["related_pin"]) != pin or (_s(t["timing_type"]) or "combinational") != ttype:
            continue
        for key in ("cell_rise", "cell_fall"):
            for tab in t.get_groups(key):
                x1 = [float(v) for v in tab.get_array("index_1")[0]]
                x2 = [float(v) for v in tab.get_array("index_2")[0]]
                v = bilinear(x1, x2, tab.get_array("values"), slew / NS, (load + extra) / PF) * NS
                res[key] = max(res.get(key, v), v)
    return res
