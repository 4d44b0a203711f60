"""`siloop lib --corner typ,slow,fast [CELL ...]`: characterise our cells, write lib/siloop_<corner>.lib.

Every requested cell x corner is characterised first (in parallel, cached); only when all of
them succeeded are the Liberty files written, each atomically, so a failure leaves no partial
.lib behind.
"""

from __future__ import annotations

from pathlib import Path

from siloop import cells as cellmod
from siloop.build import LIB_DIR, build
from siloop.fsio import write_atomic
from siloop.errors import SiloopError
from siloop.lib import liberty_writer
from siloop.lib.merge import merge
from siloop.lib.characterise import Task, characterise
from siloop.lib.corners import Corner, parse_corners
from siloop.lib.ours import CONSTRAINT_SLEWS, from_spec, grid_for
from siloop.lib.thresholds import from_kit


def lib_path(corner: Corner) -> Path:
    return LIB_DIR / f"siloop_{corner.name}.lib"


def tasks_for(names: list[str], corners: list[Corner]) -> list[Task]:
    thr = from_kit()
    models = [from_spec(cellmod.get(n)) for n in names]
    return [Task(m, c, thr, grid_for(m.name), CONSTRAINT_SLEWS) for c in corners for m in models]


def run(corner_text: str, cells: list[str] | None = None, jobs: int | None = None,
        quiet: bool = False, out_dir: Path | None = None, update: bool = False) -> list[Path]:
    """Characterise `cells` (default: all) and write one Liberty per corner; with `update` the
    cells replace their own groups in the existing files and every other cell stays (lib/merge.py)."""
    corners = parse_corners(corner_text)
    names = cells or list(cellmod.catalogue())
    for n in names:
        cellmod.get(n)                                  # unknown cell: lists the known ones
    build("all", jobs=jobs, quiet=True)
    tasks = tasks_for(names, corners)
    recs = characterise(tasks, jobs=jobs, quiet=quiet)
    thr = from_kit()
    written = []
    for c in corners:
        text = liberty_writer.library(c, thr, [recs[(n, c.name)] for n in names])
        path = (out_dir or LIB_DIR) / f"siloop_{c.name}.lib"
        if update:
            if not path.is_file():
                raise SiloopError(f"--update: {path} does not exist yet; characterise every cell first")
            text = merge(path.read_text(), text, list(cellmod.catalogue()))
        written.append(write_atomic(path, text))
    if out_dir is None and any(c.name == "typ" for c in corners):
        refresh_verilog()
    return written


def refresh_verilog() -> None:
    """Rewrite the Verilog views (per cell and lib/siloop.v): their specify delays come from the typ Liberty."""
    from siloop.build import cell_dir, write_library
    from siloop.views.verilog import verilog
    for spec in cellmod.catalogue().values():
        d = cell_dir(spec.name)
        if (d / f"{spec.name}.v").is_file():
            write_atomic(d / f"{spec.name}.v", verilog(spec))
    write_library()
