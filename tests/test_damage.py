"""Damage tests: every damaged copy must fail at least one of our checks (and its undamaged original
must pass that check); every control must pass the check it is aimed at. Every check runs on every
copy, in the one sign-off batch (tests/conftest.py). Writes build/reports/damage.md, the whole
damage x check matrix, which must be the committed docs/reports/damage.md byte for byte (the
matrix has no simulated number).
"""

import pytest

from siloop.build import BUILD
from siloop.cells import catalogue
from siloop.damage import cdl as cdl_damage
from siloop.damage import liberty as libdamage
from siloop.damage import mutations, report, spacing
from siloop.reportcmp import differences
from siloop.unmet import gate

pytestmark = pytest.mark.slow
TARGETS = list(catalogue()) + ["sl_case_latch", "sl_abut_strip", "div7"]
FRESH = BUILD / "reports" / "damage.md"
WITH_DEVICES = [n for n, s in catalogue().items() if s.devices()]
LAYOUT_CHECKS = ("deck", "kit_drc")
NETLIST_ONLY = set(cdl_damage.DAMAGES) | set(cdl_damage.CONTROLS)     # the layout is the cell's own


@pytest.fixture(scope="module")
def outcomes(signoff):
    report.write(signoff, FRESH)
    return signoff.outcomes


def _one(outcomes, target, damage):
    o = next((o for o in outcomes if o.target == target and o.damage == damage), None)
    assert o is not None and o.applicable, f"{damage} did not run on {target}"
    return o


def test_committed_matrix_is_this_run(outcomes):
    diff = differences(report.REPORT.read_text(), FRESH.read_text())
    assert not diff, f"{report.REPORT} is not this run's matrix ({FRESH}): " + "; ".join(diff)


@pytest.mark.parametrize("target", TARGETS)
def test_every_damage_caught(outcomes, target):
    mine = [o for o in outcomes if o.target == target and not o.control]
    assert mine, f"no damage ran on {target}"
    bad = [f"{o.damage}: survived ({o.what})" for o in mine if not o.ok]
    assert not bad, f"{target}: " + "; ".join(bad)


def test_every_check_ran_on_every_copy(outcomes):
    """The whole matrix: each layout copy has a verdict of the kit DRC and our deck, each copy with
    a netlist one of the kit LVS and Netgen, each copy of a catalogue cell's layout one of the LEF
    check and the XOR, each copy of the LEF one of the LEF check; no check stopped after an earlier
    one caught it. A check that ran but could not judge a copy is listed in docs/unmet.md."""
    undecided = []
    cells = catalogue()
    for o in outcomes:
        if not o.applicable or o.target == "div7":
            continue
        if o.damage == "lef_pin_moved":
            want = {"lef"}
        elif o.damage.startswith("liberty_"):
            want = {"lib"}
        else:
            want = set(LAYOUT_CHECKS) | (set() if o.target == "sl_abut_strip" else {"kit_lvs", "netgen"})
            if o.target in cells and o.damage not in NETLIST_ONLY:
                want |= {"lef", "xor"}
        ran = {c for c, v in o.verdicts.items() if v is not None}
        assert ran == want, (o.target, o.damage, ran)
        undecided += [f"{c} on {o.target}/{o.damage}" for c in o.undecided]
    gate("a verdict of every check on every damaged copy (issue 27)", met=not undecided,
         measured=f"{len(undecided)} without a verdict: {', '.join(undecided) or 'none'}", rel=0)


def test_common_set_on_every_cell(outcomes):
    """The six common damages ran (were applicable) on every catalogue cell."""
    for name in catalogue():
        ran = {o.damage for o in outcomes if o.target == name and o.applicable}
        assert set(mutations.COMMON) <= ran, f"{name}: {set(mutations.COMMON) - ran} did not run"


