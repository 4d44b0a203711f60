"""Our hardening deck at its two distance limits (STOR.a, the storage-drain spacing; TAP.a and
TAP.b, the tap distance): planted layouts just inside, at and just past each limit, for each kind
of geometry, whose truth is set by construction (tests/decklimits.py, which shares no code with
the deck or the product), and ../shared/cases/c-deck-limits (its own layouts and counts).

A deck that holds either limit loosened or tightened by 1 % (a patch applied to a copy) must
disagree with the planted cases; the issue's copy (0.9 x the spacing, 1.1 x the tap distance)
must miss every must-fire case of c-deck-limits. The deck refuses a table it cannot read.
"""

import json
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import decklimits as dl
import deckcopy
from siloop.cores import pool_size
from siloop.template import HARDENING
from siloop.verify.hardening import DECK, run_hardening

SHARED = "c-deck-limits"
RULES = {"STOR.a", "TAP.a", "TAP.b"}        # the rules the limit cases judge

# A deliberate test bug, patched into a copy of the deck: the line that reads each limit from the
# table, and the same line scaled (the deck then holds the layout to another limit than the table's).
SPACING_LINE = "storage_spacing = hard['storage_drain_spacing']\n"
TAP_LINE = "tap_distance = hard['tap_distance']\n"


def _table(tmp_path, spacing=None, tap=None) -> Path:
    """rules/hardening.toml with the two limits replaced (the committed one if neither is given)."""
    values = {"storage_drain_spacing": spacing, "tap_distance": tap}
    return deckcopy.table(tmp_path, **{k: v for k, v in values.items() if v is not None})


def _deck_copy(tmp_path, spacing_factor=1.0, tap_factor=1.0) -> Path:
    """A copy of the deck (``deckcopy.deck``), each limit line scaled by its factor."""
    text = DECK.read_text()
    for line, f in ((SPACING_LINE, spacing_factor), (TAP_LINE, tap_factor)):
        assert text.count(line) == 1, line
        if f != 1.0:
            text = text.replace(line, line.rstrip("\n") + f" * {f}   # deliberate test bug: not the table's limit\n")
    return deckcopy.deck(tmp_path, "# deliberate test bug: a copy of the hardening deck with a limit scaled "
                         "(tests/test_deck_limits.py)\n" + text)


def _run_planted(tmp_path, table: Path, deck: Path = DECK) -> list[str]:
    """The planted cases of ``table``'s limits, in one layout, through ``deck``: the disagreements."""
    cases = dl.cases(table)
    gds = tmp_path / "limits.gds"
    placed = dl.draw_all(cases, gds)
    report = tmp_path / "limits.lyrdb"
    p = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
                        "-rd", "topcell=limits", "-rd", f"hardening={table}",
                        "-rd", "storage=" + dl.storage_of(cases)], capture_output=True, text=True)
    assert p.returncode == 0 and report.is_file(), (p.returncode, p.stderr[-2000:])
    return dl.judge(cases, placed, dl.items(report))


@pytest.mark.slow
@pytest.mark.parametrize("spacing,tap", [(None, None), (0.80, 2.00), (1.25, 1.20)],
                         ids=["committed", "0.80_2.00", "1.25_1.20"])
def test_deck_agrees_at_its_limits(tmp_path, spacing, tap):
    """Every planted case, with the committed table and with two others (the deck reads its limits
    from the table it is given): each must-fire case reported where it was planted, no other."""
    table = _table(tmp_path, spacing, tap)
    cases = dl.cases(table)
    for rule in RULES:            # both sides of each rule are planted
        fire = [c for c in cases if c["items"].get(rule)]
        quiet = [c for c in cases if rule in c["items"] and not c["items"][rule]]
        assert fire and quiet, rule
    assert _run_planted(tmp_path, table) == []


@pytest.mark.slow
@pytest.mark.parametrize("spacing_factor,tap_factor,lenient", [(0.99, 1.01, True), (1.01, 0.99, False)],
                         ids=["loosened_1pc", "tightened_1pc"])
