"""What a cell is, for striking: pins, function, combinational or sequential, and its layout.

Our cells come from the siloop catalogue (built GDS under build/cells). Kit cells
(``sg13g2_*``) are read for comparison only: their layout from the kit GDS (extracted, never
copied) and their pins and function from the kit typ Liberty. A cell is sequential when it has
a flip-flop: a Liberty ``ff`` group, or a ``CLK`` input in our catalogue (sl_dff: D, CLK, Q).
Asynchronous pins of a kit flip-flop (e.g. RESET_B of sg13g2_dfrbpq_1) are tied inactive.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..errors import SiloopError
from ..kit import kit_file, read_kit_text

KIT_PREFIX = "sg13g2_"
KIT_LIB = ("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
KIT_GDS = ("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


@dataclass(frozen=True)
class CellInfo:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    function: dict[str, str] = field(default_factory=dict)   # combinational: out -> Verilog expr
    sequential: bool = False
    clock: str = "CLK"
    data: str = "D"
    q: str = "Q"
    ties: dict[str, int] = field(default_factory=dict)       # pins held at a constant (0/1)
    kit: bool = False
    disabled: str = ""          # tristate: expression true when the outputs are high impedance

    @property
    def driven(self) -> tuple[str, ...]:
        """Inputs the states drive (everything but the tied pins)."""
        return tuple(p for p in self.inputs if p not in self.ties)

    def gds(self) -> Path:
        if self.kit:
            return kit_file(*KIT_GDS)
        from ..build import gds_of
        return gds_of(self.name)


def _block(text: str, start: int) -> str:
    """The text of the brace block opening at or after ``start``."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:j]
    raise SiloopError("kit Liberty: unbalanced braces")


def _lib_expr(expr: str) -> str:
    """Liberty function syntax -> the Verilog-style expression siloop evaluates."""
    return expr.replace("!", "~").replace("*", "&").replace("+", "|").replace(" ", "")


def _groups(body: str, kind: str) -> list[tuple[str, str]]:
    """Top-level ``kind (name) { ... }`` groups of a block: (name, body)."""
    out, pos = [], 0
    pat = re.compile(rf"\b{kind}\s*\(\s*\"?([\w,]+)\"?\s*\)\s*\{{")
    while m := pat.search(body, pos):
        blk = _block(body, m.start())
        out.append((m.group(1), blk))
        pos = m.end() + len(blk)
    return out


def _attr(body: str, name: str) -> str | None:
    m = re.search(rf"\b{name}\s*:\s*\"?([^\";]+)\"?\s*;", body)
    return m.group(1).strip() if m else None


@lru_cache(maxsize=None)
def kit_cell(name: str) -> CellInfo:
    text = read_kit_text(kit_file(*KIT_LIB), "kit Liberty")
    m = re.search(rf"\bcell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text)
    if not m:
        raise SiloopError(f"unknown kit cell {name!r} (not in the kit typ Liberty)")
    body = _block(text, m.start())
    ins, outs, func, disabled = [], [], {}, ""
    for pin, pbody in _groups(body, "pin"):
        direction = _attr(pbody, "direction")
        if direction == "input":
            ins.append(pin)
        elif direction == "output":
            outs.append(pin)
            if (f := _attr(pbody, "function")) is not None:
                func[pin] = _lib_expr(f)
            if (z := _attr(pbody, "three_state")) is not None:
                disabled = _lib_expr(z)
    ffs = _groups(body, "ff")
    if not ffs:
        return CellInfo(name, tuple(ins), tuple(outs), func, kit=True, disabled=disabled)
    ff = ffs[0][1]
    ties: dict[str, int] = {}
    for key in ("clear", "preset"):
        if (expr := _attr(ff, key)) is not None:
            e = expr.replace(" ", "")
            if not re.fullmatch(r"!?\w+", e):
                raise SiloopError(f"{name}: {key} {expr!r} is not a single pin; cannot tie it inactive")
            ties[e.lstrip("!")] = 1 if e.startswith("!") else 0
    clock, data = _attr(ff, "clocked_on"), _attr(ff, "next_state")
    if not clock or not data or not re.fullmatch(r"\w+", clock) or not re.fullmatch(r"\w+", data):
        raise SiloopError(f"{name}: only a plain D flip-flop can be struck (clocked_on {clock!r}, next_state {data!r})")
    q = next((o for o, f in func.items() if f == ffs[0][0].split(",")[0]), outs[0])
    return CellInfo(name, tuple(ins), tuple(outs), {}, True, clock, data, q, ties, kit=True)


def our_cell(name: str) -> CellInfo:
    from ..cells import get
    spec = get(name)
    if spec.kind in ("fill", "decap"):
        raise SiloopError(f"{name} is a {spec.kind} cell: it has no logic node to strike")
    if "CLK" in spec.inputs:
        if not {"D"} <= set(spec.inputs) or "Q" not in spec.outputs:
            raise SiloopError(f"{name}: a flip-flop must have pins D, CLK, Q")
        return CellInfo(name, spec.inputs, spec.outputs, {}, True)
    disabled = f"~{spec.enable}" if spec.kind == "tristate" else ""
    return CellInfo(name, spec.inputs, spec.outputs, dict(spec.function), disabled=disabled)


def cell_info(name: str) -> CellInfo:
    """The strike view of a cell: ours from the catalogue, ``sg13g2_*`` from the kit."""
    return kit_cell(name) if name.startswith(KIT_PREFIX) else our_cell(name)
