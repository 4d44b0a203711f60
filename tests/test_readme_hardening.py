"""README.md's hardening paragraph is what the product holds (siloop.readme_hardening): rendered
from lib/siloop.cdl, rules/hardening.toml and docs/reports/strike/hardening.md, it must be the
committed paragraph; it changes when a cell gains redundancy or the table's evidence its basis;
garbled inputs fail. And the spec's "each entry with the value chosen and the strike result that
justifies it": the entries whose evidence is a strike of a drawn layout, counted from the evidence
`siloop strike hardening` computes, stand in docs/unmet.md while they are fewer than all.
"""

import re
from pathlib import Path

import pytest

from siloop import readme_hardening as rh
from siloop.cells import catalogue
from siloop.errors import SiloopError
from siloop.strike import hardening
from siloop.template import load_hardening
from siloop.unmet import gate

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "storage"
EVIDENCE = rh.EVIDENCE.read_text()
BASIS = re.search(r"^Basis: .*$", EVIDENCE, re.M)[0]


def _evidence(tmp_path, text):
    p = tmp_path / "hardening.md"
    p.write_text(text)
    return p


def test_committed_paragraph_is_the_rendering():
    assert rh.paragraph(rh.README.read_text()) == rh.wrap(rh.render()), \
        "README.md's hardening paragraph is stale: run `python -m siloop.readme_hardening`"


def test_paragraph_says_what_the_committed_inputs_hold():
    """Read independently of the renderer: the CDL has no duplicated or interlocked storage (the
    flip-flops' loops counted here by their own regexes over the devices' gates), the evidence no
    struck entry, and the paragraph says so, with the table's values and the report's Qs."""
    text = " ".join(rh.paragraph(rh.README.read_text()).split())
    assert "No cell has redundancy" in text and "tap rings and storage-drain spacing:" in text
    assert "redundancy:" not in text.split("No cell has redundancy")[0]
    assert "none of the 3 was struck in a layout" in text
    qs = float(re.search(r"^Reference: Qs = ([\d.]+) fC", EVIDENCE, re.M)[1])
    assert f"Qs = {qs:.1f} fC" in text
    for k, v in load_hardening().items():
        assert f"{k} {v['value']:.2f} um" in text
    assert re.match(r"Basis: 0 of 3 entries struck in a layout", BASIS)
    cdl = (REPO / "lib" / "siloop.cdl").read_text()
    for ff, n in (("sl_dff_1", 24), ("sl_dff_2", 26)):
        body = re.search(rf"^\.SUBCKT {ff} .*?^\.ENDS$", cdl, re.M | re.S)[0]
        devices = re.findall(r"^M\S+ (\S+) (\S+) (\S+) ", body, re.M)
        assert len(devices) == n and f"{ff} ({n} devices)" in text
        gates = {g for _, g, _ in devices}
        assert not any(re.search(r"_[abc]$|^x[1-4]$", g) for g in gates)   # no copies, no DICE nodes
        assert {"m1", "m2", "s1", "s2"} <= gates


def test_a_redundant_cell_changes_the_paragraph(tmp_path):
    """sl_dff_2 replaced by the triple-redundant flip-flop in a copy of the CDL: the paragraph names
    it and redundancy as hardening, so the committed one would be stale; the DICE flip-flop too."""
    lib = (REPO / "lib" / "siloop.cdl").read_text()
    old = re.search(r"^\.SUBCKT sl_dff_2 .*?^\.ENDS$", lib, re.M | re.S)[0]
    for case, why in (("tmr_dff", "6 storage loops for the 2 latches its function needs)"),
                      ("dice_dff", "2 storage loops for the 2 latches its function needs, 8 nets restored from two places)")):
        new = (CASES / f"{case}.cdl").read_text().replace(f".SUBCKT {case}", ".SUBCKT sl_dff_2")
        cdl = tmp_path / f"{case}.cdl"
        cdl.write_text(lib.replace(old, new))
        text = " ".join(rh.render(cdl=cdl).split())
        assert "The hardening today is tap rings, storage-drain spacing and redundancy:" in text
        assert f"is in sl_dff_2 ({why}" in text, text
        assert "No cell has redundancy" not in text
        assert "the other flip-flops sl_dff_1 (24 devices) holds its bit" in text
        assert rh.wrap(rh.render(cdl=cdl)) != rh.paragraph(rh.README.read_text())


@pytest.mark.parametrize("basis, says", [
    ("Basis: 3 of 3 entries struck in a layout (storage_drain_spacing, tap_distance, guard_ring_width); "
     "the rows' sources: layout strike.", "each of the 3 was struck in a layout at its value and past it"),
    ("Basis: 1 of 3 entries struck in a layout (tap_distance); the rows' sources: collection model, "
     "layout strike.", "1 of the 3 (tap_distance) were struck in a layout; the others' results come from a stated model"),
])
def test_the_evidence_basis_changes_the_paragraph(tmp_path, basis, says):
    text = " ".join(rh.render(evidence_md=_evidence(tmp_path, EVIDENCE.replace(BASIS, basis))).split())
    assert says in text and "none of the 3" not in text


