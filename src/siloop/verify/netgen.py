"""Netgen LVS of two SPICE netlists with the kit setup, and the CDL -> SPICE device rewrite.

Netgen exits 0 on a mismatch, so the verdict is "Circuits match uniquely" in its report.
Magic writes transistors as ``X... sg13_lv_nmos`` subcircuit calls; a CDL writes them as
``M`` devices, so ``cdl_to_spice`` rewrites ``M`` lines into ``XM`` calls before comparing.
Netgen counts parasitic C and R as devices: compare a Magic netlist extracted with
``caps=False`` (see siloop.verify.extract).
"""

from __future__ import annotations

import re
from pathlib import Path

from siloop.errors import SiloopError
from siloop.kit import kit_file, run_tool


def cdl_to_spice(cdl_text: str) -> str:
    """Rewrite a CDL's ``M`` device lines into ``X`` subcircuit calls (``MN0`` -> ``XMN0``).

    Also drops CDL's ``/`` separator in subcircuit calls. Comments (``*.PININFO``) and
    continuation lines are kept as they are.
    """
    out = []
    for line in cdl_text.splitlines():
        stripped = line.lstrip()
        if stripped[:1] in ("M", "m"):
            line = "X" + stripped
        elif stripped[:1] in ("X", "x"):
            line = re.sub(r"\s/\s", " ", line)
        out.append(line)
    return "\n".join(out) + "\n"


def netgen_lvs(spice_a: Path, cell_a: str, spice_b: Path, cell_b: str, out: Path,
               timeout: float = 1800) -> bool:
    """Compare ``cell_a`` in ``spice_a`` with ``cell_b`` in ``spice_b``; True if they match.

    The report is written to ``out`` (and ``out`` with .json); the console log beside it.
    """
    spice_a, spice_b, out = Path(spice_a).resolve(), Path(spice_b).resolve(), Path(out).resolve()
    for f in (spice_a, spice_b):
        if not f.is_file():
            raise SiloopError(f"Netgen: netlist not found: {f}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    setup = kit_file("libs.tech", "netgen", "ihp-sg13g2_setup.tcl")
    log = out.with_suffix(".log")
    proc = run_tool(["netgen", "-batch", "lvs", f"{spice_a} {cell_a}", f"{spice_b} {cell_b}",
                     str(setup), str(out), "-json"], cwd=out.parent, log=log, timeout=timeout)
    if not out.is_file():
        raise SiloopError(f"Netgen LVS of {cell_a} wrote no report (exit {proc.returncode}; log: {log})")
    return verdict(out)


def verdict(report: Path) -> bool:
    """Circuits match uniquely and no property errors: "match uniquely with property errors"
    (W/L differ) still ends in "Circuits match uniquely"."""
    text = Path(report).read_text(errors="replace")
    return "Circuits match uniquely" in text and "property errors" not in text
