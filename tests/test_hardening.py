"""Our hardening deck (tech/klayout/siloop_hardening.drc): clean on every cell, the abutment pair
array and strip and the storage case (their verdicts in the sign-off batch, tests/conftest.py),
reads its values from rules/hardening.toml, and fires on the synthetic storage case when the table
asks for more than the layout gives.

Slow: runs KLayout in batch.
"""

import os
import subprocess

import pytest

import deckcopy
from siloop.build import build
from siloop.cells import catalogue
from siloop.damage.cases import storage_case
from siloop.errors import SiloopError
from siloop.signoff import ARRAY
from siloop.verify.hardening import DECK, pairs_arg, run_hardening, storage_arg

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


def _deck(gds, top, report, table=None, pairs=None, storage=None, extra=()):
    cmd = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}",
           "-rd", f"topcell={top}", *extra]
    if table:
        cmd += ["-rd", f"hardening={table}"]
    cmd += pairs_arg(pairs or ()) + storage_arg(storage or {})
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
    table = deckcopy.table(tmp_path, storage_drain_spacing=2.0)
    p = _deck(c.gds, c.name, rep, table=table, pairs=c.spec.storage)
    assert p.returncode == 0, p.stderr
    assert _rules(rep).get("STOR.a", 0) >= 2, _rules(rep)


def test_deck_reads_tap_distance_from_table(tmp_path):
    c = storage_case()
    rep = tmp_path / "r.lyrdb"
    p = _deck(c.gds, c.name, rep, table=deckcopy.table(tmp_path, tap_distance=0.2))
    assert p.returncode == 0, p.stderr
    got = _rules(rep)
    assert got.get("TAP.a", 0) >= 1 and got.get("TAP.b", 0) >= 1, got


def test_deck_pairs_limit_the_storage_rule(tmp_path):
    """With a pair list that does not name (Q, QN) the spacing rule does not compare them; the
    pair it names has no marked drain in the case, so it is reported unmeasured (STOR.c)."""
    c = storage_case()
    rep = tmp_path / "r.lyrdb"
    table = deckcopy.table(tmp_path, storage_drain_spacing=2.0)
    p = _deck(c.gds, c.name, rep, table=table, pairs=[("m1", "m2")])
    assert p.returncode == 0, p.stderr
    assert "STOR.a" not in _rules(rep)
    assert _rules(rep).get("STOR.c") == 1 and f"pair m1:m2 of {c.name} not measured" in p.stdout, p.stdout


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
    p = _deck(gds, "two_ff", rep, storage={"sl_dff_1": pairs})
    assert p.returncode == 0, p.stderr
    assert "STOR.a" not in _rules(rep) and "STOR.c" not in _rules(rep), _rules(rep)
    alone = tmp_path / "alone.lyrdb"
    big = deckcopy.table(tmp_path, storage_drain_spacing=4.0)
    assert _deck(cell_dir("sl_dff_1") / "sl_dff_1.gds", "sl_dff_1", alone, table=big, pairs=pairs).returncode == 0
    both = tmp_path / "both.lyrdb"
    assert _deck(gds, "two_ff", both, table=big, storage={"sl_dff_1": pairs}).returncode == 0
    n = _rules(alone).get("STOR.a", 0)
    assert n >= 1 and _rules(both).get("STOR.a", 0) == 2 * n, (_rules(alone), _rules(both))


# STOR.c: a storage pair the deck is given but cannot measure (a net with no marked drain in the
# cell's placement) fails that cell, naming the pair; the deck never takes the pairs from the layout.

DFF = "sl_dff_1"


def _dff_copy(tmp_path, unmark=(), name=DFF, out="copy.gds"):
    """A copy of the built flip-flop, its top cell named ``name``, with the storage marks of the
    nets ``unmark`` deleted (nothing else changed)."""
    from siloop.build import cell_dir
    from siloop.damage import gdsops
    build(DFF, quiet=True)
    lib, cell = gdsops.load(cell_dir(DFF) / f"{DFF}.gds", DFF)
    gone = gdsops.remove_storage_marks(cell, set(unmark))
    assert gone >= len(unmark), "a net to unmark has no storage mark in the built cell"
    cell.name = name
    return gdsops.save(lib, tmp_path / out), gone


def _pairs():
    from siloop.cells import get
    pairs = [tuple(p) for p in get(DFF).storage]
    assert len(pairs) == 2, pairs          # the cases below plant one failing pair beside a good one
    return pairs


def test_unmarked_flip_flop_fails_by_file_and_by_hand(tmp_path):
    """The flip-flop with every storage mark deleted: `siloop hardening FILE.gds --top` and the
    deck run by hand with the pairs fail it, naming both pairs; the marked original passes both."""
    pairs = _pairs()
    bare, n = _dff_copy(tmp_path, unmark={x for p in pairs for x in p})
    good, _ = _dff_copy(tmp_path, out="good.gds")
    env = {**os.environ, "PATH": f"{os.path.dirname(os.sys.executable)}:{os.environ['PATH']}"}
    cli = subprocess.run(["siloop", "hardening", str(bare), "--top", DFF], capture_output=True, text=True, env=env)
    assert cli.returncode == 1 and cli.stderr.strip().count("\n") == 0, (cli.returncode, cli.stderr)
    assert "'STOR.c': 2" in cli.stderr, cli.stderr
    for a, b in pairs:
        assert f"storage pair {a}:{b} of {DFF} not measured" in cli.stderr, cli.stderr
    ok = subprocess.run(["siloop", "hardening", str(good), "--top", DFF], capture_output=True, text=True, env=env)
    assert ok.returncode == 0 and ok.stdout.strip() == f"{DFF}: clean", (ok.returncode, ok.stdout, ok.stderr)
    for how in ({"pairs": pairs}, {"storage": {DFF: pairs}}):
        rep = tmp_path / f"{next(iter(how))}.lyrdb"
        p = _deck(bare, DFF, rep, **how)
        assert p.returncode == 0, p.stderr
        assert _rules(rep) == {"STOR.c": 2}, (how, _rules(rep))
        rep_ok = tmp_path / f"{next(iter(how))}_ok.lyrdb"
        assert _deck(good, DFF, rep_ok, **how).returncode == 0
        assert _rules(rep_ok) == {}, (how, _rules(rep_ok))


