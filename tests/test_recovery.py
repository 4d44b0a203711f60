"""The div7 strike bench's recovery verdict (src/siloop/strike/recovery.py) at its bound.

Every real strike recovers well inside the bound (docs/reports/strike/div7_typ.md: at most 4 of 5
clock edges by state, 1 from FB_CLK), so the real run never tries the limit. Here runs planted by
tests/recoveryplant.py (built from the paper's divider as tests/ringref.py counts it, not from
`siloop.ring`) are judged by the code that judges the real strikes:

- each recovery count at exactly the bound (recovered) and one clock past it (not), by state and
  from FB_CLK separately, for five dividers (N = 5, 6, 7, 10, 16);
- never recovered, either way; the window the verdict needs, and one sample less (refused);
  garbled runs (refused);
- runs of eight strikes in which one planted strike, first, middle or last, fails one term of the
  run's verdict while the others pass: the run names that strike and that term only;
- the run's worst counts in both orders;
- `siloop strike div7` fails, after writing its report, when the verdict fails;
- seventeen deliberate test bugs (tests/cases/recovery_faults/*.patch), each applied to a copy of
  src/siloop: each misjudges planted cases, the issue's (recovery accepted two clocks past the
  bound) among them; the unpatched copy misjudges none.
"""

from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from siloop import ring
from siloop.errors import SiloopError
from siloop.strike import command, divider, recovery

import recoveryplant
import srccopy

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "cases" / "recovery_faults"


@pytest.mark.parametrize("case", recoveryplant.CASES, ids=lambda c: c.name)
def test_planted_run_judged(case):
    assert not case.check(recovery, ring)


def test_the_issues_runs_are_planted():
    """div7 (bound 5): the state count and the FB_CLK count each at 5 and at 6, alone."""
    names = {c.name for c in recoveryplant.CASES}
    for kind in ("state", "FB_CLK"):
        assert f"div7 {kind} at the bound (5)" in names and f"div7 {kind} one past (6)" in names
        for where in ("first", "middle", "last"):
            assert f"div7 run, {where} strike {kind} one past" in names
            assert f"div7 run, {where} strike {kind} at the bound" in names


# ------------------------------------------------------------------ the command's verdict

def _run_record(runs: list[list[int]]) -> dict:
    p = recoveryplant.paper(7)
    strikes = [recoveryplant.strike_record(recovery, ring, p, r, i) for i, r in enumerate(runs)]
    return {"divider": 7, "corner": "typ", "charge_fC": 104.0, "bound": p.bound, "strikes": strikes}


@pytest.mark.parametrize("past", [False, True], ids=["at the bound", "one past"])
def test_div7_command_fails_on_a_strike_past_the_bound(monkeypatch, past):
    p = recoveryplant.paper(7)
    runs = [recoveryplant.passing(p, s) for s in (recoveryplant.worst_start(p), 0b0100, 0b1010)]
    runs.append(recoveryplant.stalled(p, p.bound) if past else recoveryplant.passing(p, 0b0010))
    rec = _run_record(runs)
    monkeypatch.setattr(divider, "run", lambda *a, **k: rec)
    if past:
        with pytest.raises(SiloopError, match="failed term.*Q3 pmos phase 0.4: recovery 6/"):
            command.run("div7", "typ")
    else:
        (line,) = command.run("div7", "typ")
        assert "worst recovery 5/" in line and "0 not recovered" in line


@pytest.mark.parametrize("order", [1, -1], ids=["worse first", "worse last"])
def test_summary_gives_the_worst_counts(order):
    p = recoveryplant.paper(7)
    rec = _run_record([recoveryplant.passing(p, recoveryplant.worst_start(p)), recoveryplant.passing(p, 0b0010)][::order])
    assert [x["cycles_state"] for x in rec["strikes"]][::order] == [5, 1]
    assert "worst recovery 5/2 clock edges (state/FB_CLK; bound 5), 0 not recovered" in divider.summary(rec)


# ------------------------------------------------------------------ deliberate test bugs

