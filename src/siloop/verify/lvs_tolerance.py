"""How far a transistor's W or L may differ between layout and schematic and still match, for each
LVS setup we run, as a relative tolerance.

* The kit KLayout deck (``run_lvs.py``) makes its MOS4 device classes with no parameter compare
  of their own (``rule_decks/custom_reader.lvs``, ``create_mos``), so KLayout's default applies.
  It is measured, not assumed: two one-device netlists whose W differ by a factor (1 + r) are
  compared with klayout.db's NetlistComparer, and r is bisected to the boundary.
* Netgen takes the kit setup's ``property ... tolerance {w T} {l T}`` of sg13_lv_nmos/pmos, read
  from ``libs.tech/netgen/ihp-sg13g2_setup.tcl``.
"""

from __future__ import annotations

import math
import re

from siloop.errors import SiloopError
from siloop.kit import kit_file, read_kit_text


def _klayout_matches(w: float, r: float) -> bool:
    import klayout.db as kdb

    def one(width: float):
        nl = kdb.Netlist()
        dc = kdb.DeviceClassMOS4Transistor()
        dc.name = "sg13_lv_nmos"
        nl.add(dc)
        c = kdb.Circuit()
        c.name = "C"
        nl.add(c)
        nets = [c.create_net(n) for n in ("S", "G", "D", "B")]
        for n in nets:
            c.connect_pin(c.create_pin(n.name), n)
        d = c.create_device(dc, "M1")
        for t, n in zip(("S", "G", "D", "B"), nets):
            d.connect_terminal(t, n)
        d.set_parameter("W", width)
        d.set_parameter("L", 0.13)
        return nl
    return kdb.NetlistComparer().compare(one(w), one(w * (1 + r)))


def klayout_tolerance(w: float = 0.74, steps: int = 60) -> float:
    """KLayout's default relative W tolerance for a MOS4 class (bisected on log r, 1e-12..1)."""
    lo, hi = math.log(1e-12), math.log(1.0)
    if not _klayout_matches(w, math.exp(lo)) or _klayout_matches(w, math.exp(hi)):
        raise SiloopError("KLayout's netlist compare did not bracket a W tolerance")
    for _ in range(steps):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if _klayout_matches(w, math.exp(mid)) else (lo, mid)
    return math.exp(lo)


def netgen_tolerance(device: str = "sg13_lv_nmos", path=None) -> dict[str, float]:
    """{'w': T, 'l': T} of ``device`` in the kit's Netgen setup (or the setup file ``path``)."""
    path = path or kit_file("libs.tech", "netgen", "ihp-sg13g2_setup.tcl")
    text = read_kit_text(path, "Netgen setup")
    for block in re.split(r"\n\s*set devices \{\}", text):
        if re.search(rf"lappend devices {re.escape(device)}\b", block):
            m = re.search(r"tolerance\s+((?:\{\s*\w+\s+[\d.eE+-]+\s*\}\s*)+)", block)
            if m:
                return {k: float(v) for k, v in re.findall(r"\{\s*(\w+)\s+([\d.eE+-]+)\s*\}", m.group(1))}
    raise SiloopError(f"{path}: no tolerance for {device}")


def tolerances() -> dict[str, float]:
    """Relative W tolerance of each LVS check, by check name (kit_lvs, netgen)."""
    return {"kit_lvs": klayout_tolerance(), "netgen": netgen_tolerance()["w"]}