@pytest.mark.parametrize("net", ["m1", "m2", "s1", "s2"])
def test_one_unmarked_net_fails_its_pair_alone(tmp_path, net):
    """Each net of each pair unmarked in turn: exactly that pair is unmeasured and named with the
    net, the other pair is measured; the catalogue's pairs reach the deck by default."""
    pairs = _pairs()
    assert any(net in p for p in pairs), pairs
    gds, _ = _dff_copy(tmp_path, unmark={net})
    r = run_hardening(gds, DFF, tmp_path / "run")
    pair = next(p for p in pairs if net in p)
    assert r.counts == {"STOR.c": 1} and r.sites == 1, (r.counts, r.sites)
    assert len(r.notes) == 1 and r.notes[0].startswith(
        f"storage pair {pair[0]}:{pair[1]} of {DFF} not measured: no drain marked siloop_storage:<net> for {net} ("), r.notes


@pytest.mark.parametrize("bare_first", [True, False])
def test_one_placement_unmarked_among_marked(tmp_path, bare_first):
    """A block of three placements: the marked cell twice (once mirrored) and an unmarked copy of
    it under another name, in either order. Only the unmarked one fails, once per pair, its items
    inside its own placement: a marked drain of the same net in the next cell does not count."""
    import gdstk
    pairs = _pairs()
    good, _ = _dff_copy(tmp_path, name="ff_marked", out="good.gds")
    bare, _ = _dff_copy(tmp_path, unmark={x for p in pairs for x in p}, name="ff_bare", out="bare.gds")
    cells = {n: next(c for c in gdstk.read_gds(str(g)).cells if c.name == n)
             for n, g in (("ff_marked", good), ("ff_bare", bare))}
    order = ["ff_bare", "ff_marked"] if bare_first else ["ff_marked", "ff_bare"]
    from siloop.layers import layer
    prb = layer("prBoundary")
    (bx0, _), (w, _) = next(p for p in cells["ff_marked"].polygons if (p.layer, p.datatype) == prb).bounding_box()
    assert bx0 == 0
    top = gdstk.Cell("blk")
    for i, n in enumerate(order):
        top.add(gdstk.Reference(cells[n], (i * w, 0)))
    top.add(gdstk.Reference(cells["ff_marked"], (3 * w, 0), rotation=3.141592653589793, x_reflection=True))
    lib = gdstk.Library()
    lib.add(top, *cells.values())
    gds = tmp_path / "blk.gds"
    lib.write_gds(str(gds))
    r = run_hardening(gds, "blk", tmp_path / "run", storage={"ff_marked": pairs, "ff_bare": pairs})
    assert r.counts == {"STOR.c": 2} and r.sites == 3, (r.counts, r.sites)
    x0 = order.index("ff_bare") * w
    for (a, b), note in zip(pairs, r.notes):
        assert note.startswith(f"storage pair {a}:{b} of ff_bare not measured"), r.notes
        assert note.endswith(f"(at ({x0:g},0;{x0 + w:g},5.04))"), (note, x0, w)
    twin = run_hardening(gds, "blk", tmp_path / "twin", storage={"ff_marked": pairs})
    assert twin.clean and twin.sites == 2, (twin.counts, twin.sites)


@pytest.mark.parametrize("arg", ["pairs=m1", "pairs=m1:m1", "pairs=m1:m2:s1", "storage=sl_dff_1",
                                 "storage==m1:m2", "storage=sl_dff_1=m1", "storage=sl_dff_1=m1:m2;sl_dff_1=s1:s2"])
def test_garbled_storage_pairs_fail_one_line(tmp_path, arg):
    gds, _ = _dff_copy(tmp_path)
    rep = tmp_path / "r.lyrdb"
    p = _deck(gds, DFF, rep, extra=("-rd", arg))
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert p.stderr.startswith("siloop_hardening.drc: error: ") and p.stderr.strip().count("\n") == 0, p.stderr
    assert not rep.exists()


@pytest.mark.parametrize("line,error", [("$stdout.puts(\"STOR.c : ", "0 unmeasured-pair line"),
                                        ("$stdout.puts(\"STOR : #{summary}", "no storage summary line")])
def test_runner_refuses_a_deck_that_does_not_say_what_it_measured(tmp_path, monkeypatch, line, error):
    """A deliberate test bug, patched into a copy of the deck: it drops the line that names each
    unmeasured pair, or the line that counts the placements given pairs. The runner refuses the
    result rather than give a verdict that names no pair or counts no placement."""
    from siloop.verify import hardening
    lines = DECK.read_text().splitlines(keepends=True)
    hit = [ln for ln in lines if line in ln]
    assert len(hit) == 1, hit
    copy = deckcopy.deck(tmp_path, "".join(ln for ln in lines if ln not in hit))
    monkeypatch.setattr(hardening, "DECK", copy)
    gds, _ = _dff_copy(tmp_path, unmark={"m1"})
    with pytest.raises(SiloopError, match=error):
        run_hardening(gds, DFF, tmp_path / "run")
