"""The flip-flop: sl_dff_1/2, a static positive-edge master-slave D flip-flop without reset.

Clocked-inverter (C2MOS) latches: the master is transparent while CLK = 0 (I1: m1 = ~D; I2:
m2 = ~m1), the slave while CLK = 1 (I4: s1 = ~m2; I5: s2 = ~s1); each latch's feedback inverter
(I3: m2 -> m1, I6: s2 -> s1) is clocked opposite to its input inverter, so no node is ever fought
over.  Q = ~s1 = D after the rising edge.  The storage pairs (m1, m2) and (s1, s2) are marked in
the layout; their drains sit at least three contacted pitches apart in each row, beyond the
hardening table's storage-drain spacing.  Our dividers self-start, so there is no reset.
"""

from __future__ import annotations

from .rows import rows
from .spec import CellSpec


def dff(drive: int) -> CellSpec:
    # [I1, I6, I4, I3: one chain m1 -> s1 -> m1, the enables of I1/I6 and of I4/I3 side by side,
    # so each pair shares its pads] | two empty columns | [I2, clock inverter] | [I5, Q inverter,
    # both gated by s1, so s1 stays local].  The empty columns keep I2's drain (m2) the storage
    # drain spacing from the chain's m1 drain; their S/D nodes (e1, e2) carry no device.  With
    # the chain first, D's gate line stands at the cell's left end, where only the m1 and clock
    # wires cross it: D keeps room for a Via1 with a minimum-area Metal2 stub (layout/access.py).
    loop_n = ["m1", "D", "x1", "cb", "VSS", "cb", "x6", "s2", "s1", "m2", "x4", "CLK", "VSS", "CLK", "x3", "m2", "m1"]
    loop_p = ["m1", "D", "y1", "CLK", "VDD", "CLK", "y6", "s2", "s1", "m2", "y4", "cb", "VDD", "cb", "y3", "m2", "m1"]
    gap = [None, "e1", None, "e2", None]
    n = loop_n + gap + ["m2", "m1", "VSS", "CLK", "cb"] + [None, "s2", "s1", "VSS", "s1", "Q"] + \
        (["s1", "VSS"] if drive > 1 else [])
    p = loop_p + gap + ["m2", "m1", "VDD", "CLK", "cb"] + [None, "s2", "s1", "VDD", "s1", "Q"] + \
        (["s1", "VDD"] if drive > 1 else [])
    return CellSpec(name=f"sl_dff_{drive}", inputs=("D", "CLK"), outputs=("Q",), function={"Q": "D"},
                    kind="seq", clock="CLK", storage=(("m1", "m2"), ("s1", "s2")),
                    kit_ref=f"sg13g2_dfrbpq_{drive}",
                    description=f"positive-edge D flip-flop, drive {drive}, no reset", **rows(n, p))


def cells() -> list[CellSpec]:
    return [dff(1), dff(2)]
