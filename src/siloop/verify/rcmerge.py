"""An R+C netlist whose capacitors are counted once: Magic's resistor network, Magic's C-only
capacitors.

Magic 8.3.629's ``extresist`` (``ext2spice extresist on``) moves every coupling capacitor of a
net to ground on both of its nets, and ``ext2spice`` still writes the coupling capacitor where
a net keeps its name (a port); couplings to an internal net, whose name it replaces by
``net.n0``, ``net.t0`` ..., are dropped instead (RTimothyEdwards/magic issue 550 names the
mechanism). Measured on sl_inv_1: the C-only extraction of the same ``.ext`` gives net A
0.669 fF in all (0.245 to ground, 0.168 to VDD, 0.256 to Y); the R+C netlist gives A 0.669 to
ground plus the same two couplings again, 1.092 fF, and Y 1.167 against 0.711. On sl_dff_1 the
ports gain 9-27 % while the internal nets lose up to 21 % (a_78_96: 3.21 against 4.04 fF) and
all their couplings to each other (CLK to a_214_280, 1.23 fF, became ground).

``merge`` keeps the R+C netlist's devices and resistors and replaces its capacitors by the
C-only netlist's, each written once: a capacitor to the substrate net is spread over the net's
resistor-network nodes in the proportions the R+C netlist gave them (Magic's own distribution
by area); a coupling capacitor joins the two nets' anchor nodes (the node with the net's own
name, else its node with the most capacitance to ground). Every net's total, and every pair's
coupling, is then the C-only extraction's exactly (up to the printed digits).
"""

from __future__ import annotations

import re
from collections import defaultdict

from siloop.errors import SiloopError

_SUB = re.compile(r"\.(?:t|n)\d+$")
CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(value: str) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", value.lower())
    if not m:
        raise SiloopError(f"extracted netlist: capacitor value {value!r} not understood")
    return float(m[1]) * _SI.get(m[2], 1.0)


def net_of(node: str) -> str:
    """The net a resistor-network node belongs to (``A.t1`` -> ``A``); C-only names of unnamed
    nets end in ``#`` (``a_78_96#``), their R+C nodes do not (``a_78_96.n0``)."""
    return _SUB.sub("", node).rstrip("#")


def substrate(ext_text: str) -> str:
    """The substrate net named by a Magic ``.ext`` file (``substrate "VSS" ...``)."""
    m = re.search(r'^substrate\s+"([^"]+)"', ext_text, re.M)
    if not m:
        raise SiloopError("Magic .ext file names no substrate net")
    return m[1]


def joined(text: str) -> list[str]:
    """The netlist's lines, continuation lines (``+ ...``) joined to the line before."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _caps(lines: list[str]) -> list[tuple[str, str, float]]:
    return [(m[1], m[2], farads(m[3])) for line in lines if (m := CAP.match(line))]


def _nodes(lines: list[str]) -> set[str]:
    """Every node the R+C netlist's devices, resistors and subcircuit line name."""
    out: set[str] = set()
    for line in lines:
        f = line.split()
        if not f:
            continue
        head = f[0].lower()
        if head == ".subckt":
            out.update(f[2:])
        elif head.startswith("r") and len(f) >= 4:
            out.update(f[1:3])
        elif head.startswith("x"):
            out.update(t for t in f[1:] if "=" not in t)
    return out


def merge(rc_text: str, c_text: str, sub: str) -> str:
    """The R+C netlist ``rc_text`` with its capacitors replaced by ``c_text``'s, once each."""
    rc, conly = joined(rc_text), joined(c_text)
    weight: dict[str, float] = defaultdict(float)       # node -> its capacitance to ground
    for a, b, v in _caps(rc):
        if net_of(a) == sub and net_of(b) != sub:
            weight[b] += v
        elif net_of(b) == sub and net_of(a) != sub:
            weight[a] += v
    members: dict[str, list[str]] = defaultdict(list)
    for n in sorted(_nodes(rc) | set(weight)):
        members[net_of(n)].append(n)
    if sub not in members:
        raise SiloopError(f"R+C netlist has no node of the substrate net {sub}")

    def anchor(net: str) -> str:
        if net not in members:
            raise SiloopError(f"C-only net {net!r} has no node in the R+C netlist")
        if net in members[net]:
            return net
        return max(members[net], key=lambda n: (weight.get(n, 0.0), n))

    placed: list[tuple[str, str, float]] = []
    for a, b, v in _caps(conly):
        na, nb = net_of(a), net_of(b)
        if na == nb:
            raise SiloopError(f"C-only netlist: capacitor between {a} and {b} of one net")
        if sub in (na, nb):
            net = nb if na == sub else na
            nodes = members.get(net) or [anchor(net)]
            total = sum(weight.get(n, 0.0) for n in nodes)
            if total <= 0:
                placed.append((anchor(net), sub, v))
                continue
            placed += [(n, sub, v * weight[n] / total) for n in nodes if weight.get(n, 0.0) > 0]
        else:
            placed.append((anchor(na), anchor(nb), v))
    if not any(re.match(r"^\.ends\b", line, re.I) for line in rc):
        raise SiloopError("R+C netlist has no .ends")
    out, at = [], None
    for line in rc:
        if CAP.match(line):
            at = len(out) if at is None else at
            continue
        if re.match(r"^\.ends\b", line, re.I) and at is None:
            at = len(out)
        out.append(line)
    caps = [f"C{k} {a} {b} {v * 1e15:.6g}f" for k, (a, b, v) in enumerate(placed)]
    return "\n".join(out[:at] + caps + out[at:]) + "\n"


def totals(text: str, sub: str) -> dict[tuple[str, str], float]:
    """{(net, net) sorted: capacitance (F)} of a netlist, nodes folded into their nets."""
    out: dict[tuple[str, str], float] = defaultdict(float)
    for a, b, v in _caps(joined(text)):
        pair = tuple(sorted((net_of(a), net_of(b))))
        out[pair] += v
    return dict(out)
