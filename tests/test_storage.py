"""The storage of each cell read from its CDL (siloop.verify.storage): the library's loops are the
storage pairs its specs name (the pairs our hardening deck measures), no cell of the library holds
a bit twice, and the reading tells redundancy from a plain latch on structures written for it
(tests/cases/storage: a triple-redundant flip-flop, a DICE flip-flop, a flip-flop with a second
slave, one whose master loop has four stages), each term of the verdict on each side.
"""

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from siloop.cells import catalogue
from siloop.errors import SiloopError
from siloop.verify import storage as st

REPO = Path(__file__).resolve().parents[1]
CDL = REPO / "lib" / "siloop.cdl"
CASES = REPO / "tests" / "cases" / "storage"
SPECS = catalogue()


def _ff(name, pairs=()):
    """A spec as the reading plans from it: an edge-triggered flip-flop clocked by CLK."""
    return SimpleNamespace(name=name, kind="seq", clock="CLK", storage=tuple(pairs))


def _case(name, pairs=()):
    sub = st.read_cdl((CASES / f"{name}.cdl").read_text(), name)[name]
    return st.storage(sub, _ff(name, pairs))


def _subckt(cell):
    return re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS$", CDL.read_text(), re.M | re.S)[0]


def test_library_loops_are_the_spec_pairs_and_none_is_redundant():
    lib = st.library(CDL, SPECS)
    assert set(lib) == set(SPECS)
    disagree = {n: (s.loops, s.named) for n, s in lib.items() if not s.pairs_agree}
    assert not disagree, f"storage loops in the CDL that the spec does not name, or the reverse: {disagree}"
    assert [n for n, s in lib.items() if s.redundant] == []
    stored = {n: s.loops for n, s in lib.items() if s.loops}
    assert stored == {"sl_dff_1": (("m1", "m2"), ("s1", "s2")), "sl_dff_2": (("m1", "m2"), ("s1", "s2"))}
    assert (lib["sl_dff_1"].devices, lib["sl_dff_2"].devices) == (24, 26)
    # drive: sl_inv_4's four fingers, sl_ebuf_2's two stacked branches; sl_inv_1 and sl_nor2_1 none
    assert lib["sl_inv_4"].parallel == (("MN0", "MN1", "MN2", "MN3"), ("MP0", "MP1", "MP2", "MP3"))
    assert lib["sl_ebuf_2"].parallel == (("MN1+MN2", "MN3+MN4"), ("MP1+MP2", "MP3+MP4"))
    assert lib["sl_inv_1"].parallel == lib["sl_nor2_1"].parallel == ()


def _write(tmp_path, text):
    p = tmp_path / "lib.cdl"
    p.write_text(text)
    return p


def test_a_planted_redundant_cell_is_named_alone(tmp_path):
    """sl_dff_2 replaced in a copy of the library CDL by the triple-redundant flip-flop: that cell
    alone reads redundant (and its loops disagree with its spec's pairs); the rest as before."""
    tmr = (CASES / "tmr_dff.cdl").read_text().replace(".SUBCKT tmr_dff", ".SUBCKT sl_dff_2")
    tmr = "\n".join(ln for ln in tmr.splitlines() if not ln.startswith("*") or ln.startswith("*.PININFO"))
    text = CDL.read_text().replace(_subckt("sl_dff_2"), tmr)
    lib = st.library(_write(tmp_path, text), SPECS)
    assert [n for n, s in lib.items() if s.redundant] == ["sl_dff_2"]
    assert [n for n, s in lib.items() if not s.pairs_agree] == ["sl_dff_2"]


def test_a_broken_loop_disagrees_with_the_spec_alone(tmp_path):
    """sl_dff_1's slave feedback gated by the master instead (no slave loop) in a copy: sl_dff_1
    alone disagrees with its spec's pairs; a spec naming other nets disagrees likewise."""
    sub = _subckt("sl_dff_1")
    broken = sub.replace("MN3 x6 s2 s1", "MN3 x6 m2 s1").replace("MP3 y6 s2 s1", "MP3 y6 m2 s1")
    assert broken != sub
    lib = st.library(_write(tmp_path, CDL.read_text().replace(sub, broken)), SPECS)
    assert [n for n, s in lib.items() if not s.pairs_agree] == ["sl_dff_1"]
    assert lib["sl_dff_1"].loops == (("m1", "m2"),)
    renamed = dict(SPECS)
    renamed["sl_dff_2"] = _ff("sl_dff_2", (("m1", "m2"), ("s1", "Q")))
    lib = st.library(CDL, renamed)
    assert [n for n, s in lib.items() if not s.pairs_agree] == ["sl_dff_2"]


