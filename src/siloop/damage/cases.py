"""Targets the damage harness works on: catalogue cells, the synthetic storage case, the abutment strip.

A target is a GDS + CDL pair with its top cell and (for cells) its CellSpec and generated Layout,
which tell the damage operations where each net's shapes are. The synthetic storage case
(tests/cases/storage_latch.json) is a latch drawn by our own generator into build/cases/, so the
storage-drain rule is exercised while the flip-flop is out of the catalogue.
"""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from siloop.build import BUILD, REPO, cell_dir
from siloop.cells.rows import rows
from siloop.cells.spec import CellSpec
from siloop.errors import SiloopError
from siloop.fsio import write_atomic

CASES = REPO / "tests" / "cases"
STORAGE_CASE = CASES / "storage_latch.json"


@dataclass
class Target:
    """One undamaged thing to damage: a GDS with its top cell, its CDL, and how it was drawn."""

    name: str
    gds: Path
    cdl: Path | None
    spec: CellSpec | None = None
    layout: object | None = None


def spec_from_case(path: Path = STORAGE_CASE) -> CellSpec:
    """The CellSpec of a synthetic case file (rows as in cells/rows.py)."""
    try:
        d = json.loads(Path(path).read_text())
        return CellSpec(name=d["name"], inputs=tuple(d["inputs"]), outputs=tuple(d["outputs"]),
                        function={}, kind="seq", storage=tuple(tuple(p) for p in d["storage"]),
                        description=d.get("about", ""), **rows(d["n"], d["p"]))
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise SiloopError(f"bad case file {path}: {exc}") from None


def draw_spec(spec: CellSpec, out_dir: Path) -> Target:
    """Draw ``spec`` with our generator and write its GDS and CDL into ``out_dir``."""
    from siloop.layout.cell import generate
    from siloop.layout.gds import write_gds
    from siloop.views.cdl import cdl
    lay = generate(spec)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = write_gds([lay], out_dir / f"{spec.name}.gds")
    c = write_atomic(out_dir / f"{spec.name}.cdl", cdl(spec))
    return Target(spec.name, gds, c, spec, lay)


def storage_case() -> Target:
    spec = spec_from_case()
    return draw_spec(spec, BUILD / "cases" / spec.name)


def cell_target(name: str) -> Target:
    """A built catalogue cell (run `siloop build` first)."""
    from siloop.build import built_layout
    from siloop.cells import get
    spec = get(name)
    d = cell_dir(name)
    gds = d / f"{name}.gds"
    if not gds.is_file():
        raise SiloopError(f"{name} is not built: run `siloop build {name}`")
    return Target(name, gds, d / f"{name}.cdl", spec, built_layout(name))


def strip_target() -> Target:
    """The abutment strip of every catalogue cell (``abut.strip``: an R0 row and an MX row sharing
    VDD), which the ring-gap damages cut into; the full pair array is signed off undamaged."""
    from siloop.abut import strip
    from siloop.cells import catalogue
    gds = strip({n: cell_dir(n) / f"{n}.gds" for n in catalogue()}, BUILD / "abut" / "sl_abut_strip.gds")
    return Target("sl_abut_strip", gds, None)


def member_of(t: Target, name: str | None = None, gds: Path | None = None, cdl: Path | None = None):
    """``t`` (or a damaged copy of it: another GDS or CDL) as a batch member named ``name``."""
    from siloop.batch.members import Member
    spec = t.spec
    cdl = cdl or t.cdl
    return Member(name or t.name, gds or t.gds, t.name, cdl,
                  tuple(spec.ports) if spec and cdl else (),
                  bool(spec.devices()) if spec else True,
                  tuple(tuple(p) for p in spec.storage) if spec else ())
