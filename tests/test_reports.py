"""Every committed generated file has a check that holds it to the current sources (siloop.committed),
the stamp line of a committed report catches an edit and a change of inputs (siloop.reportstamp),
and a strike report's input key follows the code and the netlist it depends on (siloop.srcdeps,
siloop.strike.keys). The regenerations themselves run in tests/test_strike.py and test_block.py."""

from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from siloop import committed, reportstamp, srcdeps
from siloop.datasheet.command import DATA
from siloop.strike import keys
from siloop.unmet import gate

REPO = Path(__file__).resolve().parents[1]


def test_every_committed_file_is_held():
    files = committed.scanned_files()
    assert len(files) > 100
    orphans = [f for f in files if not committed.entry_of(f)]
    twice = [f for f in files if len(committed.entry_of(f)) > 1]
    assert not orphans, f"committed files no check holds to the sources (add them to siloop.committed): {orphans}"
    assert not twice, twice
    for e in committed.ENTRIES:
        assert any(committed._match(e.pattern, f) for f in files), f"{e.pattern}: no such file"
        for t in e.tests:
            path, name = t.split("::")
            assert re.search(rf"^def {name}\(", (REPO / path).read_text(), re.M), f"{t}: no such test"


def test_a_new_report_without_an_entry_is_an_orphan(tmp_path):
    (tmp_path / "docs" / "reports").mkdir(parents=True)
    (tmp_path / "lib").mkdir()
    for rel in ("docs/reports/damage.md", "docs/reports/new_report.md", "lib/siloop.lef"):
        (tmp_path / rel).write_text("x\n")
    files = committed.scanned_files(tmp_path)
    assert [f for f in files if not committed.entry_of(f)] == ["docs/reports/new_report.md"]


def test_reports_readme_is_the_registry():
    assert (REPO / "docs" / "reports" / "README.md").read_text() == committed.render(), \
        "docs/reports/README.md is stale: run `python -m siloop.committed`"


def test_datasheet_records_carry_no_input_key():
    """The datasheets' own figures are neither regenerated in CI nor keyed to their inputs."""
    recs = sorted(DATA.glob("*.json"))
    unkeyed = [p.stem for p in recs if '"key"' not in p.read_text()]
    gate("datasheet figures held to the current sources (docs/datasheets/data: our delays, energies, "
         "leakage, pin capacitances, Qcrit)", met=not unkeyed,
         measured=f"{len(unkeyed)} of {len(recs)} records neither regenerated in CI nor keyed to their inputs", rel=0)


# ---------------------------------------------------------------- the stamp line

BODY = "# A report\n\n| x | 1.5 |\n| y | 24.2 |\n"


def test_stamp_round_trip_and_body():
    text = reportstamp.stamp(BODY, "siloop strike sl_inv_1 --corner typ", "abc123")
    st = reportstamp.read(text)
    assert (st.command, st.key, st.body) == ("siloop strike sl_inv_1 --corner typ", "abc123", BODY)
    assert st.recorded == st.now == reportstamp.digest(BODY)
    assert re.fullmatch(r"\d{4}-\d\d-\d\d", st.date) and st.tree
    assert reportstamp.problems(text, "abc123", "r.md") == []


def test_one_number_edited_fails_on_the_digest():
    text = reportstamp.stamp(BODY, "siloop x", "k1").replace("24.2", "24.3")
    (why,) = reportstamp.problems(text, "k1", "r.md")
    assert "changed after `siloop x` wrote it" in why


def test_other_inputs_fail_on_the_key_and_name_the_command():
    text = reportstamp.stamp(BODY, "siloop strike sl_dff_1 --corner typ", "k1")
    (why,) = reportstamp.problems(text, "k2", "r.md")
    assert "other inputs" in why and "run `siloop strike sl_dff_1 --corner typ`" in why


@pytest.mark.parametrize("garble", ["drop", "key", "blank"])
def test_missing_or_garbled_stamp_fails(garble):
    text = reportstamp.stamp(BODY, "siloop x", "k1")
    lines = text.rstrip("\n").split("\n")
    if garble == "drop":
        text = "\n".join(lines[:-2]) + "\n"
    elif garble == "key":
        text = text.replace("inputs k1,", "inputs k1")
    else:
        text = "\n".join(lines[:-2] + [lines[-1]]) + "\n"
    (why,) = reportstamp.problems(text, "k1", "r.md")
    assert why == "r.md: its last line is not a `Made by ...` stamp"


# ---------------------------------------------------------------- the input keys

def test_campaign_sources_are_the_strike_code_it_imports():
    mods = srcdeps.closure(("siloop.strike.campaign",), keys.STOP)
    assert {"siloop.strike.qcrit", "siloop.strike.pulse", "siloop.strike.deck", "siloop.strike.states",
            "siloop.spice.ngspice", "siloop.verify.function"} <= set(mods)
    assert not set(mods) & keys.STOP
    assert "siloop.strike.divider" not in mods and "siloop.strike.hardening" not in mods
    assert "siloop.strike.collection" in srcdeps.closure(("siloop.strike.hardening",), keys.STOP)


def test_a_changed_source_changes_the_digest_and_an_unrelated_one_does_not(tmp_path):
    src = tmp_path / "src"
    shutil.copytree(srcdeps.SRC / "siloop", src / "siloop")
    before = srcdeps.digest(("siloop.strike.campaign",), keys.STOP, src)
    assert before == srcdeps.digest(("siloop.strike.campaign",), keys.STOP)
    (src / "siloop" / "strike" / "hardening.py").write_text("# changed\n")
    assert srcdeps.digest(("siloop.strike.campaign",), keys.STOP, src) == before
    q = src / "siloop" / "strike" / "pulse.py"
    q.write_text(q.read_text() + "\n# changed\n")
    assert srcdeps.digest(("siloop.strike.campaign",), keys.STOP, src) != before


def test_campaign_key_follows_netlist_cell_and_corner(monkeypatch):
    from siloop.strike import netlist
    from siloop.strike.cellsrc import cell_info

    class Ex:
        digest = "d1"

    monkeypatch.setattr(netlist, "extracted", lambda info: Ex())
    k = keys.campaign("sl_inv_1", "typ")
    assert k != keys.campaign("sl_inv_1", "slow") and k != keys.campaign("sl_nor2_1", "typ")
    Ex.digest = "d2"
    assert keys.campaign("sl_inv_1", "typ") != k
    assert cell_info("sl_inv_1").name == "sl_inv_1"


def test_report_key_follows_each_record():
    a = keys.cell_report({"typ": "k1", "slow": "k2"})
    assert a == keys.cell_report({"slow": "k2", "typ": "k1"})
    assert a != keys.cell_report({"typ": "k1", "slow": "k3"})
    assert a != keys.cell_report({"typ": "k1"})
    assert a != keys.cell_report({"typ": "k1", "slow": None})
    assert keys.hardening("k1") != keys.hardening("k2")
