"""Multiplexers: sl_mux2_1/2/4 and sl_mux4_1, built from clocked (tristate) inverters.

Each data input drives a tristate inverter enabled by its select value; the enabled one sets the
shared node, and output inverters restore the polarity and give the drive.  The select signal
and its complement swap between the NMOS and PMOS of a tristate inverter, so those columns carry
different gate nets in the two rows.  sl_mux4_1 joins its two halves with an OAI22 instead of a
second tristate level: its columns carry one gate net in both rows, which keeps the channel free.
"""

from __future__ import annotations

from .rows import fingers, rows
from .spec import CellSpec


def mux2(drive: int) -> CellSpec:
    n = ["Sb", "S", "VSS", "A0", "na", "Sb", "Yb", "S", "nb", "A1", "VSS"] + fingers("Yb", "X", "VSS", drive)
    p = ["Sb", "S", "VDD", "A0", "pa", "S", "Yb", "Sb", "pb", "A1", "VDD"] + fingers("Yb", "X", "VDD", drive)
    return CellSpec(name=f"sl_mux2_{drive}", inputs=("A0", "A1", "S"), outputs=("X",),
                    function={"X": "(A0 & ~S) | (A1 & S)"}, kit_ref=f"sg13g2_mux2_{min(drive, 2)}",
                    description=f"2-input multiplexer, drive {drive}", **rows(n, p))


def mux4() -> CellSpec:
    # [S0 inverter] | [A0, A1 clocked inverters -> y01 = ~(S0 ? A1 : A0); A2, A3 -> y23, sharing
    # the rail between A1 and A2] | [OAI22: X = ~((y01 | S1) & (y23 | S1b))] | [S1 inverter].
    # The breaks leave the outer data gates (A0, A3) and both select gates room to reach a site
    # centre; the OAI22 output stage has the same gate net in both rows, so it needs no split pads.
    n = ["S0b", "S0", "VSS", None,
         "VSS", "A0", "n1", "S0b", "y01", "S0", "n2", "A1", "VSS", "A2", "n3", "S0b", "y23", "S0", "n4", "A3", "VSS",
         None, "m", "y23", "VSS", "S1b", "m", "y01", "X", "S1", "m", None, "VSS", "S1", "S1b"]
    p = ["S0b", "S0", "VDD", None,
         "VDD", "A0", "p1", "S0", "y01", "S0b", "p2", "A1", "VDD", "A2", "p3", "S0", "y23", "S0b", "p4", "A3", "VDD",
         None, "VDD", "y23", "q2", "S1b", "X", "y01", "q1", "S1", "VDD", None, "VDD", "S1", "S1b"]
    return CellSpec(name="sl_mux4_1", inputs=("A0", "A1", "A2", "A3", "S0", "S1"), outputs=("X",),
                    function={"X": "(A0 & ~S0 & ~S1) | (A1 & S0 & ~S1) | (A2 & ~S0 & S1) | (A3 & S0 & S1)"},
                    kit_ref="sg13g2_mux4_1", description="4-input multiplexer (two clocked-inverter halves, OAI22 output)",
                    **rows(n, p))


def cells() -> list[CellSpec]:
    return [mux2(1), mux2(2), mux2(4), mux4()]
