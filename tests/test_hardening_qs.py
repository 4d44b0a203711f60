"""Qs, the reference charge of the hardening evidence, is the least finite Qcrit of the flip-flop's
campaign, and the table's chosen values meet the criterion the table states.

Three kinds of check, none of which takes its expectation from the code that computes Qs:
- the shared case c-qs-order (lists of per-node Qcrit in several orders, the Qs each must give,
  and a list with none finite that must be an error), run through `hardening.evidence`;
- the committed reports read by this file's own parser: the Qs that docs/reports/strike/hardening.md
  and README.md state is the least finite Qcrit of docs/reports/strike/sl_dff_1.md at that corner;
  each committed strike report's "Minimum" line is the least of its own rows; the row of each
  chosen table value says "yes" and its ratio, recomputed from its own columns and that Qs, is at
  least the criterion's factor;
- the other least and greatest values the strike code takes (the worst tau of a Qcrit search, the
  divider's holding node and its default charge) on unequal inputs in both orders.
Fast: no simulation.
"""

import json
import re
from pathlib import Path

import pytest

from siloop.errors import SiloopError
from siloop.strike import divider, hardening
from siloop.strike.qcrit import QcritResult
from siloop.template import load_hardening

REPO = Path(__file__).resolve().parents[1]
STRIKE = REPO / "docs" / "reports" / "strike"
FF = "sl_dff_1"


def _record(qcrits, cell=FF, corner="typ"):
    """A campaign record whose results carry these Qcrit values (None: not sensitive), in order."""
    return {"cell": cell, "corner": corner, "key": "k",
            "results": [{"node": f"n{i}", "state": "Q=0 CLK=1", "drain": "nmos", "polarity": "n",
                         "site": f"s{i}", "qcrit_fC": q} for i, q in enumerate(qcrits)]}


# --- the shared case: Qs from campaign records in several orders -----------------------------------

def test_shared_case_qs_order(shared_case):
    """../shared/cases/c-qs-order: each list gives the Qs the case states, whatever its order; the
    list with no finite value is an error naming it, never a number."""
    want = json.loads((shared_case("c-qs-order") / "expected.json").read_text())
    assert len(want["cases"]) >= 5
    for case in want["cases"]:
        rec = _record(case["qcrit_fC"])
        exp = case["expected_qs_fC"]
        if isinstance(exp, str):
            assert exp.startswith("error"), case
            with pytest.raises(SiloopError, match="no finite Qcrit"):
                hardening.evidence(FF, "typ", rec)
        else:
            assert hardening.evidence(FF, "typ", rec)["qs_fC"] == pytest.approx(exp), case["name"]


@pytest.mark.parametrize("order", [sorted, lambda v: sorted(v, reverse=True)])
def test_qs_is_the_least_in_either_order(order):
    """Unequal values in ascending and descending order, with a not-sensitive case among them: Qs is
    the least; LET1, LET2 and the ratios over Qs follow it (those of the largest would differ by 2x)."""
    vals = [25.0, 50.0, 37.5]
    ev = hardening.evidence(FF, "typ", _record(order(vals) + [None]))
    assert ev["qs_fC"] == 25.0
    big = hardening.evidence(FF, "typ", _record([50.0]))
    assert ev["let1"] == pytest.approx(big["let1"] / 2)
    for k in ("tap_distance", "guard_ring_width"):
        for a, b in zip(ev[k], big[k]):
            assert a["ratio"] == pytest.approx(2 * b["ratio"]), k
    for a, b in zip(ev["storage_drain_spacing"], big["storage_drain_spacing"]):
        assert a["let2"] == pytest.approx(b["let2"] / 2)          # a ratio of LETs: the same at both


# --- the chosen values meet the criterion ----------------------------------------------------------

