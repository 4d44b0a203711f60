"""Verilog view: one behavioural module per cell, in the style of the kit's sg13g2_stdcell.v.

Logic cells are continuous assignments of `spec.function`; tristate cells assign `spec.function`
when the enable is 1 and 1'bz when it is 0 (x when it is x), with enable arcs; tie cells drive a constant; fill and
decap cells are empty modules with no ports (as the kit's fill/decap).  No power ports.
The specify blocks carry each path's (rise, fall) delay from the typ Liberty lib/siloop_typ.lib
(`siloop.views.specify`: the greatest over the arc's timing groups at one light-load point of the
tables); before that Liberty exists, or on a path it lacks, UNIT DELAYS (1.0 ns), and the
module's comment names those paths. A Liberty arc whose timing type disagrees with how the path
is written is an error. Use the Liberty, not these numbers, for timing.
"""

from __future__ import annotations

import re
from pathlib import Path

from ..cells.spec import CellSpec
from ..errors import SiloopError

TIMESCALE = "`timescale 1ns/10ps"
UNIT_DELAY = "1"          # integer: Yosys -specify keeps it numeric
_IDENT = re.compile(r"\b[A-Za-z_][A-Za-z0-9_]*\b")


def depends_on(spec: CellSpec, out: str) -> list[str]:
    """Inputs that appear in the function of `out`, in input order."""
    used = set(_IDENT.findall(re.sub(r"\d+'[bdhoBDHO][0-9a-fA-F_xzXZ]+", "", spec.function[out])))
    return [i for i in spec.inputs if i in used]


def _source(liberty: Path | None) -> str:
    return "lib/siloop_typ.lib" if liberty is None else liberty.name


def _liberty_delays(spec: CellSpec, liberty: Path | None,
                    paths: dict[tuple[str, str], str]) -> dict[tuple[str, str], tuple[float, float]]:
    """{path: (rise ns, fall ns)} of the paths the Liberty has, for ``paths`` {(input, output):
    the one timing_type a written edge path stands for, or "" for a level path}. A Liberty arc
    whose groups disagree with how the path is written (an edge group on a level path; a group
    other than rising_edge on a posedge path) is an error naming the cell and path."""
    from .specify import EDGE_TYPES, arcs
    found = arcs(spec.name, liberty) or {}
    for (i, o), edge in paths.items():
        if (i, o) not in found:
            continue
        types = found[(i, o)].types
        wrong = types - {edge} if edge else types & EDGE_TYPES
        if wrong:
            raise SiloopError(f"{_source(liberty)}: {spec.name} ({i} => {o}) has {', '.join(sorted(wrong))} "
                              f"timing, but the path is written "
                              f"{'with ' + edge if edge else 'as a level path'}")
    return {p: (found[p].rise, found[p].fall) for p in paths if p in found}


def verilog(spec: CellSpec, liberty: Path | None = None) -> str:
    """The module of one cell; its specify delays from the Liberty at ``liberty`` (the typ
    Liberty by default)."""
    if spec.kind == "seq":
        return _flop(spec, liberty)
    if spec.kind not in ("logic", "tristate", "tie", "fill", "decap"):
        raise ValueError(f"{spec.name}: no Verilog model for cell kind {spec.kind!r}")
    pins = spec.pins
    lines = [TIMESCALE, "`celldefine",
             f"// {spec.name}: {spec.description or spec.kind}",
             f"module {spec.name} ({', '.join(pins)});"]
    if spec.outputs:
        lines.append(f"  output {', '.join(spec.outputs)};")
    if spec.inputs:
        lines.append(f"  input {', '.join(spec.inputs)};")
    for out in spec.outputs:
        if spec.kind == "tristate":     # E = 0: high impedance; E = x: x (the ?: merge)
            lines.append(f"  assign {out} = {spec.enable} ? ({spec.function[out]}) : 1'bz;")
        else:
            lines.append(f"  assign {out} = {spec.function[out]};")
    paths = [(i, o) for o in spec.outputs for i in depends_on(spec, o)]
    if spec.kind == "tristate":         # enable and disable arcs
        paths += [(spec.enable, o) for o in spec.outputs]
    lib = _liberty_delays(spec, liberty, {p: "" for p in paths})
    unit = [p for p in paths if p not in lib]
    if not paths:
        lines.append("  // no timing arcs")
    elif not unit:
        lines.append(f"  // delays (ns) from {_source(liberty)}")
    elif len(unit) == len(paths):
        lines.append(f"  // unit delays: {_source(liberty)} has no arc of this cell")
    else:
        lines.append(f"  // delays (ns) from {_source(liberty)}; unit delays where it has no arc: "
                     + ", ".join(f"{i} => {o}" for i, o in unit))
    lines.append("  specify")
    for i, o in paths:
        r, f = (f"{lib[(i, o)][0]:.3f}", f"{lib[(i, o)][1]:.3f}") if (i, o) in lib else (UNIT_DELAY, UNIT_DELAY)
        lines.append(f"    ({i} => {o}) = ({r}, {f});")
    lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def _flop(spec: CellSpec, liberty: Path | None) -> str:
    """Positive-edge D flip-flop: Q starts at x, takes D on a rising CLK edge, goes x on a
    timing violation (notifier) and when CLK goes to x while D differs from Q."""
    (q,), d, clk = spec.outputs, spec.function[spec.outputs[0]], spec.clock
    lib = _liberty_delays(spec, liberty, {(clk, q): "rising_edge"})
    rise, fall = (f"{lib[(clk, q)][0]:.3f}", f"{lib[(clk, q)][1]:.3f}") if (clk, q) in lib else (UNIT_DELAY, UNIT_DELAY)
    return "\n".join([
        TIMESCALE, "`celldefine",
        f"// {spec.name}: {spec.description}",
        f"module {spec.name} ({', '.join(spec.pins)});",
        f"  output {q};",
        f"  input {', '.join(spec.inputs)};",
        "  reg state, notifier;",
        f"  assign {q} = state;",
        f"  always @(posedge {clk}) state <= {d};",
        f"  always @({clk}) if ({clk} === 1'bx && state !== {d}) state <= 1'bx;",
        "  always @(notifier) state <= 1'bx;",
        "  specify",
        f"    (posedge {clk} => ({q} +: {d})) = ({rise}, {fall});",
        f"    $setuphold(posedge {clk}, {d}, 0, 0, notifier);",
        "  endspecify",
        "endmodule", "`endcelldefine"]) + "\n"


def library_verilog(specs: list[CellSpec], liberty: Path | None = None) -> str:
    head = ("// siloop standard cells: behavioural models (generated by siloop build; do not edit)\n"
            f"// Specify delays from {_source(liberty)} (unit delays, 1.0 ns, where it has none).\n\n")
    return head + "\n".join(verilog(s, liberty) for s in specs)
