"""Checks 1-3 of every cell with the kit's own decks, batched: the kit DRC of each cell alone and
of the abutment pair array, and the kit LVS of each cell, from the one sign-off batch
(tests/conftest.py: every cell under its own name, one run_drc.py and one run_lvs.py over all).

Slow: the batch runs the kit DRC, the kit LVS, our deck and Magic + Netgen once over all its members.
"""

import pytest

from siloop.abut import coverage
from siloop.build import BUILD
from siloop.cells import catalogue
from siloop.signoff import ARRAY
from siloop.unmet import gate

pytestmark = pytest.mark.slow
CELLS = list(catalogue())


@pytest.mark.parametrize("name", CELLS)
def test_kit_drc_alone_is_clean(signoff, name):
    v = signoff.verdict("kit_drc", name)
    assert not v.failed, f"{name}: kit DRC {v.detail}"


def test_kit_drc_abutment_array_is_clean(signoff):
    v = signoff.verdict("kit_drc", ARRAY)
    assert not v.failed, f"abutment array: kit DRC {v.detail}"
    cov = coverage(BUILD / "abut" / f"{ARRAY}.gds", ARRAY)
    want_o, want_s = {"R0", "MX", "MY"}, {"VDD", "VSS"}
    missing = cov.missing_pairs(CELLS)
    gate("abutment array under the kit DRC (contract 2): R0, MX and MY neighbours, rows sharing VDD and VSS",
         met=cov.orientations >= want_o and cov.shared_rails >= want_s and not missing,
         measured=f"{len(cov.orientations & want_o)} of the 3 asked orientations (placed: "
                  f"{', '.join(sorted(cov.orientations))}), "
                  f"rows sharing {', '.join(sorted(cov.shared_rails)) or 'no rail'}, "
                  f"{len(cov.pairs)} of {4 * len(CELLS) ** 2} ordered pairs facing each way", rel=0)


@pytest.mark.parametrize("name", CELLS)
def test_kit_lvs(signoff, name):
    v = signoff.verdict("kit_lvs", name)
    assert not v.failed, f"{name}: kit LVS {v.detail}"


def test_committed_cells_report_is_this_run(signoff):
    """docs/reports/cells.md (area vs kit, kit DRC/LVS status) is what this run gives."""
    from siloop import report_cells
    from siloop.fsio import write_atomic
    from siloop.reportcmp import differences
    fresh = write_atomic(BUILD / "reports" / "cells.md", report_cells.render(signoff))
    diff = differences(report_cells.REPORT.read_text(), fresh.read_text())
    assert not diff, f"{report_cells.REPORT} is not this run's ({fresh}): " + "; ".join(diff)