def test_failing_choices_named_on_each_side():
    """With Qs from the committed flip-flop report's least value every chosen value meets; with a Qs
    twice as large (the largest value of the same report is about that) the chosen tap distance and
    ring width fail and are named, the spacing (a ratio of LETs, independent of Qs) still meets."""
    qs = _least(_rows(STRIKE / f"{FF}.md", "typ"))
    assert hardening.failing_choices(hardening.evidence(FF, "typ", _record([qs]))) == []
    bad = hardening.failing_choices(hardening.evidence(FF, "typ", _record([2 * qs, 3 * qs])))
    table = load_hardening()
    assert [b.split(" (")[0] for b in bad] == [f"tap_distance {table['tap_distance']['value']:.2f} um",
                                              f"guard_ring_width {table['guard_ring_width']['value']:.2f} um"], bad
    assert all("Q_bip/Qs" in b and "< 2)" in b for b in bad), bad


@pytest.mark.parametrize("side", [-1, 1])
def test_failing_choices_just_past_each_limit(monkeypatch, side):
    """Just either side of the criterion (factor 2), each kind alone:
    - Q_bip/Qs: Qs 0.5 % below and above half the chosen row's Q_bip (computed here from the
      collection model's number at the table's tap and ring); the chosen tap distance and ring
      width (the same row) meet below and fail above, and the spacing meets on both sides;
    - LET2/LET1 = exp(d / 1.0 um), so the limit is d = ln 2 = 0.693 um: a table spacing of 0.68 um
      fails and 0.70 um meets, the tap and ring rows meeting with the flip-flop's Qs."""
    from siloop.strike import collection as col
    table = load_hardening()
    tap, ring = table["tap_distance"]["value"], table["guard_ring_width"]["value"]
    qs = col.q_bipolar_fc(tap, ring) / 2 * (1 + side * 0.005)
    bad = hardening.failing_choices(hardening.evidence(FF, "typ", _record([qs, 2 * qs])))
    assert [b.split(" (")[0] for b in bad] == ([] if side < 0 else
                                               [f"tap_distance {tap:.2f} um", f"guard_ring_width {ring:.2f} um"]), bad
    sp = 0.70 if side < 0 else 0.68
    planted = {k: dict(v) for k, v in table.items()}
    planted["storage_drain_spacing"]["value"] = sp
    monkeypatch.setattr(hardening, "load_hardening", lambda: planted)
    bad = hardening.failing_choices(hardening.evidence(FF, "typ", _record([25.5])))
    assert bad == ([] if side < 0 else [f"storage_drain_spacing {sp:.2f} um (LET2/LET1 1.97 < 2)"]), bad


def test_write_fails_when_a_chosen_value_fails(tmp_path, monkeypatch):
    """`siloop strike hardening` writes the evidence and then fails, naming the value, when a chosen
    value fails its criterion; it passes when all meet. Run on planted records in a temporary
    folder (the committed report is not touched)."""
    monkeypatch.setattr(hardening, "DOCS", tmp_path)
    for qcrits, fails in (([25.0, 60.0], False), ([60.0, 90.0], True)):
        monkeypatch.setattr(hardening, "_campaign", lambda ff, corner, q=qcrits: _record(q))
        if fails:
            with pytest.raises(SiloopError, match=r"chosen values fail its criterion: tap_distance 1\.50 um"):
                hardening.write(FF, "typ")
        else:
            hardening.write(FF, "typ")
        assert "Reference: Qs = " + ("60.0" if fails else "25.0") in (tmp_path / "hardening.md").read_text()


# --- the committed reports, read by this file's own parser ------------------------------------------

def _sections(text: str) -> dict[str, list[str]]:
    """{corner: the lines of its section} of a strike report."""
    out, cur = {}, None
    for line in text.splitlines():
        m = re.match(r"^## (\w+) \(", line)
        if m:
            cur = out.setdefault(m[1], [])
        elif line.startswith("## "):
            cur = None
        elif cur is not None:
            cur.append(line)
    return out


