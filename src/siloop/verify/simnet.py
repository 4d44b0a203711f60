"""An extracted netlist made ready for ngspice, the same bytes every run.

`prepare_netlist` joins continuation lines, adds ``pre_layout=0`` to every sg13_lv device (the
parasitics are extracted; the model's estimated fringe caps would count them twice), and puts the
parasitic capacitors in one canonical form. Magic writes the port-to-port coupling capacitors in
an order (and node order) that follows its hash tables, which follow the heap layout and so
change from run to run and clone to clone; a summed value can also differ in its sixth digit
(1.16483f against 1.16484f). The same circuit then gave other bytes, other cache keys and, through
the matrix order, numbers that differ in the sixth digit. Here every capacitor line has its two
nodes sorted, the lines are sorted by node pair and renumbered C0, C1 ..., and each value is
rounded to 4 significant digits (0.05 % at most, far below what extraction is accurate to).
"""

from __future__ import annotations

import re

from siloop.errors import SiloopError
from siloop.verify.rcmerge import CAP, farads, joined

def _canonical_caps(lines: list[str]) -> list[str]:
    """Capacitor lines of one subcircuit in canonical form; the other lines as they were, the
    capacitors taking the place of the first one."""
    caps, others, at = [], [], None
    for line in lines:
        m = CAP.match(line)
        if m:
            a, b = sorted((m[1], m[2]))
            caps.append((a, b, farads(m[3])))
            at = len(others) if at is None else at
        else:
            others.append(line)
    if not caps:
        return lines
    caps.sort()
    fixed = [f"C{k} {a} {b} {float(f'{v * 1e15:.4g}'):g}f" for k, (a, b, v) in enumerate(caps)]
    return others[:at] + fixed + others[at:]


def prepare_netlist(text: str) -> str:
    """Joined lines, ``pre_layout=0`` on every sg13_lv device, capacitors canonical (above)."""
    out, sub = [], []
    for line in joined(text):
        if re.match(r"^\s*X", line, re.I) and re.search(r"\ssg13_lv_(n|p)mos\s", line + " ") \
                and "pre_layout" not in line:
            line += " pre_layout=0"
        if re.match(r"^\.subckt\b", line, re.I):
            out += sub
            sub = [line]
        elif re.match(r"^\.ends\b", line, re.I):
            out += _canonical_caps(sub) + [line]
            sub = []
        else:
            sub.append(line)
    out += sub
    return "\n".join(out) + "\n"


def subckt_ports(text: str, cell: str) -> list[str]:
    """The port names on the ``.subckt <cell>`` line of a netlist."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b([^\n]*)", text, re.I | re.M)
    if not m:
        raise SiloopError(f"extracted netlist has no .subckt {cell}")
    return m.group(1).split()
