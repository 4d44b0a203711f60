"""`siloop build CELL|all`: generate each cell's GDS and views into build/cells/, in parallel, cached.

A cell is rebuilt only when the hash of its inputs changes: the siloop sources, the two rule
tables and the cell name.  Library views (siloop.cdl, .lef, .v) are regenerated from the
whole catalogue into build/views/, each written atomically; the committed copies in lib/ are
written only by `siloop publish` (tests compare the two).
"""

from __future__ import annotations

import hashlib
import json
import pickle
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import cells as cellmod
from .cores import pool_size
from .errors import SiloopError
from .fsio import write_atomic
from .paths import BUILD, LIB_DIR, REPO
from .rules import REPO_RULES

CELLS_DIR = BUILD / "cells"
VIEWS_DIR = BUILD / "views"         # the views as this build gives them
VIEWS = ("siloop.cdl", "siloop.lef", "siloop.v")


# What a cell's GDS and views are made from: these packages and modules of siloop (not the
# engines that read the built cells: lib, strike, verify, damage, datasheet ...).
BUILD_SOURCES = ("cells", "layout", "views", "build.py", "template.py", "rules.py", "layers.py",
                 "errors.py", "fsio.py", "kit.py", "paths.py")


def inputs_hash(name: str) -> str:
    """Hash of everything a cell's build depends on."""
    h = hashlib.sha256(name.encode())
    src = Path(__file__).parent
    files = [p for p in src.rglob("*") if p.suffix in (".py", ".j2")
             and (p.relative_to(src).parts[0] in BUILD_SOURCES or p.relative_to(src).as_posix() in BUILD_SOURCES)]
    for p in sorted(files):
        h.update(p.relative_to(src).as_posix().encode())
        h.update(p.read_bytes())
    for p in (REPO_RULES, REPO_RULES.parent / "hardening.toml"):
        h.update(p.read_bytes())
    return h.hexdigest()[:16]


def cell_dir(name: str) -> Path:
    return CELLS_DIR / name


def _views():
    from .views import cdl
    lef = verilog = None
    try:
        from .views import lef, verilog   # noqa: F811  (written by the views module)
    except ImportError:
        pass
    return cdl, lef, verilog


def build_one(name: str) -> tuple[str, bool, float]:
    """Build one cell; returns (name, rebuilt?, seconds)."""
    t0 = time.perf_counter()
    d = cell_dir(name)
    stamp = d / "inputs.hash"
    key = inputs_hash(name)
    if stamp.exists() and stamp.read_text().strip() == key and (d / f"{name}.gds").exists():
        return name, False, time.perf_counter() - t0
    from .layout.cell import generate
    from .layout.gds import write_gds
    spec = cellmod.get(name)
    lay = generate(spec)
    d.mkdir(parents=True, exist_ok=True)
    write_gds([lay], d / f"{name}.gds")
    cdl, lef, verilog = _views()
    write_atomic(d / f"{name}.cdl", cdl.cdl(spec))
    if lef is not None:
        write_atomic(d / f"{name}.lef", lef.lef(lay))
    if verilog is not None:
        write_atomic(d / f"{name}.v", verilog.verilog(spec))
    write_atomic(d / "layout.json", json.dumps({"width": lay.width, "sites": lay.sites}) + "\n")
    write_atomic(d / "layout.pickle", pickle.dumps(lay))
    write_atomic(stamp, key + "\n")
    return name, True, time.perf_counter() - t0


def built_layout(name: str):
    """The generator's Layout of ``name`` as its last build drew it (build/cells/<name>/layout.pickle,
    kept while its inputs are unchanged), else drawn again: the search takes seconds a cell."""
    d = cell_dir(name)
    stamp, saved = d / "inputs.hash", d / "layout.pickle"
    if stamp.is_file() and saved.is_file() and stamp.read_text().strip() == inputs_hash(name):
        try:
            return pickle.loads(saved.read_bytes())
        except (pickle.UnpicklingError, EOFError, AttributeError, ImportError):
            pass
    from .layout.cell import generate
    return generate(cellmod.get(name))


def names_for(target: str) -> list[str]:
    cat = cellmod.catalogue()
    if target == "all":
        return list(cat)
    cellmod.get(target)            # raises with the list of known cells
    return [target]


_BUILDING = threading.Lock()


def build(target: str, jobs: int | None = None, quiet: bool = False) -> list[str]:
    """Build ``target`` (a cell or "all"). Calls from two threads of one process (the tests' and the
    sign-off's, which start together) take turns: the second finds the first's cells built,
    where together both would draw every cell."""
    names = names_for(target)
    jobs = pool_size(jobs)
    done = 0
    with _BUILDING:
        with ProcessPoolExecutor(max_workers=min(jobs, len(names))) as ex:
            for name, rebuilt, dt in ex.map(build_one, names):
                done += 1
                if not quiet:
                    print(f"[{done}/{len(names)}] {name}: {'built' if rebuilt else 'cached'} ({dt:.2f} s)",
                          file=sys.stderr)
        write_library()
    return names


def library_layouts():
    return [built_layout(n) for n in cellmod.catalogue()]


def library_key() -> str:
    """Hash of what the library views are made from: every cell's inputs (the build sources, the
    rule tables) and the typ Liberty whose delays the Verilog's specify blocks carry."""
    from .views.specify import TYP_LIB
    h = hashlib.sha256()
    for name in cellmod.catalogue():
        h.update(f"{name}:{inputs_hash(name)}\n".encode())
    h.update(TYP_LIB.read_bytes() if TYP_LIB.is_file() else b"")
    return h.hexdigest()[:16]


def write_library(out: Path = VIEWS_DIR) -> Path:
    """siloop.cdl/.lef/.v into `out` and build/siloop.gds, from the whole catalogue; skipped when
    they were written from the same inputs (``library_key``) and are all there."""
    from .layout.gds import write_gds
    key, stamp = library_key(), out / "inputs.hash"
    if stamp.is_file() and stamp.read_text().strip() == key and \
            all((out / v).is_file() for v in VIEWS) and (BUILD / "siloop.gds").is_file():
        return out
    specs = list(cellmod.catalogue().values())
    lays = library_layouts()
    cdl, lef, verilog = _views()
    write_atomic(out / "siloop.cdl", cdl.library_cdl(specs))
    if lef is not None:
        write_atomic(out / "siloop.lef", lef.library_lef(lays))
    if verilog is not None:
        write_atomic(out / "siloop.v", verilog.library_verilog(specs))
    write_gds(lays, BUILD / "siloop.gds")
    write_atomic(stamp, key + "\n")
    return out


def gds_of(name: str) -> Path:
    p = cell_dir(name) / f"{name}.gds"
    if not p.exists():
        raise SiloopError(f"{name} is not built: run `siloop build {name}`")
    return p