@pytest.mark.parametrize("damage,targets", [
    ("mux2_data_swapped", [n for n in catalogue() if n.startswith("sl_mux2_")]),
    ("ebuf_a_e_swapped", [n for n in catalogue() if n.startswith("sl_ebuf_")]),
    ("einv_a_e_swapped", [n for n in catalogue() if n.startswith("sl_einv_")]),
    ("mux4_s0_s1_swapped", [n for n in catalogue() if n.startswith("sl_mux4_")]),
    ("dff_d_clk_swapped", [n for n in catalogue() if n.startswith("sl_dff_")]),
    ("lef_pin_moved", list(catalogue())),
    ("kit_cell_renamed", ["sl_inv_1"]),
    ("kit_cell_mirrored", ["sl_inv_1"]),
    ("div7_tap_moved", ["div7"]),
    ("ring_gap_psd", list(catalogue()) + ["sl_abut_strip"]),
    ("ring_gap_nwell", list(catalogue()) + ["sl_abut_strip"]),
    ("storage_drains_squeezed", ["sl_case_latch"] + [n for n, s in catalogue().items() if s.storage]),
    ("storage_marks_removed", ["sl_case_latch"] + [n for n, s in catalogue().items() if s.storage]),
    ("storage_net_unmarked", ["sl_case_latch"] + [n for n, s in catalogue().items() if s.storage]),
])
def test_special_damage_ran_and_was_caught(outcomes, damage, targets):
    assert targets, f"{damage}: no target in the catalogue"
    for t in targets:
        o = _one(outcomes, t, damage)
        assert o.ok, f"{damage} on {t}: {o.caught_by} ({o.what})"


@pytest.mark.parametrize("damage", sorted({d for c in ("typ", "slow") for d in libdamage.damages_for(c)})
                         + ["liberty_delay_halved_slow"])
def test_liberty_damages_caught_by_the_bench(outcomes, damage):
    """Each Liberty damage ran on every cell of the kinds it applies to (every cell with a timing
    arc; the set-up for hold on the flip-flops, the enable/disable swap on the tristate cells) and
    the independent bench failed the copy, naming the entry the damage aims at where it names one;
    no other check judged the copy."""
    kinds = {"liberty_setup_for_hold": ("sl_dff_",), "liberty_enable_disable_swapped": ("sl_ebuf_", "sl_einv_"),
             **libdamage.CELLS}
    no_arc = ("sl_fill_", "sl_decap_", "sl_tie")
    want = {n for n in catalogue() if not n.startswith(no_arc) and n.startswith(kinds.get(damage, ("sl_",)))}
    mine = [o for o in outcomes if o.damage == damage]
    assert {o.target for o in mine} == want, (damage, sorted({o.target for o in mine} ^ want))
    for o in mine:
        assert o.applicable and o.ok and o.caught_by == ["lib"], (o.target, damage, o.caught_by, o.verdicts["lib"])
        assert not o.expect or o.expect in o.verdicts["lib"].counts, (o.target, damage, o.verdicts["lib"])


def test_liberty_planted_limits(outcomes):
    """Every planted entry (``liberty.PLANTED``: one per limit kind): 1.1 x its limit away from the
    bench's value, above and below, the bench catches it naming that entry; 0.9 x, it passes."""
    planted = [o for o in outcomes if o.damage.startswith("liberty_") and ("_past_" in o.damage or "_inside_" in o.damage)]
    assert len(planted) == 4 * len(libdamage.PLANTED), len(planted)
    for o in planted:
        assert o.ok, (o.target, o.damage, o.verdicts["lib"])
        if o.control:
            assert o.control == "lib" and not o.verdicts["lib"].failed, (o.target, o.damage)
        else:
            assert o.expect in o.verdicts["lib"].counts and sum(o.verdicts["lib"].counts.values()) == 1, \
                (o.target, o.damage, o.verdicts["lib"])


def test_storage_squeeze_caught_by_our_deck_not_by_lvs(outcomes):
    """The squeezed latch is the same circuit: our spacing rule sees it, neither LVS does."""
    for o in outcomes:
        if o.damage == "storage_drains_squeezed":
            assert "deck" in o.caught_by and "STOR.a" in o.verdicts["deck"].counts, (o.target, o.verdicts)
            assert not o.verdicts["kit_lvs"].failed and not o.verdicts["netgen"].failed, (o.target, o.verdicts)


