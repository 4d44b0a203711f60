"""`siloop libcheck`: the committed Liberty files beside the independent bench, and the bench's
calibration on two kit cells beside the kit Liberty; writes build/reports/libcheck.md.

``ours(corners)`` measures lib/siloop_<corner>.lib (every arc of every cell); ``kit(corners)``
the kit cells of ``CALIBRATION`` against the kit's Liberty of the same corner and supply.
"""

from __future__ import annotations

import re
from pathlib import Path

from siloop.build import BUILD, LIB_DIR
from siloop.errors import SiloopError
from siloop.fsio import write_atomic

from . import liberty, report
from .bench import Measured, kit_gds, measure
from .setup import Conventions
from .spec import Duty

CALIBRATION = ("sg13g2_inv_1", "sg13g2_nand2_1")
# the calibration cells' specs, as the kit's cell names and its Verilog models state them
KIT_DUTIES = {"sg13g2_inv_1": Duty("sg13g2_inv_1", "combinational", ("A",), ("Y",), (("Y", "!A"),)),
              "sg13g2_nand2_1": Duty("sg13g2_nand2_1", "combinational", ("A", "B"), ("Y",), (("Y", "!(A & B)"),))}
CORNERS = ("typ", "slow")
FRESH = BUILD / "reports" / "libcheck.md"


def kit_liberty(corner: str, vdd: float) -> Path:
    """The kit's sg13g2_stdcell Liberty of ``corner`` at supply ``vdd`` (e.g. typ_1p20V_25C)."""
    from siloop.kit import kit_file
    folder = kit_file("libs.ref", "sg13g2_stdcell", "lib")
    tag = f"{vdd:.2f}".replace(".", "p") + "V"
    found = sorted(p for p in folder.glob(f"sg13g2_stdcell_{corner}_*.lib") if re.search(rf"_{tag}_", p.name))
    if len(found) != 1:
        raise SiloopError(f"libcheck: {len(found)} kit Liberty files for {corner} at {vdd:g} V in {folder}")
    return found[0]


def ours(corners=CORNERS, cells: list[str] | None = None, jobs: int | None = None,
         quiet: bool = False, lib_dir: Path = LIB_DIR) -> dict[str, Measured]:
    from siloop.build import build
    from .spice import MOS
    for c in corners:
        if c not in MOS:
            raise SiloopError(f"libcheck: unknown corner {c!r}; known corners: {', '.join(MOS)}")
        if not (Path(lib_dir) / f"siloop_{c}.lib").is_file():
            raise SiloopError(f"libcheck: Liberty file not found: {Path(lib_dir) / f'siloop_{c}.lib'}")
    build("all", quiet=True)
    return {c: measure(Path(lib_dir) / f"siloop_{c}.lib", c, cells, jobs=jobs, quiet=quiet) for c in corners}


def kit(corners=CORNERS, cells=CALIBRATION, ours_dir: Path = LIB_DIR, jobs: int | None = None,
        quiet: bool = False) -> dict[str, Measured]:
    out = {}
    for c in corners:
        vdd = Conventions.read(liberty.parse((Path(ours_dir) / f"siloop_{c}.lib").read_text())).vdd
        out[c] = measure(kit_liberty(c, vdd), c, list(cells), duties=KIT_DUTIES, gds_of=kit_gds, jobs=jobs, quiet=quiet)
    return out


def write(our: dict[str, Measured], kits: dict[str, Measured] | None, path: Path = FRESH) -> tuple[Path, int]:
    """The report of both; (its path, the number of our failing entries)."""
    judged = {c: (m, m.judge()) for c, m in our.items()}
    kj = {c: (m, m.judge()) for c, m in (kits or {}).items()}
    write_atomic(path, report.markdown(judged, kj))
    return Path(path), sum(not r.ok for _, rows in judged.values() for r in rows)
