"""`siloop lib --corner typ,slow,fast [CELL ...]`: characterise our cells, write build/lib/siloop_<corner>.lib.

Every requested cell x corner is characterised first (in parallel, cached); only when all of
them succeeded are the Liberty files written, each atomically, so a failure leaves no partial
.lib behind. The committed lib/siloop_<corner>.lib are never written here: `siloop publish`
copies the built files over them (tests compare the two).
"""

from __future__ import annotations

from pathlib import Path

from siloop import cells as cellmod
from siloop.build import BUILD, LIB_DIR, build
from siloop.cores import pool_size
from siloop.fsio import write_atomic
from siloop.errors import SiloopError
from siloop.charlib import liberty_writer
from siloop.charlib.merge import merge
from siloop.charlib.characterise import Task, characterise
from siloop.charlib.corners import Corner, parse_corners
from siloop.charlib.ours import CONSTRAINT_SLEWS, from_spec, grid_for
from siloop.charlib.thresholds import from_kit


OUT_DIR = BUILD / "lib"


def lib_path(corner: Corner, where: Path = OUT_DIR) -> Path:
    return where / f"siloop_{corner.name}.lib"


def tasks_for(names: list[str], corners: list[Corner], jobs: int | None = None) -> list[Task]:
    """One task per cell and corner; the cells are extracted (Magic, cached) in parallel."""
    from concurrent.futures import ThreadPoolExecutor
    thr = from_kit()
    with ThreadPoolExecutor(max_workers=pool_size(jobs)) as ex:
        models = list(ex.map(lambda n: from_spec(cellmod.get(n)), names))
    return [Task(m, c, thr, grid_for(m.name), CONSTRAINT_SLEWS) for c in corners for m in models]


def current_keys(corners: list[Corner], jobs: int | None = None) -> dict[str, dict[str, str]]:
    """{corner: {cell: the input key of the cell as built now}} for the whole catalogue: what
    each group's provenance line must name (charlib/provenance.py)."""
    out: dict[str, dict[str, str]] = {}
    for t in tasks_for(list(cellmod.catalogue()), corners, jobs):
        out.setdefault(t.corner.name, {})[t.model.name] = t.key()
    return out


def head_for(corner: Corner) -> str:
    """The header the writer gives this corner's file (the catalogue's grids)."""
    g = grid_for(next(iter(cellmod.catalogue())))
    return liberty_writer.head_text(corner, from_kit(), g.slews, g.loads, CONSTRAINT_SLEWS)


def run(corner_text: str, cells: list[str] | None = None, jobs: int | None = None,
        quiet: bool = False, out_dir: Path | None = None, update: bool = False) -> list[Path]:
    """Characterise `cells` (default: all) and write one Liberty per corner into `out_dir`
    (build/lib); with `update` the cells replace their own groups in the committed
    lib/siloop_<corner>.lib and every other cell stays as committed (charlib/merge.py)."""
    corners = parse_corners(corner_text)
    names = cells or list(cellmod.catalogue())
    for n in names:
        cellmod.get(n)                                  # unknown cell: lists the known ones
    build("all", jobs=jobs, quiet=True)
    tasks = tasks_for(names, corners, jobs)
    recs = characterise(tasks, jobs=jobs, quiet=quiet)
    thr = from_kit()
    written = []
    for c in corners:
        text = liberty_writer.library(c, thr, [recs[(n, c.name)] for n in names])
        if update:
            base = lib_path(c, LIB_DIR)
            if not base.is_file():
                raise SiloopError(f"--update: {base} does not exist yet; characterise every cell first")
            text = merge(base.read_text(), text, list(cellmod.catalogue()))
        written.append(write_atomic(lib_path(c, out_dir or OUT_DIR), text))
    return written
