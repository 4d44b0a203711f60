"""The storage of each cell read from its transistor netlist (lib/siloop.cdl), and whether any cell
holds its state more than once (redundancy).

The reading needs no simulation and nothing of the cell but its devices:

- channel-connected components: the signal nets joined by a transistor's source and drain (the
  rails, the subcircuit's `B` ports in its `*.PININFO`, split them);
- a net drives a component when it is the gate of one of its transistors; the net graph has an
  edge from each gate net to every net of the component it drives;
- a storage loop is a strongly connected part of that graph (a cycle of gates: a bistable), its
  nets the nets on the cycle. A static latch is one loop of two nets (the two storage nodes).
- parallel branches: a branch is one device or a series stack of devices (joined through nets
  that only they touch and that drive no gate); two branches of one model with the same gates
  between the same two nets are in parallel (fingers, drive, not a second copy of any node).

What the cell's function needs is planned from its spec, never from the netlist: a sequential
cell with a clock (an edge-triggered flip-flop) needs two latches, a master and a slave; the
kinds that hold nothing (logic, tristate, tie, fill, decap) none; a cell of any other kind is an
error (no plan). A cell holds its state redundantly when

- it needs storage and has more loops than those latches (a duplicated latch: a triple-redundant
  flip-flop has six loops, tests/cases/storage/tmr_dff.cdl), or
- a net of a loop is gated by two or more other nets of that loop (interlocked storage, restored
  from two places: each node of a DICE latch has its pull-up gated by one neighbour and its
  pull-down by the other, tests/cases/storage/dice_dff.cdl). A plain latch's node is gated by its
  one partner; a loop of four inverting stages (each node gated by one) is one bistable, not
  redundant.

A loop in a cell whose function needs none is not read as redundancy: it is storage the spec does
not name, which the comparison of the loops with the spec's storage pairs (the pairs our hardening
deck measures, STOR) reports.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import networkx as nx

from siloop.errors import SiloopError


@dataclass(frozen=True)
class Mos:
    name: str
    d: str
    g: str
    s: str
    model: str


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    rails: tuple[str, ...]
    devices: tuple[Mos, ...]


def _lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        elif line:
            out.append(line)
    return out


def read_cdl(text: str, where: str = "CDL") -> dict[str, Subckt]:
    """{cell: Subckt} of every subcircuit; an unparsed line or an unclosed subcircuit is an error."""
    cells: dict[str, Subckt] = {}
    cur = None
    for line in _lines(text):
        word = line.split()[0].upper()
        if word == ".SUBCKT":
            parts = line.split()
            if len(parts) < 2:
                raise SiloopError(f"{where}: unparsed line {line!r}")
            if cur is not None:
                raise SiloopError(f"{where}: .SUBCKT {parts[1]} inside {cur['name']}")
            cur = {"name": parts[1], "ports": tuple(parts[2:]), "rails": None, "devices": []}
        elif cur is None:
            if not line.startswith("*"):
                raise SiloopError(f"{where}: unparsed line outside a subcircuit {line!r}")
        elif word == "*.PININFO":
            pins = [p.rsplit(":", 1) for p in line.split()[1:]]
            if any(len(p) != 2 for p in pins):
                raise SiloopError(f"{where}: {cur['name']}: unparsed line {line!r}")
            cur["rails"] = tuple(n for n, d in pins if d.upper() == "B")
        elif word == ".ENDS":
            if not cur["rails"]:
                raise SiloopError(f"{where}: {cur['name']}: no *.PININFO naming its rails (B pins)")
            cells[cur["name"]] = Subckt(cur["name"], cur["ports"], cur["rails"], tuple(cur["devices"]))
            cur = None
        elif word.startswith("M"):
            parts = line.split()
            if len(parts) < 6 or "=" in "".join(parts[:6]):
                raise SiloopError(f"{where}: {cur['name']}: unparsed device {line!r}")
            cur["devices"].append(Mos(parts[0], parts[1], parts[2], parts[3], parts[5]))
        elif not line.startswith("*"):
            raise SiloopError(f"{where}: {cur['name']}: unparsed line {line!r}")
    if cur is not None:
        raise SiloopError(f"{where}: {cur['name']} has no .ENDS")
    return cells


def components(sub: Subckt) -> list[frozenset[str]]:
    """The channel-connected components: signal nets joined through sources and drains."""
    g = nx.Graph()
    for m in sub.devices:
        ends = [n for n in (m.d, m.s) if n not in sub.rails]
        g.add_nodes_from(ends)
        if len(ends) == 2:
            g.add_edge(*ends)
    return [frozenset(c) for c in nx.connected_components(g)]


def net_graph(sub: Subckt) -> nx.DiGraph:
    """An edge from each gate net to every net of the channel-connected component it gates."""
    where = {n: c for c in components(sub) for n in c}
    g = nx.DiGraph()
    for m in sub.devices:
        if m.g in sub.rails:
            continue
        for n in (m.d, m.s):
            if n in where:
                g.add_edges_from((m.g, k) for k in where[n])
    return g


def loops(sub: Subckt) -> list[tuple[str, ...]]:
    """The storage loops of a cell: each the sorted nets of one cycle of gates, in sorted order."""
    g = net_graph(sub)
    # a net alone on its cycle is a gate tied to its own channel (a tie cell's diode), no bistable
    out = [tuple(sorted(c)) for c in nx.strongly_connected_components(g) if len(c) > 1]
    return sorted(out)


def interlocked(sub: Subckt) -> list[str]:
    """The loop nets gated by two or more other nets of their own loop, sorted."""
    g = net_graph(sub)
    out = []
    for lp in loops(sub):
        members = set(lp)
        out += [n for n in lp if len((set(g.predecessors(n)) & members) - {n}) >= 2]
    return sorted(out)


def parallel_groups(sub: Subckt) -> list[tuple[str, ...]]:
    """Groups of two or more branches in parallel, each branch named by its devices ("MN1+MN2")."""
    touches: dict[str, list[int]] = {}
    for i, m in enumerate(sub.devices):
        for n in (m.d, m.s):
            touches.setdefault(n, []).append(i)
    gates = {m.g for m in sub.devices}
    inner = {n for n, at in touches.items()
             if len(at) == 2 and at[0] != at[1] and n not in gates and n not in sub.ports}
    g = nx.Graph()
    g.add_nodes_from(range(len(sub.devices)))
    g.add_edges_from(tuple(touches[n]) for n in inner)
    groups: dict[tuple, list[str]] = {}
    for branch in nx.connected_components(g):
        devs = [sub.devices[i] for i in sorted(branch)]
        ends = frozenset(n for m in devs for n in (m.d, m.s) if n not in inner)
        key = (frozenset(m.model for m in devs), tuple(sorted(m.g for m in devs)), ends)
        groups.setdefault(key, []).append("+".join(m.name for m in devs))
    return sorted(tuple(v) for v in groups.values() if len(v) > 1)


NO_STORAGE = ("logic", "tristate", "tie", "fill", "decap")


def latches_needed(spec) -> int:
    """The latches the cell's function needs, from its spec: an edge-triggered flip-flop (a
    sequential cell with a clock) two, the kinds in NO_STORAGE none; any other kind is an error."""
    if spec.kind == "seq" and spec.clock:
        return 2
    if spec.kind in NO_STORAGE:
        return 0
    raise SiloopError(f"{spec.name}: no storage plan for a cell of kind {spec.kind!r}"
                      + (" without a clock" if spec.kind == "seq" else ""))


@dataclass(frozen=True)
class Storage:
    cell: str
    devices: int
    loops: tuple[tuple[str, ...], ...]
    needed: int                             # latches the function needs (from the spec)
    interlocked: tuple[str, ...]            # loop nets gated by two or more nets of their loop
    named: tuple[tuple[str, ...], ...]      # the spec's storage pairs, each sorted
    parallel: tuple[tuple[str, ...], ...]   # groups of parallel branches (drive)

    @property
    def redundant(self) -> bool:
        """A latch more than the function needs, or a loop net restored from two places."""
        return len(self.loops) > self.needed > 0 or bool(self.interlocked)

    @property
    def pairs_agree(self) -> bool:
        """The loops are exactly the storage pairs the spec names (those the deck measures)."""
        return sorted(self.loops) == sorted(self.named)


def storage(sub: Subckt, spec) -> Storage:
    return Storage(sub.name, len(sub.devices), tuple(loops(sub)), latches_needed(spec), tuple(interlocked(sub)),
                   tuple(sorted(tuple(sorted(p)) for p in spec.storage)), tuple(parallel_groups(sub)))


def library(cdl: Path, specs: dict) -> dict[str, Storage]:
    """{cell: Storage} for every cell of the catalogue `specs`, read from the CDL file `cdl`; a cell
    missing from the file is an error."""
    try:
        subs = read_cdl(cdl.read_text(), str(cdl))
    except FileNotFoundError:
        raise SiloopError(f"{cdl} is missing") from None
    missing = sorted(set(specs) - set(subs))
    if missing:
        raise SiloopError(f"{cdl}: no subcircuit for {', '.join(missing)}")
    return {name: storage(subs[name], specs[name]) for name in specs}
