"""The Magic RC extraction of a cell, prepared for ngspice, as the strike campaigns read it.

The extraction is the one `siloop lib` characterises (charlib/netlist.rc_netlist: Magic with R and
C, made ready by verify/simnet.py, cached by input hash). ``probe_subckt``
renames the subcircuit and brings internal nodes out as extra ports, so that many copies of a
cell can each be struck at their own node in one ngspice run.
"""

from __future__ import annotations

import hashlib
import re
from dataclasses import dataclass

from ..build import BUILD
from ..errors import SiloopError
from ..verify.simnet import subckt_ports
from .cellsrc import CellInfo

STRIKE_DIR = BUILD / "strike"


@dataclass(frozen=True)
class Extracted:
    cell: str
    text: str               # the prepared netlist (one .subckt)
    ports: tuple[str, ...]  # Magic's port order
    digest: str             # hash of the prepared text


def extracted(info: CellInfo) -> Extracted:
    """The prepared RC netlist of ``info`` (extracting with Magic when its inputs changed)."""
    from ..charlib.netlist import rc_netlist
    done, _ = rc_netlist(info.gds(), info.name)
    text = done.read_text()
    ports = tuple(subckt_ports(text, info.name))
    missing = [p for p in info.inputs + info.outputs if p.lower() not in {x.lower() for x in ports}]
    if missing:
        raise SiloopError(f"{info.name}: extracted ports {list(ports)} lack pins {missing}")
    return Extracted(info.name, text, ports, hashlib.sha256(text.encode()).hexdigest()[:16])


def probe_subckt(ex: Extracted, new_name: str, nodes: tuple[str, ...]) -> str:
    """The subcircuit renamed ``new_name`` with ``nodes`` (internal node names) appended as ports."""
    known = node_names(ex.text)
    for n in nodes:
        if n.lower() not in known:
            raise SiloopError(f"{ex.cell}: no node {n!r} in the extracted netlist")
    pat = re.compile(rf"^\.subckt\s+{re.escape(ex.cell)}\b([^\n]*)$", re.I | re.M)
    text, n_sub = pat.subn(lambda m: f".subckt {new_name}{m.group(1)} {' '.join(nodes)}", ex.text, count=1)
    if n_sub != 1:
        raise SiloopError(f"extracted netlist has no .subckt {ex.cell}")
    return re.sub(r"^\.ends\b.*$", ".ends", text, flags=re.M | re.I)


def node_names(text: str) -> set[str]:
    """Every node name (lower case) on device, R and C lines of a prepared netlist."""
    names: set[str] = set()
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        c = tok[0][0].upper()
        if c == "X":
            names.update(t.lower() for t in tok[1:5])
        elif c in "RC":
            names.update(t.lower() for t in tok[1:3])
    return names
