"""One SPEF per timing corner: OpenRCX on the routed block with that corner's kit rules.

The flow writes one 6_final.spef (with the platform's RCX_RULES, the nominal rules); each corner
of `corners.CORNERS` is timed on its own extraction instead, made here from 6_final.odb with the
commands of the flow's own final report (define_process_corner, extract_parasitics, write_spef).
"""

from __future__ import annotations

import re
from pathlib import Path

from ..errors import SiloopError
from ..fsio import write_atomic
from ..kit import run_tool
from .corners import Corner

SCRIPT = """read_db {odb}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
exit
"""


def extract(odb: Path, corner: Corner, work: Path) -> Path:
    """work/<corner>.spef from `odb` with the corner's rules; a run without nets fails."""
    work.mkdir(parents=True, exist_ok=True)
    spef = work / f"{corner.key}.spef"
    tmp = work / f"{corner.key}.tmp.spef"
    tcl = work / f"rcx_{corner.key}.tcl"
    write_atomic(tcl, SCRIPT.format(odb=odb, rules=corner.rules_path(), spef=tmp))
    log = work / f"rcx_{corner.key}.log"
    proc = run_tool(["openroad", "-no_init", "-exit", str(tcl)], cwd=work, log=log)
    if proc.returncode != 0 or not tmp.is_file() or not re.search(r"^\*D_NET ", tmp.read_text(), re.M):
        raise SiloopError(f"OpenRCX at {corner.key} ({corner.rcx_rules}) wrote no parasitics (log: {log})")
    tmp.replace(spef)
    return spef