def _rows(path: Path, corner: str, text: str | None = None) -> list[float | None]:
    """The Qcrit column of the report's table at the corner (None: `> limit`, not sensitive)."""
    lines = _sections(text if text is not None else path.read_text()).get(corner)
    assert lines, f"{path.name}: no section {corner}"
    out = []
    for line in lines:
        if not line.startswith("| ") or line.startswith("| node") or line.startswith("|---"):
            continue
        cell = line.split("|")[4].strip()
        if cell.startswith(">"):
            out.append(None)
        else:
            assert re.fullmatch(r"\d+\.\d", cell), (path.name, line)
            out.append(float(cell))
    assert out, f"{path.name} {corner}: no rows"
    return out


def _least(vals):
    finite = [v for v in vals if v is not None]
    assert finite, "no finite Qcrit"
    least = finite[0]
    for v in finite[1:]:
        if v < least:
            least = v
    return least


def _stated_qs(hardening_md: str, readme: str) -> tuple[str, str, float, float]:
    """(flip-flop, corner, Qs of hardening.md, Qs of README.md) as each states them."""
    head = re.search(r"^# Hardening table: strike evidence \((\S+), (\w+)\)$", hardening_md, re.M)
    ref = re.search(r"^Reference: Qs = ([\d.]+) fC, the smallest Qcrit of (\S+) ", hardening_md, re.M)
    said = re.search(r"Qs = ([\d.]+) fC, the smallest of (\S+) at (\w+)", " ".join(readme.split()))
    assert head and ref and said, "hardening.md or README.md does not state Qs"
    assert head[1] == ref[2] == said[2] and head[2] == said[3], (head.groups(), ref.groups(), said.groups())
    return head[1], head[2], float(ref[1]), float(said[1])


def _qs_problems(hardening_md: str, readme: str, ff_md: str) -> list[str]:
    ff, corner, qs_md, qs_readme = _stated_qs(hardening_md, readme)
    least = _least(_rows(STRIKE / f"{ff}.md", corner, ff_md))
    return [f"{where} states Qs = {q:.1f} fC; the least finite Qcrit of {ff}.md at {corner} is {least:.1f}"
            for where, q in (("hardening.md", qs_md), ("README.md", qs_readme)) if f"{q:.1f}" != f"{least:.1f}"]


def test_committed_qs_is_the_least_of_the_committed_flip_flop_report():
    texts = [(STRIKE / "hardening.md").read_text(), (REPO / "README.md").read_text(), (STRIKE / f"{FF}.md").read_text()]
    assert _qs_problems(*texts) == []


def test_qs_check_fails_on_the_largest_and_holds_in_either_order():
    """Planted: hardening.md and README.md stating the report's largest finite Qcrit as Qs each fail
    alone; the flip-flop report with its rows in reverse order gives the same least value."""
    hmd, readme, ffmd = ((STRIKE / "hardening.md").read_text(), (REPO / "README.md").read_text(),
                         (STRIKE / f"{FF}.md").read_text())
    _, corner, qs, _ = _stated_qs(hmd, readme)
    vals = _rows(STRIKE / f"{FF}.md", corner)
    top = max(v for v in vals if v is not None)
    assert top > qs
    wrong_md = hmd.replace(f"Qs = {qs:.1f} fC", f"Qs = {top:.1f} fC", 1)
    wrong_readme = readme.replace(f"Qs = {qs:.1f} fC", f"Qs = {top:.1f} fC", 1)
    assert [p.split(" states")[0] for p in _qs_problems(wrong_md, readme, ffmd)] == ["hardening.md"]
    assert [p.split(" states")[0] for p in _qs_problems(hmd, wrong_readme, ffmd)] == ["README.md"]
    lines = ffmd.splitlines()
    rows = [i for i, ln in enumerate(lines) if re.match(r"^\| \S+ \| Q=", ln)]
    sec = [i for i in rows if i < next(j for j, ln in enumerate(lines) if ln.startswith("Minimum"))]
    flipped = list(lines)
    flipped[sec[0]:sec[-1] + 1] = lines[sec[0]:sec[-1] + 1][::-1]
    assert flipped != lines and _qs_problems(hmd, readme, "\n".join(flipped)) == []