def test_deck_off_its_limits_by_1pc_is_caught(tmp_path, spacing_factor, tap_factor, lenient):
    """A copy of the deck holding both limits 1 % looser (or tighter) disagrees with the planted
    cases on both rules: must-fire cases unreported (or must-pass cases reported)."""
    miss = _run_planted(tmp_path, HARDENING, _deck_copy(tmp_path, spacing_factor, tap_factor))
    for rule in ("STOR.a", "TAP.a", "TAP.b"):
        mine = [m for m in miss if f": {rule} " in m]
        assert mine, (rule, miss)
        side = [m for m in mine if (" 0 item(s), planted " in m) == lenient]
        assert side == mine, (rule, lenient, mine)


def _shared_cases(shared_case) -> tuple[dict, list[dict]]:
    data = json.loads((shared_case(SHARED) / "expected.json").read_text())
    assert data["cases"], "c-deck-limits holds no case"
    return data, data["cases"]


def _run_shared(case: dict, run_dir: Path) -> dict[str, int]:
    """One case of c-deck-limits drawn as its own top cell and run through the deck (the product's
    runner) with the case's storage pairs: the report's items per rule."""
    run_dir.mkdir(parents=True)
    gds = dl.draw_one(case, run_dir / f"{case['name']}.gds")
    text = case.get("deck_args", {}).get("pairs", "")
    pairs = [tuple(p.split(":")) for p in text.split(";") if p]
    r = run_hardening(gds, case["name"], run_dir / "deck", pairs=pairs, storage={})
    found = {}
    for rule, _ in dl.items(r.lyrdb):
        found[rule] = found.get(rule, 0) + 1
    assert found == {k: v for k, v in r.counts.items() if v}, (found, r.counts)
    return found


def _judge_shared(case: dict, found: dict[str, int]) -> list[str]:
    miss = []
    assert case["expected"], case["name"]
    for rule, text in case["expected"].items():
        least, most = dl.expected_count(text, case["name"])
        n = found.get(rule, 0)
        if n < least or (most is not None and n > most):
            miss.append(f"{case['name']}: {rule} {n}, expected {text}")
    return miss


@pytest.mark.slow
def test_shared_deck_limits_case(shared_case, tmp_path):
    """../shared/cases/c-deck-limits: each case's rule count as the case states it, with the table
    the case assumes (the committed one's two limits)."""
    data, cases = _shared_cases(shared_case)
    assert dl.limits(HARDENING) == (data["table"]["storage_drain_spacing"], data["table"]["tap_distance"])
    with ThreadPoolExecutor(pool_size()) as pool:
        found = list(pool.map(lambda c: _run_shared(c, tmp_path / c["name"]), cases))
    miss = [m for c, f in zip(cases, found) for m in _judge_shared(c, f)]
    assert miss == [], miss
    assert {r for c in cases for r in c["expected"]} == {"STOR.a", "TAP.a"}


@pytest.mark.slow
def test_shared_case_catches_the_issue_copy(shared_case, tmp_path, monkeypatch):
    """The issue's copy of the deck (0.9 x the spacing, 1.1 x the tap distance) reports none of the
    must-fire cases of c-deck-limits, so the case's judgement fails on it."""
    from siloop.verify import hardening
    _, cases = _shared_cases(shared_case)
    monkeypatch.setattr(hardening, "DECK", _deck_copy(tmp_path, 0.9, 1.1))
    fire = [c for c in cases if any(dl.expected_count(t, c["name"])[0] > 0 for t in c["expected"].values())]
    assert len(fire) == 4, [c["name"] for c in fire]
    with ThreadPoolExecutor(pool_size()) as pool:
        found = list(pool.map(lambda c: _run_shared(c, tmp_path / c["name"]), fire))
    for c, f in zip(fire, found):
        assert _judge_shared(c, f), (c["name"], f)


@pytest.mark.slow
@pytest.mark.parametrize("gap,fires", [(0.999, True), (1.000, False)])
def test_storage_spacing_without_prboundary(tmp_path, gap, fires):
    """Two marked drains in a layout with no prBoundary (one cell, its extent): judged as in one."""
    d, _ = dl.limits(HARDENING)
    assert d == 1.0            # the gaps below sit one database unit each side of it
    case = dl.stor_cases(d)[0]
    case = {**case, "name": "noprb", "rects_um": [r for r in case["rects_um"] if r["layer"] != list(dl.PRB)]}
    case["rects_um"][1] = {"layer": list(dl.ACTIV), "box": [1.5 + gap, 1.0, 2.0 + gap, 1.5]}
    case["labels_um"][1] = {"layer": list(dl.TEXT), "text": dl.MARK + "m2", "at": [1.75 + gap, 1.25]}
    found = _run_shared({**case, "expected": {"STOR.a": 0}}, tmp_path / "run")
    assert (found.get("STOR.a", 0) >= 1) == fires, found


