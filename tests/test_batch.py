"""The batched checks are proven: in a small real batch, ONE member fails each check (and each
term of the LVS verdict) while the rest pass; a report that is truncated, garbled or lacks a
member gives no verdict and names the member; attribution, the reach and the inputs are checked
on planted data.

Slow: one kit DRC, our deck, Magic + Netgen and three kit LVS runs over a few members.
"""

import shutil

import gdstk
import pytest

from siloop.batch import deck, drc, lvs, netgen
from siloop.batch.layout import assemble
from siloop.batch.markers import attribute, read_items
from siloop.batch.members import Member
from siloop.batch.reach import MARGIN, Reach, longest_of, longest_reach
from siloop.batch.run import run_batch
from siloop.build import BUILD, build
from siloop.damage import cdl as cdl_damage
from siloop.damage import gdsops, mutations
from siloop.damage.cases import cell_target, member_of
from siloop.errors import SiloopError
from siloop.layers import layer

pytestmark = pytest.mark.slow
WORK = BUILD / "tests" / "batch"
GOOD = ("sl_inv_1", "sl_nor2_1", "sl_fill_4")


def built_cell(name: str) -> Member:
    return member_of(cell_target(name))


def _gds_copy(name: str, damage: str, edit) -> Member:
    t = cell_target(name)
    lib, cell = gdsops.load(t.gds, t.name)
    edit(t, cell)
    return member_of(t, f"{name}__{damage}", gds=gdsops.save(lib, WORK / "made" / damage / f"{name}.gds"))


def _cdl_copy(name: str, damage: str, fn) -> Member:
    t = cell_target(name)
    path, _ = fn(t.cdl, WORK / "made" / damage)
    return member_of(t, f"{name}__{damage}", cdl=path)


def _metal1_speck(t, cell):
    """A Metal1 square below M1.a and M1.d, 1.5 um left of the cell: a DRC fault, nothing else."""
    gdsops.add(cell, "Metal1", (-1.6, 2.5, -1.5, 2.6))


def _fill_transistor(t, cell):
    """An n+ Activ with a GatPoly across it inside the fill's pSD ring: one NMOS in a fill."""
    gdsops.add(cell, "Activ", (0.5, 0.6, 1.4, 1.2))
    gdsops.add(cell, "GatPoly", (0.9, 0.4, 1.03, 1.4))


@pytest.fixture(scope="module")
def planted():
    """Batch A: three good cells, one DRC fault, one ring gap, one W past Netgen's tolerance."""
    build("all", quiet=True)
    shutil.rmtree(WORK, ignore_errors=True)
    members = [built_cell(n) for n in GOOD] + [
        _gds_copy("sl_inv_1", "speck", _metal1_speck),
        _gds_copy("sl_inv_1", "gap", mutations.ring_gap_psd),
        _cdl_copy("sl_nor2_1", "wide", cdl_damage.w_damage("netgen", "past")),
    ]
    res = run_batch(members, WORK / "a", "sl_batch_a", quiet=True)
    return members, res


def _failing(res, check):
    return sorted(m for m, v in res.verdicts[check].items() if v.decided().failed)


@pytest.mark.parametrize("check,bad", [("kit_drc", "sl_inv_1__speck"), ("deck", "sl_inv_1__gap"),
                                       ("netgen", "sl_nor2_1__wide"), ("kit_lvs", "sl_nor2_1__wide")])
def test_one_member_fails_the_rest_pass(planted, check, bad):
    members, res = planted
    want = [m.name for m in members] if check in ("kit_drc", "deck") else \
        [m.name for m in members if m.cdl is not None]
    assert sorted(res.verdicts[check]) == sorted(want)
    assert _failing(res, check) == [bad], res.verdicts[check]


def test_the_failures_name_their_rule(planted):
    _, res = planted
    assert {"M1.a", "M1.d"} <= set(res.of("kit_drc", "sl_inv_1__speck").counts)
    assert any(k.startswith("RING.") for k in res.of("deck", "sl_inv_1__gap").counts)
    assert res.of("kit_lvs", "sl_nor2_1__wide").detail.startswith("circuit")