def test_minimum_line_is_the_least_of_each_section():
    """Each committed cell report's "Minimum" line (or "No upset") per corner states the least finite
    Qcrit of that section's rows, their count and the count not sensitive."""
    seen = 0
    for path in sorted(STRIKE.glob("*.md")):
        text = path.read_text()
        if not text.startswith("# Critical charge of "):
            continue
        for corner, lines in _sections(text).items():
            vals = _rows(path, corner, text)
            finite = [v for v in vals if v is not None]
            summary = [ln for ln in lines if ln.startswith(("Minimum ", "No upset "))]
            assert len(summary) == 1, (path.name, corner)
            if finite:
                want = (f"Minimum {_least(vals):.1f} fC over {len(vals)} (node, state, drain) cases; "
                        f"{len(vals) - len(finite)} not sensitive.")
                assert summary[0] == want, (path.name, corner, summary[0], want)
            else:
                assert summary[0].startswith("No upset") and summary[0].endswith(f"in {len(vals)} cases."), summary
            seen += 1
    assert seen >= 10


def _table_rows(text: str, entry: str) -> list[list[str]]:
    body = text.split(f"## {entry}\n", 1)[1].split("\n## ", 1)[0]
    return [[c.strip() for c in ln.strip("|").split("|")] for ln in body.splitlines()
            if ln.startswith("| ") and re.match(r"\| \d", ln)]


def _choice_problems(hardening_md: str, ff_md: str, table: dict) -> list[str]:
    """Each chosen value's row: present once, "yes", and its ratio recomputed from its own columns
    (LET2 over the LET of Qs; Q_bip over Qs, Qs the least of the flip-flop report) at least the
    criterion's factor."""
    crit = re.search(r"Criterion: the geometric mechanism needs at least ([\d.]+) x", hardening_md)
    assert crit, "hardening.md states no criterion"
    factor = float(crit[1])
    _, corner = re.search(r"^# Hardening table: strike evidence \((\S+), (\w+)\)$", hardening_md, re.M).groups()
    qs = _least(_rows(STRIKE / f"{FF}.md", corner, ff_md))
    let1 = float(re.search(r"LET1 = ([\d.]+) MeV", hardening_md)[1])
    depth, per = re.search(r"at a ([\d.]+) um collection depth \(([\d.]+) fC/um per MeV", ff_md).groups()
    out = [] if abs(let1 - qs / (float(depth) * float(per))) <= 0.006 else \
        [f"LET1 {let1:.2f} is not the LET of Qs {qs:.1f} fC at {depth} um ({per} fC/um per MeV cm2/mg)"]
    sp, tap, ring = (table[k]["value"] for k in ("storage_drain_spacing", "tap_distance", "guard_ring_width"))
    picks = {"storage_drain_spacing": lambda r: float(r[0]) == sp,
             "tap_distance": lambda r: (float(r[0]), float(r[1])) == (tap, ring),
             "guard_ring_width": lambda r: (float(r[0]), float(r[1])) == (tap, ring)}
    for entry, pick in picks.items():
        rows = [r for r in _table_rows(hardening_md, entry) if pick(r)]
        if len(rows) != 1:
            out.append(f"{entry}: {len(rows)} rows at the chosen value")
            continue
        r = rows[0]
        ratio = float(r[2]) / let1 if entry == "storage_drain_spacing" else float(r[3]) / qs
        if r[-1] != "yes" or ratio < factor:
            out.append(f"{entry}: chosen value's row says {r[-1]}, ratio {ratio:.2f} (criterion {factor:g})")
    return out


def test_chosen_values_meet_the_criterion():
    hmd, ffmd = (STRIKE / "hardening.md").read_text(), (STRIKE / f"{FF}.md").read_text()
    assert _choice_problems(hmd, ffmd, load_hardening()) == []


