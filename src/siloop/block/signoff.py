"""Sign-off of the routed block with the kit's own scripts: fill, DRC with density, LVS.

Fill: the kit's filler.py fills only inside an EdgeSeal (39/0) frame, so a frame is drawn round
the die for it and taken out again afterwards (the block has no seal ring; a chip adds its own).
The die outline goes on prBoundary (189/0), which the kit's density deck takes as the chip area
(without it, the union of the cells' own outlines, the rows, would be taken).
DRC: run_drc.py with density and antenna on, nothing disabled.  LVS: run_lvs.py --run_mode=deep
of the final GDS against the CDL written from the routed netlist with our cells' CDL.
"""

from __future__ import annotations

import shutil
from pathlib import Path

import gdstk

from ..errors import SiloopError
from ..kit import kit_file, run_tool, tool_env
from ..verify.drc import DrcResult, run_drc
from ..verify.lvs import LvsResult, run_lvs

EDGESEAL = (39, 0)
PRBOUNDARY = (189, 0)  # the block outline (the kit decks take chip area for density from it)
FRAME_W = 2.0          # um, the temporary EdgeSeal frame round the die


def _frame(gds_in: Path, gds_out: Path, top: str, add: bool) -> None:
    lib = gdstk.read_gds(str(gds_in))
    cell = next((c for c in lib.cells if c.name == top), None)
    if cell is None:
        raise SiloopError(f"{gds_in}: no cell {top}")
    if add:
        (x0, y0), (x1, y1) = cell.bounding_box()
        outer = gdstk.rectangle((x0 - FRAME_W, y0 - FRAME_W), (x1 + FRAME_W, y1 + FRAME_W))
        inner = gdstk.rectangle((x0, y0), (x1, y1))
        for poly in gdstk.boolean(outer, inner, "not", layer=EDGESEAL[0], datatype=EDGESEAL[1]):
            cell.add(poly)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=PRBOUNDARY[0], datatype=PRBOUNDARY[1]))
    else:
        cell.filter([EDGESEAL], remove=True)
    lib.write_gds(str(gds_out))


def fill(gds: Path, top: str, work: Path) -> Path:
    """Kit filler (Activ/GatPoly, Metal1-5, TopMetal) inside a temporary EdgeSeal frame."""
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    framed, filled, out = work / "framed.gds", work / "filled_framed.gds", work / f"{top}_filled.gds"
    _frame(gds, framed, top, add=True)
    script = kit_file("libs.tech", "klayout", "tech", "scripts", "filler.py")
    proc = run_tool(["klayout", "-n", "sg13g2", "-zz", "-r", str(script),
                     "-rd", f"output_file={filled}", str(framed)], cwd=work, log=work / "filler.log")
    if proc.returncode != 0 or not filled.is_file():
        raise SiloopError(f"kit filler failed (exit {proc.returncode}; log: {work / 'filler.log'})")
    _frame(filled, out, top, add=False)
    return out


def drc(gds: Path, top: str, work: Path, threads: int = 3) -> DrcResult:
    """Kit DRC with density and antenna rules on the filled block (in a fresh folder): one
    KLayout run per deck (the main tables, antenna, density, the extra deck), ``threads`` each.
    Not ``--mp``: that runs each of the main deck's ~38 tables as a KLayout of its own, each
    reading the filled block again (on 2 cores, 2026-12-21: 240 CPU-s against 78, the same
    rules and the same clean report)."""
    if work.exists():
        shutil.rmtree(work)
    return run_drc(gds, top, work, density=True, extra_args=["--antenna", f"--density_thr={threads}"])


def lvs(gds: Path, cdl: Path, top: str, work: Path) -> LvsResult:
    """Kit LVS (deep mode) of the final GDS against the block CDL."""
    return run_lvs(gds, cdl, top, work, extra_args=["--run_mode=deep"])


__all__ = ["fill", "drc", "lvs", "tool_env"]
