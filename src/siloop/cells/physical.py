"""Physical-only cells: fillers, decap and the tie cells."""

from __future__ import annotations

from .spec import CellSpec, Gate


def cells() -> list[CellSpec]:
    out = [CellSpec(name=f"sl_fill_{n}", inputs=(), outputs=(), function={}, min_sites=n,
                    kind="fill", kit_ref="sg13g2_fill_1" if n == 1 else f"sg13g2_fill_{n}",
                    description=f"filler, {n} site(s): rails and both tap rings only")
           for n in (1, 2, 4)]
    out.append(CellSpec(
        name="sl_decap_4", inputs=(), outputs=(), function={}, kind="decap", min_sites=4,
        gates=(Gate(n="VDD", p="VSS", l=0.52),), n_sd=("VSS", "VSS"), p_sd=("VDD", "VDD"),
        wn=0.74, wp=1.12, kit_ref="sg13g2_decap_4",
        description="decoupling capacitor: NMOS gate on VDD, PMOS gate on VSS"))
    # Tie cells: the output is a drain, never a gate tied to a rail.  A diode-connected device
    # holds the driver's gate: its only path is to its own rail, so it starts up without fail.
    # sl_tielo has its output drain first: drawn the other way round its pin's own Metal2 join
    # sat where OpenROAD's pin access found no valid pattern (DRT-0087; verify/drt_access.py).
    out.append(CellSpec(
        name="sl_tiehi", inputs=(), outputs=("L_HI",), function={"L_HI": "1'b1"}, kind="tie",
        gates=(Gate(n="tl", p="tl"),), n_sd=("VSS", "tl"), p_sd=("VDD", "L_HI"),
        wn=0.30, wp=1.12, kit_ref="sg13g2_tiehi", description="tie-high: L_HI = 1"))
    out.append(CellSpec(
        name="sl_tielo", inputs=(), outputs=("L_LO",), function={"L_LO": "1'b0"}, kind="tie",
        gates=(Gate(n="th", p="th"),), n_sd=("L_LO", "VSS"), p_sd=("th", "VDD"),
        wn=0.74, wp=0.40, kit_ref="sg13g2_tielo", description="tie-low: L_LO = 0"))
    return out