@pytest.mark.parametrize("term,member,expect", [
    ("ports", lambda: _cdl_copy("sl_nor2_1", "swap", cdl_damage.ports_swapped), "port Y is the layout's A"),
    ("pins", lambda: _gds_copy("sl_inv_2", "shift", mutations.pin_shifted), "pin A is the layout's none"),
    ("devices", lambda: _gds_copy("sl_fill_4", "mos", _fill_transistor), "device(s) extracted"),
])
def test_one_lvs_term_fails_the_rest_pass(term, member, expect):
    """Each further LVS term in a batch of its own: one planted member fails it, the good pass."""
    build("all", quiet=True)
    members = [built_cell(n) for n in GOOD] + [member()]
    man = assemble(members, WORK / term, f"sl_batch_{term}", longest_reach().gap)
    got = lvs.run(man, members, WORK / term)
    assert sorted(m for m, v in got.items() if v.decided().failed) == [members[-1].name], got
    assert expect in got[members[-1].name].detail


def test_truncated_reports_name_every_member(planted, tmp_path):
    members, res = planted
    names = [m.name for m in members]
    for check, mod in (("kit_drc", drc), ("deck", deck)):
        report = next((res.work / check).glob("*.lyrdb")) if check == "deck" else \
            next((res.work / check).glob("*_full.lyrdb"))
        cut = tmp_path / f"{check}.lyrdb"
        text = report.read_text()
        cut.write_text(text[: len(text) // 2])
        with pytest.raises(SiloopError) as e:
            mod.verdicts(cut, res.manifest)
        assert all(n in str(e.value) for n in names), str(e.value)
    lvsdb = next((res.work / "kit_lvs").glob("*.lvsdb"))
    cut = tmp_path / "cut.lvsdb"
    cut.write_text(lvsdb.read_text()[: lvsdb.stat().st_size // 2])
    with pytest.raises(SiloopError) as e:
        lvs.read_xref(cut, members, res.manifest)
    assert all(n in str(e.value) for n in names), str(e.value)


def _without(report, out, man, gone) -> None:
    """``report`` with every item of member ``gone`` removed (its own cells', and those in its
    region of the top cell), written to ``out``."""
    import xml.etree.ElementTree as ET
    tree = ET.parse(report)
    items = tree.getroot().find("items")
    place = next(p for p in man.members if p.name == gone)
    x0, y0, x1, y1 = place.region
    dropped = 0
    for it in list(items):
        cell = it.findtext("cell").split(":")[0]
        (x, y), = [tuple(float(v) for v in it.find("values")[0].text.split("(")[1].split(";")[0].split(","))]
        if cell in place.cells or (cell == man.top and x0 <= x <= x1 and y0 <= y <= y1):
            items.remove(it)
            dropped += 1
    assert dropped, f"no item of {gone} in {report}"
    tree.write(out)


def test_report_without_a_member_leaves_it_undecided(planted, tmp_path):
    """The markers (its witness too) of one member cut from the DRC and deck reports, a member the
    LVS report never saw, a Magic netlist removed: that member, and only it, has no verdict."""
    members, res = planted
    man = res.manifest
    for check, mod, pattern in (("kit_drc", drc, "*_full.lyrdb"), ("deck", deck, "*.lyrdb")):
        trimmed = tmp_path / f"{check}.lyrdb"
        _without(next((res.work / check).glob(pattern)), trimmed, man, "sl_nor2_1")
        got = mod.verdicts(trimmed, man)
        assert [n for n, v in got.items() if v.error] == ["sl_nor2_1"], check
        with pytest.raises(SiloopError, match="sl_nor2_1"):
            got["sl_nor2_1"].decided()
    ghost = Member("sl_ghost", members[0].gds, members[0].top, members[0].cdl, members[0].ports)
    got = lvs.read_xref(next((res.work / "kit_lvs").glob("*.lvsdb")), members + [ghost], res.manifest)
    assert [n for n, v in got.items() if v.error] == ["sl_ghost"]
    spice = res.work / "netgen" / "sl_nor2_1_lvs.spice"
    saved = spice.read_bytes()
    spice.unlink()
    try:
        v = netgen._one(next(m for m in members if m.name == "sl_nor2_1"), res.work / "netgen")
    finally:
        spice.write_bytes(saved)
    with pytest.raises(SiloopError, match="sl_nor2_1"):
        v.decided()


def test_attribution_on_planted_markers(planted, tmp_path):
    """A marker in a member's own cell goes to it whatever its variant; one between members fails
    the batch; a witness is not counted."""
    _, res = planted
    man = res.manifest
    inv = next(p for p in man.members if p.name == "sl_inv_1")
    wx0, wy0, wx1, wy1 = inv.witness["kit_drc"]
    items = [(drc.WITNESS_RULE, man.top, (wx0, wy0))]
    items += [(drc.WITNESS_RULE, man.top, (p.witness["kit_drc"][0], p.witness["kit_drc"][1]))
              for p in man.members if p.name != "sl_inv_1"]
    got = attribute(items + [("M1.b", "sl_inv_1:r0", (0.0, 0.0))], man, "kit_drc", drc.WITNESS_RULE)
    assert got["sl_inv_1"].counts == {"M1.b": 1} and not any(v.failed for n, v in got.items() if n != "sl_inv_1")
    x1 = max(p.region[2] for p in man.members)
    with pytest.raises(SiloopError, match="no member's region"):
        attribute(items + [("M1.b", man.top, (x1 + 50, 0.0))], man, "kit_drc", drc.WITNESS_RULE)
    with pytest.raises(SiloopError, match="no member owns"):
        attribute(items + [("M1.b", "sl_stranger", (0.0, 0.0))], man, "kit_drc", drc.WITNESS_RULE)


def test_garbled_report_items_fail(tmp_path):
    bad = tmp_path / "bad.lyrdb"
    bad.write_text("<report-database><categories/><items><item><category>'M1.b'</category>"
                   "<cell>x</cell><values><value>polygon: ()</value></values></item></items></report-database>")
    with pytest.raises(SiloopError, match="not understood"):
        read_items(bad)
    bad.write_text("<report-database><items/></report-database>")
    with pytest.raises(SiloopError, match="no categories"):
        read_items(bad)


def test_missing_or_bad_member_input_fails(tmp_path):
    build("all", quiet=True)
    good = built_cell("sl_inv_1")
    missing = Member("sl_lost", tmp_path / "nope.gds", "sl_inv_1")
    with pytest.raises(SiloopError, match="sl_lost"):
        assemble([good, missing], tmp_path, "sl_t", 160.0)
    with pytest.raises(SiloopError, match="given twice"):
        assemble([good, good], tmp_path, "sl_t", 160.0)
    wrong_top = Member("sl_wrong", good.gds, "sl_nosuch")
    with pytest.raises(SiloopError, match="no cell sl_nosuch"):
        assemble([wrong_top], tmp_path, "sl_t", 160.0)
    no_subckt = Member("sl_nosub", good.gds, "sl_inv_1", tmp_path / "empty.cdl", good.ports)
    (tmp_path / "empty.cdl").write_text("* nothing\n")
    with pytest.raises(SiloopError, match="no .SUBCKT"):
        lvs.schematic([no_subckt], "sl_t")
    with pytest.raises(SiloopError, match="not a cell name"):
        Member("bad name", good.gds, "sl_inv_1")


def test_members_stand_apart_by_more_than_the_reach(planted):
    _, res = planted
    boxes = [p.box for p in res.manifest.members]
    gap = res.manifest.gap
    r = longest_reach()
    assert gap == r.value + MARGIN and gap > r.value
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            dx = max(b[0] - a[2], a[0] - b[2])
            dy = max(b[1] - a[3], a[1] - b[3])
            assert max(dx, dy) >= gap - 1e-6, (a, b)


def test_longest_reach_is_the_largest_distance_rule_in_either_order():
    class E:
        def __init__(self, v, d, u="um"):
            self.value, self.description, self.unit, self.source = v, d, u, "planted"
    rules = {"A.s": E(150.0, "Min. A space: 150"), "B.s": E(20.0, "Max. space to tie = 20"),
             "C.w": E(1500.0, "Max. C width = 1500"), "D.a": E(9000.0, "Min. D space area", "um2")}
    for order in (list(rules.items()), list(reversed(rules.items()))):
        got = longest_of(dict(order))
        assert isinstance(got, Reach) and (got.rule, got.value) == ("A.s", 150.0)
    with pytest.raises(SiloopError):
        longest_of({"C.w": rules["C.w"]})
    assert gdstk is not None and layer("Metal5")     # the witness layer is a kit layer
