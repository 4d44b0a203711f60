"""The damage matrix's own verdict logic, on planted inputs (no batch run): a damage aimed at a
check counts only when that check catches it and names the expected rule; a control passes only
its own check; the in-process LEF and XOR checks judge a damaged LEF or layout, give no verdict on
a garbled or missing input (never a pass), and do not apply to a netlist-only copy or to anything
but a catalogue cell.
"""

import shutil

import pytest

from siloop.batch.members import Member
from siloop.batch.verdict import MemberVerdict
from siloop.build import build, cell_dir
from siloop.damage.harness import Made, Outcome
from siloop.damage.local import COMMITTED_LEF, LocalChecks
from siloop.verify import kitxor, lefcheck

CELL = "sl_nor2_1"


@pytest.fixture(scope="module")
def local():
    build("all", quiet=True)
    return LocalChecks()


def _v(check, failed, counts=None, error=None):
    return MemberVerdict(check, "x", failed, "", counts or {}, error)


def _outcome(verdicts, aim=None, expect="", control=None):
    o = Outcome(CELL, "d", aim=aim, expect=expect, control=control)
    o.verdicts = verdicts
    o.baseline_ok = {c: True for c in verdicts}
    return o


@pytest.mark.parametrize("counts, ok", [({"M1.b": 1}, True), ({"M1.b": 1, "pSD.d": 1}, True),
                                        ({"Act.b": 1}, False), ({}, False)])
def test_aimed_damage_needs_its_rule_named(counts, ok):
    """Caught by the kit DRC naming M1.b: counts; caught naming another rule only: survives."""
    o = _outcome({"kit_drc": _v("kit_drc", bool(counts), counts), "kit_lvs": _v("kit_lvs", True)},
                 aim="kit_drc", expect="M1.b")
    assert o.ok is ok


def test_aimed_damage_caught_only_elsewhere_survives():
    o = _outcome({"kit_drc": _v("kit_drc", False), "kit_lvs": _v("kit_lvs", True)}, aim="kit_drc", expect="M1.b")
    assert o.caught_by == ["kit_lvs"] and not o.ok


def test_aimed_damage_undecided_is_not_a_catch():
    o = _outcome({"kit_drc": _v("kit_drc", True, {"M1.b": 1}, error="witness missing")}, aim="kit_drc", expect="M1.b")
    assert not o.ok and o.undecided == ["kit_drc"]


@pytest.mark.parametrize("failed, ok", [(False, True), (True, False)])
def test_control_passes_only_when_its_check_passes(failed, ok):
    o = _outcome({"kit_drc": _v("kit_drc", failed, {"M1.b": 1} if failed else {}),
                  "kit_lvs": _v("kit_lvs", True)}, control="kit_drc")
    assert o.ok is ok


def _member(gds):
    return Member(f"{CELL}__d", gds, CELL)


def test_lef_copy_with_a_pin_moved_fails_and_its_twin_passes(local, tmp_path):
    text, _ = lefcheck.move_pin_rect(COMMITTED_LEF.read_text(), CELL, 0.48)
    (tmp_path / "moved.lef").write_text(text)
    shutil.copy(COMMITTED_LEF, tmp_path / "same.lef")
    bad, base = local.judge("lef", CELL, Made("moved", lef=tmp_path / "moved.lef"))
    good, _ = local.judge("lef", CELL, Made("copy", lef=tmp_path / "same.lef"))
    assert bad.failed and not bad.error and "pin" in bad.detail
    assert not good.failed and not good.error and not base.failed


@pytest.mark.parametrize("garble", [lambda t: t[: len(t) // 2], lambda t: t.replace("RECT", "RECT 1", 3),
                                    lambda t: t.replace(f"MACRO {CELL}", "MACRO sl_other", 1)])
def test_garbled_lef_copy_gives_no_verdict(local, tmp_path, garble):
    p = tmp_path / "bad.lef"
    p.write_text(garble(COMMITTED_LEF.read_text()))
    v, _ = local.judge("lef", CELL, Made("garbled", lef=p))
    assert v.error and not v.failed


@pytest.mark.parametrize("check", ["lef", "xor"])
def test_missing_layout_copy_gives_no_verdict(local, tmp_path, check):
    v, base = local.judge(check, CELL, Made("gone", member=_member(tmp_path / "missing.gds")))
    assert v.error and not base.error


def test_kit_copy_fails_the_xor_and_our_copy_passes(local, tmp_path):
    kit = kitxor.kit_cell_copy("sg13g2_nor2_1", CELL, tmp_path / "kit.gds", mirrored=True)
    ours = tmp_path / "ours.gds"
    shutil.copy(cell_dir(CELL) / f"{CELL}.gds", ours)
    bad, _ = local.judge("xor", CELL, Made("kit", member=_member(kit)))
    good, _ = local.judge("xor", CELL, Made("ours", member=Member(f"{CELL}__o", ours, CELL)))
    assert bad.failed and "sg13g2_nor2_1" in bad.detail
    assert not good.failed and not good.error


def test_netlist_only_copy_and_non_catalogue_targets_are_not_applicable(local):
    same = Made("cdl only", member=_member(cell_dir(CELL) / f"{CELL}.gds"))
    assert local.judge("lef", CELL, same) == (None, None) and local.judge("xor", CELL, same) == (None, None)
    assert local.judge("xor", "sl_case_latch", same) == (None, None)
