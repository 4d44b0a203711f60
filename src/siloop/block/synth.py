"""Synthesis check of the structural block netlist with Yosys and our Liberty.

The netlist is already in our cells, so synthesis is a check: every instance must be a cell of
our Liberty (`hierarchy -check` with the Liberty read as the only library) and `stat -liberty`
gives the cell area the Liberty assigns.
"""

from __future__ import annotations

import re
from pathlib import Path

from ..errors import SiloopError
from ..kit import run_tool


def check(netlist: Path, lib: Path, work: Path) -> float:
    """Cell area (um^2) by our Liberty; SiloopError if an instance is not one of its cells."""
    script = (f"read_liberty -lib {lib}; read_verilog {netlist}; hierarchy -check -top divbank; "
              f"stat -liberty {lib}")
    log = work / "yosys.log"
    proc = run_tool(["yosys", "-q", "-p", script, "-l", str(log)], cwd=work, log=work / "yosys.out")
    text = log.read_text() if log.is_file() else proc.stdout
    if proc.returncode != 0:
        err = re.search(r"ERROR: (.*)", text)
        raise SiloopError(f"yosys check of the block failed: {err[1] if err else proc.returncode}")
    m = re.search(r"Chip area for (?:top )?module '\\?divbank':\s*([\d.]+)", text)
    if not m:
        raise SiloopError(f"yosys stat gave no chip area (log: {log})")
    return float(m[1])