def test_the_unmet_rows_it_names_are_read_from_the_list():
    from siloop.unmet import rows
    listed = rows()
    text = " ".join(rh.render(unmet=listed).split())
    assert "triple-redundant flip-flop of the spec's next release is listed" in text
    assert "simulated, and `docs/unmet.md` lists it." in text
    for start, gone in ((rh.TMR_ROW, "triple-redundant flip-flop of the spec's next release"),
                        (rh.STRUCK_ROW, "`docs/unmet.md` lists it")):
        fewer = {f: r for f, r in listed.items() if not f.startswith(start)}
        assert len(fewer) == len(listed) - 1
        text = " ".join(rh.render(unmet=fewer).split())
        assert gone not in text


def test_another_qs_changes_the_paragraph(tmp_path):
    qs = re.search(r"^Reference: Qs = ([\d.]+) fC", EVIDENCE, re.M)[1]
    ev = EVIDENCE.replace(f"Reference: Qs = {qs} fC", "Reference: Qs = 123.4 fC", 1)
    text = " ".join(rh.render(evidence_md=_evidence(tmp_path, ev)).split())
    assert "Qs = 123.4 fC" in text and f"Qs = {qs} fC" not in text


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("Reference: ", "Ref: ", 1),
    lambda t: t.replace("Basis: ", "Bases: ", 1),
    lambda t: t.replace("# Hardening table: strike evidence", "# Hardening", 1),
    lambda t: t.replace("(sl_dff_1, typ)", "(sl_dff_2, typ)", 1),
    lambda t: t.replace("Assumed, not calibrated for SG13G2", "Assumed", 1),
    lambda t: "",
])
def test_garbled_evidence_fails(tmp_path, garble):
    bad = garble(EVIDENCE)
    assert bad != EVIDENCE
    with pytest.raises(SiloopError, match="hardening.md"):
        rh.render(evidence_md=_evidence(tmp_path, bad))


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(SiloopError, match="missing"):
        rh.render(evidence_md=tmp_path / "none.md")
    with pytest.raises(SiloopError, match="missing"):
        rh.render(cdl=tmp_path / "none.cdl")
    table = load_hardening()
    del table["tap_distance"]
    with pytest.raises(SiloopError, match="tap_distance"):
        rh.render(table=table)


@pytest.mark.parametrize("garble", [
    lambda t: t.replace(rh.BEGIN, "", 1),
    lambda t: t.replace(rh.END, "", 1),
    lambda t: t + "\n" + rh.BEGIN + "\nx\n" + rh.END + "\n",
    lambda t: t.split(rh.BEGIN)[0] + rh.BEGIN + "\n\n" + rh.END + t.split(rh.END)[1],
])
def test_readme_without_one_paragraph_fails(garble):
    text = rh.README.read_text()
    with pytest.raises(SiloopError, match="README.md"):
        rh.paragraph(garble(text), "README.md")


def test_rewrite_replaces_only_the_paragraph():
    text = rh.README.read_text()
    out = rh.rewritten(text, "new words")
    assert rh.paragraph(out) == "new words"
    assert out.split(rh.BEGIN)[0] == text.split(rh.BEGIN)[0]
    assert out.split(rh.END)[1] == text.split(rh.END)[1]


# ------------------------------------------------------- the spec's strike results, counted

def _record(qs=25.5):
    return {"cell": "sl_dff_1", "corner": "typ", "key": None, "results": [{"qcrit_fC": qs}, {"qcrit_fC": None}]}


def test_hardening_values_struck_in_layout():
    ev = hardening.evidence("sl_dff_1", "typ", _record())
    struck = hardening.struck_in_layout(ev)
    n = len(hardening.ENTRIES)
    gate("hardening table values justified by strikes of the layout (SPEC: each entry with the strike "
         "result that justifies it)", met=len(struck) == n,
         measured=f"{len(struck)} of {n} entries struck in a layout", rel=0)


def test_struck_entries_are_counted_from_their_rows():
    """Rows planted as layout strikes: an entry counts only when all its rows are; one entry alone."""
    ev = hardening.evidence("sl_dff_1", "typ", _record())
    assert hardening.struck_in_layout(ev) == []
    for k in hardening.ENTRIES:
        planted = {**ev, k: [dict(r, source=hardening.STRUCK) for r in ev[k]]}
        assert hardening.struck_in_layout(planted) == [k]
        half = {**ev, k: [dict(ev[k][0], source=hardening.STRUCK)] + ev[k][1:]}
        assert hardening.struck_in_layout(half) == []
    every = {**ev, **{k: [dict(r, source=hardening.STRUCK) for r in ev[k]] for k in hardening.ENTRIES}}
    assert hardening.struck_in_layout(every) == list(hardening.ENTRIES)
    assert hardening.basis(every).startswith("Basis: 3 of 3 entries struck in a layout")
    assert hardening.basis(ev).startswith("Basis: 0 of 3 entries struck in a layout; the rows' sources: collection model.")


def test_catalogue_is_what_the_paragraph_reads():
    """The flip-flops the paragraph names as holding storage pairs are the catalogue's."""
    text = " ".join(rh.paragraph(rh.README.read_text()).split())
    stored = sorted(n for n, s in catalogue().items() if s.storage)
    assert f"in {' and '.join(stored)})" in text