# each fault and cases it must misjudge (it may misjudge more)
PLANTED = {
    "bound_plus_two": ["div7 state one past (6)", "div7 FB_CLK one past (6)", "div7 run, middle strike state one past"],
    "bound_plus_one": ["div7 state one past (6)", "div7 FB_CLK one past (6)", "div6 run, last strike FB_CLK one past"],
    "below_bound": ["div7 state at the bound (5)", "div7 FB_CLK at the bound (5)", "div7 run, first strike from a worst start"],
    "state_count_ignored": ["div7 state one past (6)", "div7 never in the loop", "div7 run, last strike state one past"],
    "fb_count_ignored": ["div7 FB_CLK one past (6)", "div7 FB_CLK never follows", "div7 run, first strike FB_CLK one past"],
    "never_read_as_zero": ["div7 never in the loop", "div7 FB_CLK never follows"],
    "fb_one_period_only": ["div7 FB_CLK never follows"],
    "counted_from_next_sample": ["div7 state one past (6)", "div7 FB_CLK one past (6)"],
    "last_strike_unjudged": ["div7 run, last strike state one past", "div7 run, last strike changed nothing"],
    "first_strike_unjudged": ["div7 run, first strike FB_CLK one past", "div7 run, first strike held one clock, within the bound"],
    "corrupted_term_dropped": ["div7 run, middle strike changed nothing"],
    "definition_term_dropped": ["div7 run, middle strike held one clock, within the bound"],
    "worst_is_least": ["worst of (4, 1) then (1, 2)", "worst of (1, 2) then (4, 1)"],
    "never_left_out_of_worst": ["worst of (None, 1) then (3, None)", "worst of (3, 0) then (None, 0)"],
    "bound_from_loop_length": ["div5 state one past (3)", "div6 FB_CLK at the bound (3)"],
    "short_window_judged": ["div7 window one sample short, refused", "div16 window one sample short, refused"],
    "empty_run_passes": ["a run with no strike fails"],
}

JUDGE = ("import json\nsys.path.insert(0, sys.argv[2])\nimport recoveryplant\n"
         "from siloop.strike import recovery\nfrom siloop import ring\n"
         "print(json.dumps(recoveryplant.misjudged(recovery, ring)))\n")


def _misjudged(tmp_path: Path, patch: Path | None) -> dict:
    src = srccopy.copy_with(tmp_path, patch)
    p = srccopy.run_from(src, JUDGE, str(ROOT / "tests"))
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout)


def test_every_fault_patch_is_planted():
    assert sorted(p.stem for p in FAULTS.glob("*.patch")) == sorted(PLANTED)
    names = {c.name for c in recoveryplant.CASES}
    for fault, cases in PLANTED.items():
        assert (FAULTS / f"{fault}.patch").read_text().startswith("A deliberate test bug"), fault
        assert set(cases) <= names, set(cases) - names


def test_unpatched_copy_misjudges_nothing(tmp_path):
    assert _misjudged(tmp_path, None) == {}


@pytest.mark.parametrize("fault", sorted(PLANTED))
def test_fault_is_caught(tmp_path, fault):
    bad = _misjudged(tmp_path, FAULTS / f"{fault}.patch")
    missed = [c for c in PLANTED[fault] if c not in bad]
    assert not missed, f"{fault}: judged as they must be: {missed}; misjudged: {sorted(bad)}"


def test_readme_gives_the_committed_runs_worst():
    """README's "the worst is S by state, F from FB_CLK" is the greatest of each count over the 32
    rows of the committed docs/reports/strike/div7_typ.md, and below the bound."""
    m = re.search(r"div7_typ\.md: the worst is (\d+) by state, (\d+) from FB_CLK", (ROOT / "README.md").read_text())
    assert m, "README no longer states the div7 run's worst recovery"
    lines = (ROOT / "docs/reports/strike/div7_typ.md").read_text().splitlines()
    cols = [c.strip() for c in next(x for x in lines if x.startswith("| Q |")).strip("|").split("|")]
    rows = [dict(zip(cols, (c.strip() for c in x.strip("|").split("|")))) for x in lines if re.match(r"\| Q\d ", x)]
    assert len(rows) == 32
    worst = tuple(max(int(r[c]) for r in rows) for c in ("cycles (state)", "cycles (FB_CLK)"))
    assert (int(m[1]), int(m[2])) == worst and max(worst) < int(rows[0]["bound"]) == 5
