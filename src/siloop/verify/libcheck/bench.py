"""The bench in one call: plan from a Liberty file, simulate, judge (again on any copy of the text).

``measure`` reads the Liberty under test, plans its cells from their specs (``spec``: the
catalogue's, or those given; ``plan``), extracts each cell's
C-only netlist from its GDS (``netlist``) and runs the probes (``run``). ``Measured.judge`` holds the
entries of a Liberty text (the one measured, or a damaged copy of it) to those measurements.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from siloop.errors import SiloopError

from . import liberty
from .judge import Row, judge
from .netlist import c_netlist
from .plan import CellPlan, plan
from .run import run
from .setup import Conventions, Dut
from .spec import Duty, ours


def our_gds(cell: str) -> Path:
    from siloop.build import cell_dir
    return cell_dir(cell) / f"{cell}.gds"


def kit_gds(cell: str) -> Path:
    from siloop.kit import kit_file
    return kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


@dataclass
class Measured:
    path: Path
    corner: str
    conv: Conventions
    plans: list[CellPlan]
    results: dict

    def judge(self, text: str | None = None) -> list[Row]:
        """Rows of the measured file, or of ``text`` (a copy of it, damaged or not)."""
        lib = liberty.parse(Path(self.path).read_text() if text is None else text)
        return judge(lib, self.plans, self.results, Conventions.read(lib))

    def judge_cell(self, cell: str, text: str) -> list[Row]:
        """Rows of one cell read from ``text``: a library of that one cell (``liberty.cell_library``)."""
        lib = liberty.parse(text)
        plans = [p for p in self.plans if p.cell == cell]
        if not plans:
            raise SiloopError(f"libcheck: {cell} was not measured")
        return judge(lib, plans, self.results, Conventions.read(lib))


def measure(path: Path, corner: str, cells: list[str] | None = None, duties: dict[str, Duty] | None = None,
            gds_of: Callable[[str], Path] = our_gds, jobs: int | None = None, quiet: bool = False) -> Measured:
    """``cells`` (default: every cell of ``duties``) of the Liberty file ``path``, planned from
    ``duties`` (default: the catalogue's specs); a cell the file lacks is planned all the same."""
    path = Path(path)
    if not path.is_file():
        raise SiloopError(f"libcheck: Liberty file not found: {path}")
    lib = liberty.parse(path.read_text())
    conv = Conventions.read(lib)
    duties = ours(cells) if duties is None else duties
    names = list(duties) if cells is None else list(cells)
    unknown = [n for n in names if n not in duties]
    if unknown:
        raise SiloopError(f"libcheck: no spec of cell {unknown[0]} to plan from")
    plans = plan(lib, [duties[n] for n in names])
    duts = {}
    for n in names:
        nl, ports = c_netlist(gds_of(n), n)
        duts[n] = Dut(n, corner, nl, tuple(ports), conv)
    return Measured(path, corner, conv, plans, run(duts, plans, jobs, quiet))
