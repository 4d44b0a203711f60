"""Checklist item 4: Netgen LVS of one cell, its Magic extraction against its CDL.

The layout is extracted by Magic in LVS style (no parasitic capacitors; for the whole library in
one Magic run, ``batch.netgen``) and compared by Netgen with the cell's CDL rewritten to SPICE
(``M`` devices become ``XM`` calls, the form Magic writes). The verdict is Netgen's "Circuits match uniquely".

Cells with no devices (fill): Netgen does not compare a circuit with no elements -- it
reports "has no elements and/or nodes.  Not checked." and, inside a wrapper, treats the
empty subcircuits as equivalent black boxes, so a stray transistor in the layout would pass.
To make the comparison real, the same anchor transistor (``XSILOOP_ANCHOR``: drain VDD,
gate and source on a private net, bulk VSS) is added inside the subcircuit of *both*
netlists; its private net keeps Netgen from merging a stray device in parallel with it. Netgen then compares
two non-empty circuits: identical if the layout holds nothing else, a device-count or pin
mismatch if the layout holds any extra device or shorts/misses a rail.

Property errors: Netgen's final line still says "Circuits match uniquely" when the topology
matches but device properties (W, L) differ ("Netlists match uniquely with property
errors"). A wrong W is a wrong cell, so the verdict here also requires that the report
holds no "property errors" (see ``verdict``).
"""

from __future__ import annotations

import re
from pathlib import Path

from siloop.errors import SiloopError
from siloop.verify.netgen import cdl_to_spice, netgen_lvs, verdict

ANCHOR_NAME = "XSILOOP_ANCHOR"
ANCHOR_NET = "SILOOP_ANCHOR_NET"     # a net no layout can name: nothing can merge with the anchor
ANCHOR = f"{ANCHOR_NAME} VDD {ANCHOR_NET} {ANCHOR_NET} VSS sg13_lv_nmos w=1u l=1u"

_DEVICE = re.compile(r"^\s*[XxMm]", re.M)


def _has_devices(spice_text: str) -> bool:
    """True if any line of the netlist is a device (M) or subcircuit (X) instance."""
    return bool(_DEVICE.search(spice_text))


def add_anchor(spice_text: str, cell: str) -> str:
    """``spice_text`` with the anchor transistor inserted just before ``.ends`` of ``cell``."""
    pat = re.compile(rf"(^\.subckt\s+{re.escape(cell)}\b.*?)(^\.ends\b)", re.I | re.M | re.S)
    if not pat.search(spice_text):
        raise SiloopError(f"Netgen: no .subckt {cell} ... .ends in netlist")
    return pat.sub(lambda m: m.group(1) + ANCHOR + "\n" + m.group(2), spice_text, count=1)


def netgen_compare(extracted: Path, reference_cdl_text: str, cell: str, work: Path) -> tuple[bool, Path]:
    """Netgen ``cell`` of the Magic netlist ``extracted`` against a CDL text; (match?, report).

    Writes ``work/<cell>_ref.spice`` (and ``_anchored`` copies for device-less cells).
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    ref_text = cdl_to_spice(reference_cdl_text)
    ext_text = Path(extracted).read_text()
    ref = work / f"{cell}_ref.spice"
    if not _has_devices(ref_text):
        # Netgen skips empty circuits ("Not checked"): compare both with one anchor device.
        ref_text = add_anchor(ref_text, cell)
        extracted = work / f"{cell}_ext_anchored.spice"
        extracted.write_text(add_anchor(ext_text, cell))
    ref.write_text(ref_text)
    report = work / f"{cell}_netgen.out"
    ok = netgen_lvs(extracted, cell, ref, cell, report)
    return ok and verdict(report), report