@pytest.mark.parametrize("side", [-1, 1])
def test_choice_check_just_past_the_factor(side):
    """This file's own check, one entry at a time: the chosen row's number set 0.5 % below the
    factor times the reference (Q_bip against Qs, LET2 against LET1) fails that entry alone;
    0.5 % above passes."""
    hmd, ffmd, table = (STRIKE / "hardening.md").read_text(), (STRIKE / f"{FF}.md").read_text(), load_hardening()
    qs = _least(_rows(STRIKE / f"{FF}.md", "typ"))
    let1 = float(re.search(r"LET1 = ([\d.]+) MeV", hmd)[1])
    for entry in ("storage_drain_spacing", "tap_distance", "guard_ring_width"):
        head, body = hmd.split(f"## {entry}\n", 1)
        first = next(ln for ln in body.splitlines() if re.match(r"\| \d", ln))
        cells = first.strip("|").split("|")
        col, ref = (2, let1) if entry == "storage_drain_spacing" else (3, qs)
        cells[col] = f" {2 * ref * (1 + side * 0.005):.4f} "
        got = _choice_problems(head + f"## {entry}\n" + body.replace(first, "|" + "|".join(cells) + "|", 1),
                               ffmd, table)
        assert [g.split(":")[0] for g in got] == ([entry] if side < 0 else []), (entry, side, got)


def test_choice_check_fails_each_entry_alone():
    """Planted, one entry at a time: its chosen row says "no", or its Q_bip (or LET2) is cut to below
    the factor times the reference; the other entries pass."""
    hmd, ffmd, table = (STRIKE / "hardening.md").read_text(), (STRIKE / f"{FF}.md").read_text(), load_hardening()
    for entry in ("storage_drain_spacing", "tap_distance", "guard_ring_width"):
        head, body = hmd.split(f"## {entry}\n", 1)
        first = next(ln for ln in body.splitlines() if re.match(r"\| \d", ln))
        cells = first.strip("|").split("|")
        no = "|" + "|".join(cells[:-1] + [" no "]) + "|"
        low = list(cells)
        low[2 if entry == "storage_drain_spacing" else 3] = " 1.0 "
        for planted in (no, "|" + "|".join(low) + "|"):
            text = head + f"## {entry}\n" + body.replace(first, planted, 1)
            got = _choice_problems(text, ffmd, table)
            assert [g.split(":")[0] for g in got] == [entry], (entry, planted, got)


# --- the other least and greatest values of the strike code -----------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_qcrit_worst_tau_is_the_least_in_either_order(order):
    taus = [("5/100", 30.0), ("20/100", 12.0), ("50/200", None), ("5/200", 40.0)][::order]
    r = QcritResult(per_tau={k: {"lo": 0.0 if q else 1000.0, "hi": q} for k, q in taus})
    assert r.worst == ("20/100", 12.0)
    assert QcritResult(per_tau={"5/100": {"lo": 1000.0, "hi": None}}).worst == (None, None)


@pytest.mark.parametrize("order", [1, -1])
def test_divider_charge_and_holding_node_in_either_order(order):
    """default_charge is 2 x the greatest finite Qcrit; holding_node the least of its state and
    polarity (a smaller value in another state or polarity is not taken)."""
    rec = _record([30.0, 12.0, None, 40.0][::order])
    assert divider.default_charge(rec) == pytest.approx(80e-15)
    rec["results"].append({"node": "other", "state": "Q=1 CLK=1", "polarity": "n", "site": "x", "qcrit_fC": 5.0})
    rec["results"].append({"node": "pm", "state": "Q=0 CLK=1", "polarity": "p", "site": "y", "qcrit_fC": 6.0})
    node, site, q = divider.holding_node(rec, 0, 1, "n")
    assert q == 12.0 and node == f"n{[30.0, 12.0, None, 40.0][::order].index(12.0)}"
    with pytest.raises(SiloopError):
        divider.default_charge(_record([None, None]))