# The deck's table: missing, without a limit, or a limit that is not one positive number.

@pytest.mark.slow
@pytest.mark.parametrize("edit,error", [
    (None, "hardening table not found"),
    ("drop tap_distance", "no value for [tap_distance]"),
    ("value = 1.0.0", "value is not a positive number: 1.0.0"),
    ("value = -1.0", "value is not a positive number: -1.0"),
    ("value = abc", "value is not a positive number: abc"),
])
def test_deck_refuses_a_garbled_table(tmp_path, edit, error):
    table = tmp_path / "hardening.toml"
    if edit == "drop tap_distance":
        table.write_text(HARDENING.read_text().split("[tap_distance]")[0])
    elif edit:
        table = _table(tmp_path, spacing=edit.split("= ", 1)[1])
    gds = dl.draw_one(dl.stor_cases(1.0)[0], tmp_path / "c.gds")
    rep = tmp_path / "r.lyrdb"
    p = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={rep}",
                        "-rd", f"hardening={table}"], capture_output=True, text=True)
    assert p.returncode == 2, (p.returncode, p.stderr)
    assert p.stderr.startswith("siloop_hardening.drc: error: ") and p.stderr.strip().count("\n") == 0, p.stderr
    assert error in p.stderr and not rep.exists(), p.stderr


# The judges themselves (no KLayout): a dropped, moved or stray item is a disagreement.

def _planted_pair():
    cases = [c for c in dl.cases(HARDENING) if c["name"] in ("stor_x_m1", "stor_x_p0")]
    assert len(cases) == 2
    placed = {c["name"]: ([i * 20.0, 0, i * 20.0 + 8.0, 5.04], i * 20.0) for i, c in enumerate(cases)}
    return cases, placed


def test_judge_agrees_with_the_planted_items():
    cases, placed = _planted_pair()
    box = cases[0]["items"]["STOR.a"][0]
    assert dl.judge(cases, placed, [("STOR.a", box), ("RING.a", [1, 1, 2, 2])]) == []


@pytest.mark.parametrize("found", [
    [],                                                      # the must-fire item dropped
    [("STOR.a", [3.0, 3.0, 3.2, 3.2])],                      # reported away from the planted pair
    [("STOR.a", [21.5, 1.0, 22.9, 1.5])],                    # reported in the must-pass case
    [("STOR.a", [100.0, 1.0, 100.5, 1.5])],                  # in no case's placement
])
def test_judge_finds_each_disagreement(found):
    cases, placed = _planted_pair()
    box = cases[0]["items"]["STOR.a"][0]
    extra = [("STOR.a", box)] if found and found[0][1][0] >= 20 else []
    assert dl.judge(cases, placed, extra + found), found


@pytest.mark.parametrize("text", ["lots", "at least", "at least x", -1, True, None, 1.5])
def test_shared_expected_count_garbled(text):
    with pytest.raises(ValueError, match="expected count not understood"):
        dl.expected_count(text, "c")


def test_shared_judge_both_sides():
    case = {"name": "c", "expected": {"STOR.a": "at least 1", "TAP.a": 0}}
    assert _judge_shared(case, {"STOR.a": 2}) == []
    assert _judge_shared(case, {}) and _judge_shared(case, {"STOR.a": 1, "TAP.a": 1})


def test_unknown_rectangle_kind_is_refused(tmp_path):
    case = {"name": "c", "rects_um": [{"layer": [1, 0], "poly": [0, 0, 1, 1]}], "labels_um": []}
    with pytest.raises(ValueError, match="neither a box nor a ring"):
        dl.draw_one(case, tmp_path / "c.gds")


def test_report_missing_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        dl.items(tmp_path / "none.lyrdb")