def test_unmarked_storage_caught_by_our_deck_alone(outcomes):
    """Storage marks deleted (every net's, or one net's): the same layout and circuit, so the kit
    DRC and both LVS pass it; our deck fails it with one STOR.c item per pair it cannot measure
    (every pair, or the one pair of that net) and nothing else."""
    from siloop.damage.cases import storage_case
    pairs = {n: len(s.storage) for n, s in catalogue().items() if s.storage}
    pairs[storage_case().name] = len(storage_case().spec.storage)
    seen = set()
    for o in outcomes:
        if o.damage in ("storage_marks_removed", "storage_net_unmarked"):
            seen.add((o.target, o.damage))
            want = pairs[o.target] if o.damage == "storage_marks_removed" else 1
            assert o.caught_by == ["deck"] and o.verdicts["deck"].counts == {"STOR.c": want}, \
                (o.target, o.damage, o.caught_by, o.verdicts["deck"])
    assert seen == {(t, d) for t in pairs for d in ("storage_marks_removed", "storage_net_unmarked")}, seen


def test_ring_gaps_caught_by_ring_rules(outcomes):
    for o in outcomes:
        if o.damage.startswith("ring_gap_"):
            assert "deck" in o.caught_by and any(k.startswith("RING.") for k in o.verdicts["deck"].counts), \
                (o.target, o.damage, o.verdicts)


@pytest.mark.parametrize("damage,check", [("w_kit_lvs_past", "kit_lvs"), ("w_netgen_past", "netgen"),
                                          ("ports_swapped", "kit_lvs")])
def test_lvs_only_damages(outcomes, damage, check):
    """On every cell with transistors: the LVS it is aimed at catches it; the layout checks, which
    see the same layout, pass it."""
    for name in WITH_DEVICES:
        o = _one(outcomes, name, damage)
        assert check in o.caught_by, (name, damage, o.verdicts)
        assert not any(o.verdicts[c].failed for c in LAYOUT_CHECKS), (name, damage, o.verdicts)


def test_port_swap_passes_netgen(outcomes):
    """Netgen binds pins by name: a .SUBCKT port swap with the body unchanged matches there (the
    matrix says so); the batched kit LVS is what catches it."""
    for name in WITH_DEVICES:
        assert not _one(outcomes, name, "ports_swapped").verdicts["netgen"].failed, name


def test_per_cell_kit_lvs_cannot_see_a_port_swap(outcomes, tmp_path):
    """What the matrix says of a per-cell LVS, measured: the kit's run_lvs.py on sl_nor2_1 alone
    against its port-swapped CDL says the netlists match (it binds pins by name)."""
    from siloop.build import cell_dir
    from siloop.verify.lvs import run_lvs
    assert "kit_lvs" in _one(outcomes, "sl_nor2_1", "ports_swapped").caught_by
    d = cell_dir("sl_nor2_1")
    cdl, _ = cdl_damage.ports_swapped(d / "sl_nor2_1.cdl", tmp_path)
    assert run_lvs(d / "sl_nor2_1.gds", cdl, "sl_nor2_1", tmp_path / "lvs").matched


@pytest.mark.parametrize("control", list(cdl_damage.CONTROLS))
def test_controls_pass_their_lvs(outcomes, control):
    """W just inside a setup's tolerance: that setup matches it on every cell with transistors."""
    for name in WITH_DEVICES:
        o = _one(outcomes, name, control)
        assert o.ok, (name, control, o.verdicts)


def test_netgen_control_is_caught_by_the_tighter_kit_lvs(outcomes):
    """0.9 % more W is inside Netgen's 1 % and far past the kit deck's 1e-6: the kit LVS fails it."""
    for name in WITH_DEVICES:
        o = _one(outcomes, name, "w_netgen_inside")
        assert o.verdicts["kit_lvs"].failed, (name, o.verdicts)


