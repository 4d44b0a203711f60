"""Multiplexers: sl_mux2_1/2/4 and sl_mux4_1, built from clocked (tristate) inverters.

Each data input drives a tristate inverter enabled by its select value; the enabled one sets the
shared node, and output inverters restore the polarity and give the drive.  The select signal
and its complement swap between the NMOS and PMOS of a tristate inverter, so those columns carry
different gate nets in the two rows.  In sl_mux4_1 each half puts its two select columns at its
ends and its data gates in the middle (around a shared rail): the half's output then sits at
both ends, in one column of both rows (a Metal1 join), and only the S0 and S0b wires (and the
one joining the two output ends) cross a data pin, which leaves each pin a Via1 landing.  An
OAI22 joins the halves; a diffusion break inside it puts its output in one column of both rows
too, so no Metal2 crosses the channel there.
"""

from __future__ import annotations

from .rows import fingers, rows
from .spec import CellSpec


def mux2(drive: int) -> CellSpec:
    # [tristate half: Yb-Sb-na-A0-VSS-A1-nb-S-Yb, the select gates at its ends, Yb joined at both
    # ends] | [S inverter, output inverter sharing its rail].  Only the S/Sb wires cross the
    # data pins low in the cell, so each data pin keeps room for a Via1 with a Metal2 stub of
    # minimum area (layout/access.py) in Metal2's own direction.
    n = ["Yb", "Sb", "na", "A0", "VSS", "A1", "nb", "S", "Yb", None, "Sb", "S", "VSS"] + fingers("Yb", "X", "VSS", drive)
    p = ["Yb", "S", "pa", "A0", "VDD", "A1", "pb", "Sb", "Yb", None, "Sb", "S", "VDD"] + fingers("Yb", "X", "VDD", drive)
    return CellSpec(name=f"sl_mux2_{drive}", inputs=("A0", "A1", "S"), outputs=("X",),
                    function={"X": "(A0 & ~S) | (A1 & S)"}, kit_ref=f"sg13g2_mux2_{min(drive, 2)}",
                    description=f"2-input multiplexer, drive {drive}", **rows(n, p))


def mux4() -> CellSpec:
    # [S1 inverter][OAI22: X = ~((y01 | S1) & (y23 | S1b)), a break between its two series
    # halves so X meets in one column] | [A0, A1 half] | [S0 inverter] | [A2, A3 half, mirrored].
    # A half: y-S0b-n-A0-VSS-A1-n-S0-y (NMOS), y-S0-p-A0-VDD-A1-p-S0b-y (PMOS), so
    # y = ~(S0 ? A1 : A0) with the select gates at the ends and y joined at both ends.
    n = ["S1b", "S1", "VSS", "S1b", "m", "y23", "VSS", None, "X", "y01", "m", "S1", "X", None,
         "y01", "S0b", "n1", "A0", "VSS", "A1", "n2", "S0", "y01", None, "VSS", "S0", "S0b", None,
         "y23", "S0", "n4", "A3", "VSS", "A2", "n3", "S0b", "y23"]
    p = ["S1b", "S1", "VDD", "S1b", "q2", "y23", "X", None, "X", "y01", "q1", "S1", "VDD", None,
         "y01", "S0", "p1", "A0", "VDD", "A1", "p2", "S0b", "y01", None, "VDD", "S0", "S0b", None,
         "y23", "S0b", "p4", "A3", "VDD", "A2", "p3", "S0", "y23"]
    return CellSpec(name="sl_mux4_1", inputs=("A0", "A1", "A2", "A3", "S0", "S1"), outputs=("X",),
                    function={"X": "(A0 & ~S0 & ~S1) | (A1 & S0 & ~S1) | (A2 & ~S0 & S1) | (A3 & S0 & S1)"},
                    kit_ref="sg13g2_mux4_1",
                    description="4-input multiplexer (two clocked-inverter halves with the selects at their ends, OAI22 output)",
                    **rows(n, p))


def cells() -> list[CellSpec]:
    return [mux2(1), mux2(2), mux2(4), mux4()]
