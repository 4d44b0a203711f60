"""The block CDL for LVS: OpenROAD's write_cdl of the routed database, with our cells' subcircuits.

Every placed instance is written, fillers and decaps too (`-include_fillers`): a decap is LEF
CLASS CORE SPACER like a fill cell, and its devices are in the layout, so LVS must see it."""

from __future__ import annotations

from pathlib import Path

from ..errors import SiloopError
from ..fsio import write_atomic
from ..kit import run_tool


def write_block_cdl(odb: Path, cells_cdl: Path, out: Path) -> Path:
    """out = lib/siloop.cdl (our subcircuits) + the top-level subcircuit from `odb`."""
    out = out.resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    top = out.with_suffix(".top.cdl")
    script = out.with_suffix(".tcl")
    script.write_text(f"read_db {odb.resolve()}\n"
                      f"write_cdl -include_fillers -masters {cells_cdl.resolve()} {top}\nexit\n")
    proc = run_tool(["openroad", "-no_init", "-exit", str(script)], cwd=out.parent,
                    log=out.with_suffix(".log"))
    if proc.returncode != 0 or not top.is_file():
        raise SiloopError(f"write_cdl failed (exit {proc.returncode}; log: {out.with_suffix('.log')})")
    text = top.read_text()
    if "_unconnected_" in text:
        raise SiloopError(f"{top}: a cell pin is unconnected in the routed netlist")
    return write_atomic(out, cells_cdl.read_text() + "\n" + text)
