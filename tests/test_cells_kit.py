"""Checks 1-3 of every cell with the kit's own decks: DRC alone, DRC abutted (R0 + MX), KLayout LVS.

Slow: runs run_drc.py / run_lvs.py from $PDK_ROOT on every cell, in parallel across cores.
"""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from siloop.abut import abut_gds
from siloop.build import BUILD, build, cell_dir
from siloop.cells import catalogue
from siloop.verify.drc import run_drc
from siloop.verify.lvs import run_lvs
from siloop.unmet import gate

pytestmark = pytest.mark.slow
CELLS = list(catalogue())


@pytest.fixture(scope="module")
def built():
    build("all", quiet=True)
    return CELLS


def _drc(name):
    d = cell_dir(name)
    return name, run_drc(d / f"{name}.gds", name, d / "drc")


def _lvs(name):
    d = cell_dir(name)
    return name, run_lvs(d / f"{name}.gds", d / f"{name}.cdl", name, d / "lvs")


@pytest.fixture(scope="module")
def drc_results(built):
    with ThreadPoolExecutor(os.cpu_count() or 2) as ex:
        return dict(ex.map(_drc, built))


@pytest.fixture(scope="module")
def lvs_results(built):
    with ThreadPoolExecutor(os.cpu_count() or 2) as ex:
        return dict(ex.map(_lvs, built))


@pytest.mark.parametrize("name", CELLS)
def test_kit_drc_alone_is_clean(drc_results, name):
    r = drc_results[name]
    assert r.total == 0, f"{name}: kit DRC {r.counts}"


def _array_coverage(gds: Path) -> tuple[set[str], set[str]]:
    """(orientations placed, rails shared by two rows) of the abutment array, read from its GDS."""
    import math
    import gdstk
    from siloop.template import template
    h = template().height
    top = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == "sl_abut")
    names = {(0, False): "R0", (0, True): "MX", (180, True): "MY", (180, False): "R180"}
    orients, rails = set(), {}
    for ref in top.references:
        o = names[(round(math.degrees(ref.rotation)) % 360, bool(ref.x_reflection))]
        orients.add(o)
        y0 = ref.origin[1]
        flipped = o in ("MX", "R180")            # VSS on top of the cell's own row
        for rail, y in (("VSS", y0), ("VDD", y0 - h if flipped else y0 + h)):
            rails.setdefault((rail, round(y, 3)), set()).add(round(y0 - (h if flipped else 0), 3))
    shared = {rail for (rail, _), rows in rails.items() if len(rows) > 1}
    return orients, shared


def test_kit_drc_abutment_array_is_clean(built):
    gds = abut_gds({n: cell_dir(n) / f"{n}.gds" for n in built}, BUILD / "abut" / "sl_abut.gds")
    r = run_drc(gds, "sl_abut", BUILD / "abut" / "drc")
    assert r.total == 0, f"abutment array: kit DRC {r.counts}"
    orients, shared = _array_coverage(gds)
    want_o, want_s = {"R0", "MX", "MY"}, {"VDD", "VSS"}
    gate("abutment array under the kit DRC (contract 2): R0, MX and MY neighbours, rows sharing VDD and VSS",
         met=orients >= want_o and shared >= want_s,
         measured=f"{len(orients & want_o)} of 3 orientations ({', '.join(sorted(orients))}), "
                  f"rows sharing {', '.join(sorted(shared)) or 'no rail'}", rel=0)


def _devices(cir: Path) -> int:
    return sum(1 for line in cir.read_text().splitlines() if re.match(r"^\s*M", line))


def test_committed_cells_report_is_this_run(drc_results, lvs_results):
    """docs/reports/cells.md (area vs kit, kit DRC/LVS status) is what this run gives."""
    from siloop import report_cells
    from siloop.fsio import write_atomic
    from siloop.reportcmp import differences
    fresh = write_atomic(BUILD / "reports" / "cells.md", report_cells.render())
    diff = differences(report_cells.REPORT.read_text(), fresh.read_text())
    assert not diff, f"{report_cells.REPORT} is not this run's ({fresh}): " + "; ".join(diff)


@pytest.mark.parametrize("name", CELLS)
def test_kit_lvs(lvs_results, name):
    r = lvs_results[name]
    spec = catalogue()[name]
    if spec.devices():
        assert r.matched, f"{name}: kit LVS {r.reason}"
    else:
        # The kit LVS writes no circuit for a cell without devices and reports FAIL even for the
        # kit's own sg13g2_fill_1; what it can show is that no device was drawn by accident
        # (e.g. GatPoly over a ring).  Netgen (test_cells_extracted) compares the ports.
        cir = next((cell_dir(name) / "lvs").glob("*_extracted.cir"))
        assert _devices(cir) == 0, f"{name}: the kit LVS extracted devices from a filler"
