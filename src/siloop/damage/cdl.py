"""Damages to a cell's CDL, its layout unchanged: what LVS alone must catch.

* ``w_<check>_past``: the first transistor's W made larger so that the W the LVS setup ``check``
  compares (the sum over the transistor's parallel group: both setups merge parallel devices)
  grows by 1.1x that setup's relative tolerance (``verify.lvs_tolerance``: the kit KLayout
  deck's, Netgen's); its twin ``w_<check>_inside`` by 0.9x, which that setup must pass (a
  control, not a damage).
* ``ports_swapped``: the first two ports of the ``.SUBCKT`` line exchanged, the body unchanged. A
  block instantiates the cell by port position, so this is a wrong cell; an LVS that binds pins
  by name (a per-cell run, Netgen) cannot see it, the batched kit LVS with named top-level ports
  does.

Each applies to cells with transistors; the damaged CDL keeps the cell's subckt name.
"""

from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from siloop.fsio import write_atomic

from .mutations import NotApplicable

PAST, INSIDE = 1.1, 0.9
_W = re.compile(r"(\bw=)([\d.]+)u\b", re.I)


@lru_cache(maxsize=1)
def _tolerances() -> dict[str, float]:
    from siloop.verify.lvs_tolerance import tolerances
    return tolerances()


def _devices(lines: list[str]) -> list[tuple[int, tuple, float]]:
    """(line index, parallel-group key, W) of each transistor line. Both LVS setups merge devices
    in parallel (same model, gate, bulk and L, the same two S/D nets) and compare the sum of W."""
    out = []
    for i, line in enumerate(lines):
        f = line.split()
        m = _W.search(line)
        if line[:1] in "Mm" and len(f) >= 6 and m:
            lm = re.search(r"\bl=([\d.]+)u\b", line, re.I)
            out.append((i, (f[5], f[2], f[4], frozenset((f[1], f[3])), lm.group(1) if lm else ""), float(m.group(2))))
    return out


def scale_first_w(text: str, rel: float) -> tuple[str, str]:
    """``text`` with the first transistor's W grown so that the W its LVS compares (that of its
    parallel group) grows by the fraction ``rel``; (new text, what was done)."""
    lines = text.splitlines(keepends=True)
    devs = _devices(lines)
    if not devs:
        raise NotApplicable("no transistor with a W in the CDL")
    i, key, w = devs[0]
    group = sum(x[2] for x in devs if x[1] == key)
    new = f"{w + rel * group:.9f}".rstrip("0")
    m = _W.search(lines[i])
    lines[i] = lines[i][:m.start(2)] + new + lines[i][m.end(2):]
    return "".join(lines), (f"{lines[i].split()[0]} W {m.group(2)} -> {new} um (its parallel group "
                            f"{group:g} um grows by {rel:.4g})")


def swap_ports(text: str) -> tuple[str, str]:
    """``text`` with the first two ports of its ``.SUBCKT`` line exchanged."""
    m = re.search(r"^(\.SUBCKT\s+\S+\s+)(\S+)(\s+)(\S+)", text, re.I | re.M)
    if not m:
        raise NotApplicable("no .SUBCKT line with two ports")
    a, b = m.group(2), m.group(4)
    return text[:m.start(2)] + b + m.group(3) + a + text[m.end(4):], f".SUBCKT ports {a} and {b} swapped"


def w_damage(check: str, kind: str):
    """The damage that moves W to ``kind`` ('past' or 'inside') ``check``'s tolerance."""
    def make(cdl: Path, out: Path) -> tuple[Path, str]:
        tol = _tolerances()[check]
        text, what = scale_first_w(cdl.read_text(), (PAST if kind == "past" else INSIDE) * tol)
        return write_atomic(out / cdl.name, text), f"{what}: {kind} the {check} tolerance {tol:.4g}"
    return make


def ports_swapped(cdl: Path, out: Path) -> tuple[Path, str]:
    text, what = swap_ports(cdl.read_text())
    return write_atomic(out / cdl.name, text), what


DAMAGES = {
    "w_kit_lvs_past": w_damage("kit_lvs", "past"),
    "w_netgen_past": w_damage("netgen", "past"),
    "ports_swapped": ports_swapped,
}
CONTROLS = {
    "w_kit_lvs_inside": (w_damage("kit_lvs", "inside"), "kit_lvs"),
    "w_netgen_inside": (w_damage("netgen", "inside"), "netgen"),
}
