"""The Verilog specify delays held to the Liberty they are taken from, by a reading that shares
no code with the writer: `siloop.views.specify` reads the Liberty with liberty-parser and
`siloop.views.verilog` chooses the paths from each function's identifiers; here the Liberty is
read with the Liberty bench's own reader (`siloop.verify.libcheck.liberty`) and each cell's paths
are planned from its CellSpec by the bench's planner (`siloop.verify.libcheck.spec`: an input is
on a path when the output follows it in some state), never from either file.

The rule held is the README's (Views): a path's (rise, fall), in ns, is the greatest cell_rise
and the greatest cell_fall over the arc's delay timing groups (combinational, rising_edge,
three_state_enable, three_state_disable), each at its tables' second index_1 and second index_2
point, in ns (the Liberty's values times its time_unit: 1, 10 or 100 of ps or ns, 1ns when it
states none; any other is unreadable here). A group's related_pin may list several pins and a pin
group may name several: the group is an arc of each pair. The Verilog writes 3 decimals, so a
written value may stand at most 0.0005 ns from the Liberty's. A flip-flop's clock path is
written `(posedge CLK => (Q +: D))`.

Every term is judged on every cell: each planned path is in the module and in the Liberty, no
other path is in either, each written rise and fall is the Liberty's greatest. A line of a
specify block that is neither a path nor a timing check is a problem, never read past.
"""

from __future__ import annotations

import re

from siloop.verify.libcheck import liberty as libread

DELAY_TYPES = {"combinational", "rising_edge", "three_state_enable", "three_state_disable"}
EDGES = {"rising_edge": "posedge"}
POINT = 1                                   # the second index_1 and the second index_2 entry
WRITTEN = 0.0005 + 1e-9                     # half the last written digit
UNITS_NS = {f"{n}{u}": n * per for n in (1, 10, 100) for u, per in (("ps", 0.001), ("ns", 1.0))}

_MODULE = re.compile(r"^module (\w+) \(.*?^endmodule", re.S | re.M)
_SPECIFY = re.compile(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", re.S | re.M)
_PATH = re.compile(r"\((\w+) => (\w+)\) = \(([-\d.]+), ([-\d.]+)\);")
_EDGE_PATH = re.compile(r"\((posedge|negedge) (\w+) => \((\w+) [+-]?: (\w+)\)\) = \(([-\d.]+), ([-\d.]+)\);")
_CHECK = re.compile(r"\$(setuphold|setup|hold|width|period|recrem)\(.*\);")


def liberty_groups(text: str) -> dict[str, dict[tuple[str, str], list[tuple[str, float, float]]]]:
    """{cell: {(related pin, pin): [(timing_type, cell_rise, cell_fall) at the point, one per
    delay group, in file order]}}. A delay group without both tables, or with a table too small
    for the point, raises (the bench reader's SiloopError or ValueError)."""
    out: dict[str, dict[tuple[str, str], list[tuple[str, float, float]]]] = {}
    top = libread.parse(text)
    unit = top.value("time_unit", "1ns")
    if unit not in UNITS_NS:
        raise ValueError(f"time_unit {unit!r} is not one of {sorted(UNITS_NS)}")
    for cell in top.sub("cell"):
        if cell.name in out:
            raise ValueError(f"cell {cell.name} stated twice")
        arcs = out.setdefault(cell.name, {})
        for pin in cell.sub("pin"):
            for t in pin.sub("timing"):
                ttype = t.value("timing_type", "combinational")
                if ttype not in DELAY_TYPES:
                    continue
                vals = []
                for kind in ("cell_rise", "cell_fall"):
                    i1, i2, rows = libread.table(t.one(kind))
                    if len(i1) <= POINT or len(i2) <= POINT:
                        raise ValueError(f"{cell.name} {pin.name} {kind}: a {len(i1)} x {len(i2)} table has no "
                                         f"second slew and second load point")
                    vals.append(rows[POINT][POINT] * UNITS_NS[unit])
                for related in (t.value("related_pin") or "").split():
                    for name in pin.args:
                        arcs.setdefault((related, name), []).append((ttype, *vals))
    return out


def greatest(groups: list[tuple[str, float, float]]) -> tuple[float, float]:
    """(the greatest rise, the greatest fall) over an arc's groups."""
    return max(g[1] for g in groups), max(g[2] for g in groups)


def specify_paths(text: str) -> dict[str, dict[tuple[str, str], tuple[str, float, float]]]:
    """{module: {(input, output): (edge or "", rise, fall)}} of a Verilog text's specify blocks;
    a line there that is neither a path nor a timing check raises ValueError naming it."""
    out: dict[str, dict[tuple[str, str], tuple[str, float, float]]] = {}
    for m in _MODULE.finditer(text):
        paths = out.setdefault(m.group(1), {})
        for block in _SPECIFY.findall(m.group(0)):
            for line in filter(None, (ln.strip() for ln in block.splitlines())):
                if (p := _PATH.fullmatch(line)):
                    key, val = (p.group(1), p.group(2)), ("", float(p.group(3)), float(p.group(4)))
                elif (p := _EDGE_PATH.fullmatch(line)):
                    key, val = (p.group(2), p.group(3)), (p.group(1), float(p.group(5)), float(p.group(6)))
                elif _CHECK.fullmatch(line):
                    continue
                else:
                    raise ValueError(f"{m.group(1)}: unparsed specify line {line!r}")
                if key in paths:
                    raise ValueError(f"{m.group(1)}: path {key[0]} => {key[1]} written twice")
                paths[key] = val
    return out


def planned(duties: dict) -> dict[str, dict[tuple[str, str], str]]:
    """{cell: {(input, output): the edge its path is written with ("" for a level path)}} from the
    bench's duties: one path per delay arc the spec implies."""
    return {name: {(rel, pin): EDGES.get(ttype, "") for pin, rel, ttype in d.arcs() if ttype in DELAY_TYPES}
            for name, d in duties.items()}


def judge(verilog_text: str, liberty_text: str, duties: dict) -> list[str]:
    """Every disagreement between the specify blocks, the Liberty and the plan, one line each."""
    problems: list[str] = []
    try:
        written, lib = specify_paths(verilog_text), liberty_groups(liberty_text)
    except Exception as e:                  # an unreadable input is a failed judgement
        return [f"unreadable: {e}"]
    for cell, plan in planned(duties).items():
        if cell not in written:
            problems.append(f"{cell}: no module")
            continue
        have, groups = written[cell], lib.get(cell, {})
        for key in sorted(set(plan) | set(have) | set(groups)):
            path = f"{cell} ({key[0]} => {key[1]})"
            if key not in plan:
                problems.append(f"{path}: not a path of the spec ({'Verilog' if key in have else 'Liberty'})")
                continue
            if key not in groups:
                problems.append(f"{path}: no delay group in the Liberty")
                continue
            if key not in have:
                problems.append(f"{path}: not in the specify block")
                continue
            edge, rise, fall = have[key]
            if edge != plan[key]:
                problems.append(f"{path}: written with edge {edge or 'none'!r}, the spec's is {plan[key] or 'none'!r}")
            for side, got, want in zip(("rise", "fall"), (rise, fall), greatest(groups[key])):
                if abs(got - want) > WRITTEN:
                    problems.append(f"{path} {side}: written {got:.3f}, the Liberty's greatest over "
                                    f"{len(groups[key])} group(s) is {want:.4f}")
    return problems
