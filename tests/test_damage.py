"""Damage tests: every damaged copy must fail at least one of our checks (and its undamaged original
must pass that check). Writes docs/reports/damage.md, the damage x check matrix.

Slow: runs the check ladder (ring, our deck, kit LVS, Netgen, kit DRC; cheapest first, stop at the
first catch) on ~200 damaged copies, SILOOP_JOBS (default 3) at a time; verdicts cached by input hash.
"""

import time

import pytest

from siloop.build import build
from siloop.cells import catalogue
from siloop.damage import harness, mutations, report

pytestmark = pytest.mark.slow
TARGETS = list(catalogue()) + ["sl_case_latch", "sl_abut", "div7"]


@pytest.fixture(scope="module")
def outcomes():
    build("all", quiet=True)
    t0 = time.perf_counter()
    res = harness.run(harness.jobs())
    report.write(res, time.perf_counter() - t0)
    return res


@pytest.mark.parametrize("target", TARGETS)
def test_every_damage_caught(outcomes, target):
    mine = [o for o in outcomes if o.target == target]
    assert mine, f"no damage ran on {target}"
    bad = [f"{o.damage}: {'survived' if o.caught_by is None else 'undamaged fails ' + o.caught_by}"
           f" ({o.what})" for o in mine if not o.ok]
    assert not bad, f"{target}: " + "; ".join(bad)


def test_common_set_on_every_cell(outcomes):
    """The six common damages ran (were applicable) on every catalogue cell."""
    for name in catalogue():
        ran = {o.damage for o in outcomes if o.target == name and o.applicable}
        assert set(mutations.COMMON) <= ran, f"{name}: {set(mutations.COMMON) - ran} did not run"


@pytest.mark.parametrize("damage,targets", [
    ("mux2_data_swapped", [n for n in catalogue() if n.startswith("sl_mux2_")]),
    ("ebuf_a_e_swapped", [n for n in catalogue() if n.startswith("sl_ebuf_")]),
    ("div7_tap_moved", ["div7"]),
    ("ring_gap_psd", list(catalogue()) + ["sl_abut"]),
    ("ring_gap_nwell", list(catalogue()) + ["sl_abut"]),
    ("storage_drains_squeezed", ["sl_case_latch"] + [n for n, s in catalogue().items() if s.storage]),
])
def test_special_damage_ran_and_was_caught(outcomes, damage, targets):
    assert targets, f"{damage}: no target in the catalogue"
    for t in targets:
        o = next((o for o in outcomes if o.target == t and o.damage == damage), None)
        assert o is not None and o.applicable, f"{damage} did not run on {t}"
        assert o.ok, f"{damage} on {t}: {o.caught_by} ({o.what})"


def test_storage_squeeze_caught_by_our_deck_alone(outcomes):
    """The squeezed latch is the same circuit: only the spacing rule may see it."""
    for o in outcomes:
        if o.damage == "storage_drains_squeezed":
            assert o.caught_by == "deck" and "STOR.a" in o.verdicts[-1].extra, (o.target, o.verdicts)


def test_ring_gaps_caught_by_ring_rules(outcomes):
    for o in outcomes:
        if o.damage.startswith("ring_gap_"):
            assert o.caught_by == "deck" and any(k.startswith("RING.") for k in o.verdicts[-1].extra), \
                (o.target, o.damage, o.verdicts)
