"""Which catalogue cells the routed block holds, read from the flow's routed files.

The mission's contract: OpenROAD places and routes a block that uses every cell.  A cell with a
signal pin must be an instance of the routed netlist (6_final.v, the one LVS and the simulation
read) and a component of the routed DEF; a cell without one (fill, decap) only of the DEF, as
OpenROAD's write_verilog leaves physical-only cells out.  The plan is the catalogue, never the
netlist the block was built from.
"""

from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import SiloopError

# master, instance name (plain or escaped), then only named connections .pin(net)
_INSTANCE = re.compile(r"(\w+)\s+(\\\S+|\w+)\s*\(((?:\s*\.\w+\s*\([^();]*\)\s*,?)*)\s*\)", re.S)
_KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1"}


def verilog_masters(text: str, where: str = "netlist") -> Counter:
    """Instance count by master in a structural Verilog netlist of one module."""
    body = re.search(r"^\s*module\s+\w+.*?;(.*?)^\s*endmodule\b", text, re.S | re.M)
    if not body:
        raise SiloopError(f"{where}: no module ... endmodule")
    out: Counter = Counter()
    for stmt in body[1].split(";"):
        stmt = re.sub(r"//[^\n]*", "", stmt).strip()
        if not stmt:
            continue
        m = _INSTANCE.fullmatch(stmt)
        if m and m[1] not in _KEYWORDS:
            out[m[1]] += 1
        elif stmt.split()[0] not in _KEYWORDS:
            raise SiloopError(f"{where}: a statement that is neither a declaration nor an instance: {stmt[:60]!r}")
    if not out:
        raise SiloopError(f"{where}: no instance")
    return out


def def_masters(text: str, where: str = "DEF") -> Counter:
    """Component count by master in a DEF's COMPONENTS section."""
    m = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not m:
        raise SiloopError(f"{where}: no COMPONENTS section")
    masters = re.findall(r"^\s*-\s+\S+\s+(\S+)", m[2], re.M)
    if len(masters) != int(m[1]):
        raise SiloopError(f"{where}: COMPONENTS says {m[1]}, {len(masters)} read")
    return Counter(masters)


@dataclass
class Coverage:
    cells: list[str]                          # the catalogue, in its order
    in_verilog: Counter
    in_def: Counter
    missing: dict[str, str] = field(default_factory=dict)   # cell -> where it is missing

    @property
    def complete(self) -> bool:
        return bool(self.cells) and not self.missing

    @property
    def placed(self) -> int:
        return len(self.cells) - len(self.missing)

    def line(self) -> str:
        text = f"{self.placed} of {len(self.cells)}"
        if self.missing:
            text += "; missing: " + ", ".join(f"{c} ({w})" for c, w in self.missing.items())
        return text


def check(verilog_text: str, def_text: str, specs: dict) -> Coverage:
    """Every cell of `specs` (name -> CellSpec) in the routed files, as the module says."""
    v, d = verilog_masters(verilog_text, "6_final.v"), def_masters(def_text, "6_final.def")
    cov = Coverage(list(specs), v, d)
    for name, spec in specs.items():
        signal = bool(spec.inputs or spec.outputs)
        where = [f for f, there in (("6_final.v", not signal or v[name] > 0), ("6_final.def", d[name] > 0))
                 if not there]
        if where:
            cov.missing[name] = "not in " + " nor ".join(where)
    return cov


def routed(results: Path, specs: dict) -> Coverage:
    """`check` on the flow's results folder (6_final.v and 6_final.def)."""
    files = [results / "6_final.v", results / "6_final.def"]
    for f in files:
        if not f.is_file():
            raise SiloopError(f"{f} missing: the routed block cannot be read")
    return check(files[0].read_text(), files[1].read_text(), specs)
