"""Damage tests: every damaged copy must fail at least one of our checks (and its undamaged original
must pass that check). Writes build/reports/damage.md, the damage x check matrix, which must be the
committed docs/reports/damage.md byte for byte (the matrix has no simulated number).

Slow: runs the check ladder (the check a damage is aimed at first, then ring, our deck, kit LVS,
Netgen, kit DRC; stop at the first catch) on ~200 damaged copies, SILOOP_JOBS (default: one per
core) at a time; verdicts cached by input hash.
"""

import pytest

from siloop.build import BUILD, build
from siloop.cells import catalogue
from siloop.damage import harness, mutations, report
from siloop.reportcmp import differences
from siloop.unmet import gate

pytestmark = pytest.mark.slow
TARGETS = list(catalogue()) + ["sl_case_latch", "sl_abut", "div7"]


@pytest.fixture(scope="module")
def outcomes():
    build("all", quiet=True)
    res = harness.run(harness.jobs())
    report.write(res, FRESH)
    return res


FRESH = BUILD / "reports" / "damage.md"


def test_committed_matrix_is_this_run(outcomes):
    diff = differences(report.REPORT.read_text(), FRESH.read_text())
    assert not diff, f"{report.REPORT} is not this run's matrix ({FRESH}): " + "; ".join(diff)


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


# The damage kinds of SPEC.md's CI contract (item 8), by the damage names that make them. A kind
# counts when one of its damages ran and was caught; the kinds still missing stand in docs/unmet.md.
CONTRACT_KINDS = {
    "spacing below its rule (kit DRC)": ("spacing_below_rule",),
    "the only contact of a node removed": ("sd_cont_removed",),
    "two inputs of an asymmetric cell swapped": ("mux2_data_swapped", "ebuf_a_e_swapped"),
    "an inner node cut": ("inner_node_cut",),
    "a LEF pin moved off its shape": ("lef_pin_moved",),
    "a Liberty delay halved": ("liberty_delay_halved",),
}


def test_contract_damage_kinds(outcomes):
    made = [k for k, names in CONTRACT_KINDS.items()
            if any(o.damage in names and o.applicable and o.ok for o in outcomes)]
    gate("damage kinds of the contract made and caught (contract 8)", met=len(made) == len(CONTRACT_KINDS),
         measured=f"{len(made)} of {len(CONTRACT_KINDS)}: {', '.join(made) or 'none'}", rel=0)