@pytest.mark.parametrize("name, loops, interlocked, redundant", [
    ("tmr_dff", 6, 0, True),          # loops past the two latches (term 1), none interlocked
    ("dff_two_slaves", 3, 0, True),   # one loop past (term 1 just past)
    ("dice_dff", 2, 8, True),         # the two loops needed (term 1 inside), every node from two (term 2)
    ("ring4_dff", 2, 0, False),       # two loops, each node gated by one other (both terms inside)
])
def test_redundancy_read_from_the_structure(name, loops, interlocked, redundant):
    s = _case(name)
    assert (len(s.loops), len(s.interlocked), s.redundant) == (loops, interlocked, redundant), s
    assert s.needed == 2


def test_interlock_counts_gaters_inside_the_loop():
    """A DICE node is gated by its two neighbours; in ring4_dff each node by one (m1 also by the
    clocks and D, which are not loop nets)."""
    dice, ring = _case("dice_dff"), _case("ring4_dff")
    assert dice.loops == (("x1", "x2", "x3", "x4"), ("y1", "y2", "y3", "y4"))
    assert ring.loops == (("m1", "m2", "m3", "m4"), ("s1", "s2"))
    g = st.net_graph(st.read_cdl((CASES / "ring4_dff.cdl").read_text())["ring4_dff"])
    assert {"D", "CLK", "cb", "m4"} <= set(g.predecessors("m1"))


def test_needed_latches_come_from_the_spec():
    """The same plain flip-flop netlist read against a spec that needs no storage: its loops are not
    redundancy but storage the spec does not name; a kind with no plan is an error."""
    sub = st.read_cdl(CDL.read_text())["sl_dff_1"]
    as_logic = st.storage(sub, SimpleNamespace(name="x", kind="logic", clock="", storage=()))
    assert (as_logic.needed, as_logic.redundant, as_logic.pairs_agree) == (0, False, False)
    for spec in (SimpleNamespace(name="k", kind="keeper", clock="", storage=()),
                 SimpleNamespace(name="l", kind="seq", clock="", storage=())):
        with pytest.raises(SiloopError, match="no storage plan"):
            st.storage(sub, spec)


@pytest.mark.parametrize("garble, match", [
        (lambda t: t.rsplit(".ENDS", 1)[0], "no .ENDS"),
    (lambda t: t.replace("*.PININFO Q:O D:I CLK:I VDD:B VSS:B", "*.PININFO Q:O D:I CLK:I", 1), "no \\*.PININFO|rails"),
    (lambda t: t.replace("MN0 m1 D x1 VSS", "MN0 m1 D", 1), "unparsed device"),
    (lambda t: t.replace("MN1 x1", "R1 x1", 1), "unparsed line"),
    (lambda t: "garbage\n" + t, "unparsed line outside"),
    (lambda t: t.replace("MN1 x1", ".SUBCKT inner a\nMN1 x1", 1), "inner inside sl_dff_1"),
    (lambda t: t.replace(".SUBCKT sl_dff_1 Q D CLK VDD VSS", ".SUBCKT", 1), "unparsed line"),
])
def test_garbled_cdl_fails(garble, match):
    text = _subckt("sl_dff_1") + "\n"
    bad = garble(text)
    assert bad != text
    with pytest.raises(SiloopError, match=match):
        st.read_cdl(bad, "x.cdl")


def test_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(SiloopError, match="no subcircuit for sl_dff_2"):
        st.library(_write(tmp_path, CDL.read_text().replace(_subckt("sl_dff_2"), "")), SPECS)
    with pytest.raises(SiloopError, match="missing"):
        st.library(tmp_path / "none.cdl", SPECS)
