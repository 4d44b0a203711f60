"""The demo block's timing corners: which Liberty, which OpenRCX rules and which check each one judges.

One row per corner, as the spec's table "Demo block constraints and corners" pairs them: the
Liberty corner (lib/siloop_<key>.lib, whose library name ends in the PVT), the kit's OpenRCX rules
file (read where it lies, in $PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx/) and the check
judged there (setup at slow, hold at fast; typ is reported, not judged).  Every corner's setup and
hold slack is reported; only the judged one decides the run.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import SiloopError
from ..kit import kit_file

RCX_DIR = ("libs.tech", "librelane", "openrcx")


@dataclass(frozen=True)
class Corner:
    key: str            # Liberty corner: siloop_<key>.lib
    pvt: str            # the corner's name in the spec and in the Liberty's library name
    rcx_rules: str      # OpenRCX rules file of the kit, in RCX_DIR
    judged: str         # "setup", "hold" or "" (reported only)

    def rules_path(self) -> Path:
        return kit_file(*RCX_DIR, self.rcx_rules)


CORNERS = (
    Corner("typ", "typ_1p20V_25C", "IHP_rcx_patterns.rules", ""),
    Corner("slow", "slow_1p08V_125C", "ihp-sg13g2.max.magic.rules", "setup"),
    Corner("fast", "fast_1p32V_m40C", "ihp-sg13g2.min.magic.rules", "hold"),
)
NOMINAL = CORNERS[0]        # the flow's own RCX_RULES (its 6_final.spef and reports)


def library_name(lib: Path) -> str:
    m = re.search(r"^\s*library\s*\(\s*\"?([\w.]+)\"?\s*\)", lib.read_text(), re.M)
    if not m:
        raise SiloopError(f"{lib}: no library name")
    return m[1]


def check_liberty(corner: Corner, lib: Path) -> None:
    """A corner's Liberty must be characterised at that corner: its library name ends in the PVT."""
    name = library_name(lib)
    if not name.endswith("_" + corner.pvt):
        raise SiloopError(f"{lib}: library {name} is not the {corner.pvt} corner the block's {corner.key} row needs")