# The damage kinds of SPEC.md's CI contract (item 8), by the damage names that make them. A kind
# counts when one of its damages ran and was caught; the kinds still missing stand in docs/unmet.md.
CONTRACT_KINDS = {
    "spacing below its rule (kit DRC)": ("spacing_metal1_below", "spacing_frontend_below"),
    "the only contact of a node removed": ("sd_cont_removed",),
    "two inputs of an asymmetric cell swapped": ("mux2_data_swapped", "ebuf_a_e_swapped", "einv_a_e_swapped",
                                                 "mux4_s0_s1_swapped", "dff_d_clk_swapped"),
    "an inner node cut": ("inner_node_cut",),
    "a LEF pin moved off its shape": ("lef_pin_moved",),
    "a Liberty delay halved": ("liberty_delay_halved", "liberty_delay_halved_slow"),
    "a device's W just past an LVS setup's tolerance (LVS alone)": ("w_kit_lvs_past", "w_netgen_past"),
    "two ports swapped in a .SUBCKT line (LVS alone)": ("ports_swapped",),
}


def test_contract_damage_kinds(outcomes):
    made = [k for k, names in CONTRACT_KINDS.items()
            if any(o.damage in names and o.applicable and o.ok for o in outcomes)]
    gate("damage kinds of the contract made and caught (contract 8)", met=len(made) == len(CONTRACT_KINDS),
         measured=f"{len(made)} of {len(CONTRACT_KINDS)}: {', '.join(made) or 'none'}", rel=0)


@pytest.mark.parametrize("which", spacing.WHICH)
def test_spacing_below_its_rule_named_by_the_kit_drc(outcomes, which):
    """On every cell: one space 5 nm under its rule, which the kit DRC names (M1.b for Metal1;
    Gat.b or Act.b for the front end); the same edge at exactly the rule passes the kit DRC."""
    rules = {"metal1": {"M1.b"}, "frontend": {"Gat.b", "Act.b"}}[which]
    for name in catalogue():
        below, at = _one(outcomes, name, f"spacing_{which}_below"), _one(outcomes, name, f"spacing_{which}_at")
        assert below.expect in rules and below.expect == at.expect, (name, below.expect, at.expect)
        assert below.verdicts["kit_drc"].counts.get(below.expect), (name, below.what, below.verdicts["kit_drc"])
        assert below.ok and "kit_drc" in below.caught_by, (name, below.what)
        assert at.ok and not at.verdicts["kit_drc"].failed, (name, at.what, at.verdicts["kit_drc"])


@pytest.mark.parametrize("damage", ["sd_cont_removed", "inner_node_cut"])
def test_opened_nets_caught_by_both_lvs(outcomes, damage):
    """A node's only contact removed (every cell with transistors) and an internal net cut (every
    cell with an internal net): the kit LVS and Netgen each catch it; where the damage did not
    apply, the cell has nothing to open (no transistor; no net but its ports)."""
    from siloop.damage.opens import _internal
    for name, spec in catalogue().items():
        o = next(o for o in outcomes if o.target == name and o.damage == damage)
        needs = spec.devices() if damage == "sd_cont_removed" else bool(_internal(spec))
        assert o.applicable == bool(needs), (name, damage, o.what)
        if o.applicable:
            assert {"kit_lvs", "netgen"} <= set(o.caught_by), (name, damage, o.what, o.verdicts)


def test_xor_against_the_kit(signoff, outcomes):
    """Every catalogue cell is judged against every kit cell and none lies within the spec's 10 %;
    the report lists each cell's closest kit cell."""
    from siloop.verify.kitxor import LIMIT
    assert set(signoff.closest) == set(catalogue())
    close = sorted(f"{c} ({x.kit_cell} {100 * x.ratio:.1f} %)" for c, x in signoff.closest.items() if x.ratio < LIMIT)
    gate("KLayout XOR of Activ, GatPoly and Metal1 against every kit cell (contract 7)", met=not close,
         measured=f"{len(catalogue()) - len(close)} of {len(catalogue())} cells: {', '.join(close) or 'none'} within 10 %",
         rel=0)
    text = FRESH.read_text()
    assert all(f"| {c} | {x.kit_cell} |" in text for c, x in signoff.closest.items())
