"""Our hardening deck (tech/klayout/siloop_hardening.drc): clean on every cell, the abutment pair
array and strip and the storage case (their verdicts in the sign-off batch, tests/conftest.py),
reads its values from rules/hardening.toml, and fires on the synthetic storage case when the table
asks for more than the layout gives.

Slow: runs KLayout in batch.
"""

import os
import subprocess

import pytest

from siloop.build import build
from siloop.cells import catalogue
from siloop.damage.cases import storage_case
from siloop.signoff import ARRAY
from siloop.template import HARDENING
from siloop.verify.hardening import DECK, run_hardening

pytestmark = pytest.mark.slow
CELLS = list(catalogue())


@pytest.mark.parametrize("name", CELLS)
def test_deck_clean_on_cell(signoff, name):
    v = signoff.verdict("deck", name)
    assert not v.failed, f"{name}: hardening deck {v.detail}"


@pytest.mark.parametrize("name", [ARRAY, "sl_abut_strip", "sl_case_latch"])
def test_deck_clean_on_arrays_and_case(signoff, name):
    v = signoff.verdict("deck", name)
    assert not v.failed, f"{name}: hardening deck {v.detail}"


def _table(tmp_path, **values):
    """A copy of rules/hardening.toml with some `value =` lines replaced."""
    text, section, out = HARDENING.read_text(), None, []
    for line in text.splitlines():
        if line.startswith("["):
            section = line.strip("[] ")
        if line.startswith("value =") and section in values:
            line = f"value = {values[section]}"
        out.append(line)
    p = tmp_path / "hardening.toml"
    p.write_text("\n".join(out) + "\n")
    return p


def _deck(gds, top, report, table=None, pairs=None):
    cmd = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}",
           "-rd", f"topcell={top}"]
    if table:
        cmd += ["-rd", f"hardening={table}"]
    if pairs:
        cmd += ["-rd", "pairs=" + ";".join(f"{a}:{b}" for a, b in pairs)]
    return subprocess.run(cmd, capture_output=True, text=True)


def _rules(report):
    from siloop.verify.drc import parse_lyrdb
    return parse_lyrdb(report)


def test_storage_case_clean_at_table_spacing(tmp_path):
    c = storage_case()
    r = run_hardening(c.gds, c.name, tmp_path, pairs=list(c.spec.storage))
    assert r.total == 0, r.counts
    assert len(c.layout.shapes.marks) == 4      # both drains of Q and QN in both rows are marked


def test_deck_reads_spacing_from_table(tmp_path):
    """The same layout fails STOR.a once the table's spacing exceeds the drawn ~1.2 um."""
    c = storage_case()
    rep = tmp_path / "r.lyrdb"
    p = _deck(c.gds, c.name, rep, table=_table(tmp_path, storage_drain_spacing=2.0), pairs=c.spec.storage)
    assert p.returncode == 0, p.stderr
    assert _rules(rep).get("STOR.a", 0) >= 2, _rules(rep)


def test_deck_reads_tap_distance_from_table(tmp_path):
    c = storage_case()
    rep = tmp_path / "r.lyrdb"
    p = _deck(c.gds, c.name, rep, table=_table(tmp_path, tap_distance=0.2))
    assert p.returncode == 0, p.stderr
    got = _rules(rep)
    assert got.get("TAP.a", 0) >= 1 and got.get("TAP.b", 0) >= 1, got


def test_deck_pairs_limit_the_storage_rule(tmp_path):
    """With a pair list that does not name (Q, QN) the spacing rule does not compare them."""
    c = storage_case()
    rep = tmp_path / "r.lyrdb"
    p = _deck(c.gds, c.name, rep, table=_table(tmp_path, storage_drain_spacing=2.0), pairs=[("m1", "m2")])
    assert p.returncode == 0, p.stderr
    assert "STOR.a" not in _rules(rep)


def test_deck_bad_input_one_line_error(tmp_path):
    p = _deck(tmp_path / "missing.gds", "x", tmp_path / "r.lyrdb")
    assert p.returncode != 0
    assert "siloop_hardening.drc: error: input not found" in p.stderr
    assert not (tmp_path / "r.lyrdb").exists()


def test_cli_unknown_cell_fails():
    p = subprocess.run(["siloop", "hardening", "sl_nosuch"], capture_output=True, text=True,
                       env={**os.environ, "PATH": f"{os.path.dirname(os.sys.executable)}:{os.environ['PATH']}"})
    assert p.returncode == 1
    assert p.stderr.strip().count("\n") == 0 and "unknown cell" in p.stderr


def test_storage_case_is_kit_clean(signoff):
    """The synthetic latch is a real layout: kit DRC clean and kit LVS matched against its CDL
    (its verdicts in the sign-off batch)."""
    drc, lvs = signoff.verdict("kit_drc", "sl_case_latch"), signoff.verdict("kit_lvs", "sl_case_latch")
    assert not drc.failed, drc.detail
    assert not lvs.failed, lvs.detail


def test_storage_rule_pairs_drains_of_one_cell_only(tmp_path):
    """Two flip-flops stacked on a shared VSS rail (the upper one mirrored, as rows are placed):
    the s2 drain of one beside the m1 drain of the other belongs to no latch, so STOR.a counts
    only what each cell alone has; with the table's spacing above the drawn one, each cell's own
    pairs are still caught, once per cell."""
    import gdstk
    from siloop.build import cell_dir
    from siloop.template import template
    build("sl_dff_1", quiet=True)
    src = gdstk.read_gds(str(cell_dir("sl_dff_1") / "sl_dff_1.gds"))
    cell = next(c for c in src.cells if c.name == "sl_dff_1")
    from siloop.cells import get
    from siloop.layout.cell import generate
    t = template()
    marks = {m[0].split(":")[1]: m[1] for m in generate(get("sl_dff_1")).shapes.marks}
    # the lower cell sits so that its s1 drain faces the upper cell's s2 drain across the rail
    dx = round((marks["s2"] - marks["s1"]) / t.site_w) * t.site_w
    top = gdstk.Cell("two_ff")
    top.add(gdstk.Reference(cell, (0, 0)), gdstk.Reference(cell, (dx, 0), x_reflection=True))
    lib = gdstk.Library()
    lib.add(top, *src.cells)
    gds = tmp_path / "two_ff.gds"
    lib.write_gds(str(gds))
    pairs = [("m1", "m2"), ("s1", "s2")]
    rep = tmp_path / "ok.lyrdb"
    p = _deck(gds, "two_ff", rep, pairs=pairs)
    assert p.returncode == 0, p.stderr
    assert "STOR.a" not in _rules(rep), _rules(rep)
    alone = tmp_path / "alone.lyrdb"
    big = _table(tmp_path, storage_drain_spacing=4.0)
    assert _deck(cell_dir("sl_dff_1") / "sl_dff_1.gds", "sl_dff_1", alone, table=big, pairs=pairs).returncode == 0
    both = tmp_path / "both.lyrdb"
    assert _deck(gds, "two_ff", both, table=big, pairs=pairs).returncode == 0
    n = _rules(alone).get("STOR.a", 0)
    assert n >= 1 and _rules(both).get("STOR.a", 0) == 2 * n, (_rules(alone), _rules(both))
