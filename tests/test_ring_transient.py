"""The longest transient of every divider, and every other figure of ring.json, held to an
independent count (tests/ringref.py: each start state stepped to its loop, written from the paper
alone) from both sides: one clock too long, one too short, the least for the greatest.

The shared case c-ring-transient (known answers from an enumeration written from the paper) is
run through the command, and four deliberate test bugs (tests/cases/ring_faults/*.patch), each
applied to a copy of src/siloop, must be caught by the same comparison that passes the product.
"""

import json
import subprocess
from pathlib import Path

import pytest

from siloop.ring import check, dual_divider, divider, parse_n

import ringref
import srccopy

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = CASES / "ring_faults"
COMMITTED_SPEC = "2..16,3/4,4/5,5/6,6/7,10/11"
# Beyond what ring.json holds: every N whose state graph the count walks in a few seconds.
MORE_SINGLE = range(2, 25)                  # K up to 16
MORE_DUAL = range(2, 21)                    # N/N+1 up to 20/21, K up to 14


def _run_ring(spec: str, out: Path, src: Path) -> subprocess.CompletedProcess:
    """`siloop ring --n spec --out out`, run from the package under `src` (asserted: not the
    installed one)."""
    return srccopy.run_from(src, "import siloop.cli; sys.exit(siloop.cli.main(sys.argv[2:]))",
                            "ring", "--n", spec, "--out", str(out), cwd=out.parent)


def _ring(spec: str, out: Path, src: Path = ROOT / "src") -> dict:
    """The json `siloop ring --n spec` wrote (it must succeed)."""
    p = _run_ring(spec, out, src)
    assert p.returncode == 0, p.stderr
    return json.loads(out.read_text())


def _mismatches(data: dict) -> list[str]:
    return [m for key, rec in sorted(data.items()) for m in ringref.compare(key, rec)]


def test_reference_count_gives_the_shared_case(shared_case):
    """The independent count itself gives the case's known answers (so it can judge the product)."""
    want = json.loads((shared_case("c-ring-transient") / "expected.json").read_text())
    for key, lt in want["longest_transient"].items():
        p = ringref.paper(key)
        if "/" in key:
            got = {f"MC={mc}": ringref.mode(p, mc).longest for mc in (0, 1)}
        else:
            got = ringref.mode(p).longest
        assert got == lt, key
    for key, (k, r) in want["K_R"].items():
        p = ringref.paper(key)
        assert (p.k, p.r) == (k, r), key


def test_shared_case_ring_transient(shared_case, tmp_path):
    """`siloop ring --n 2..16,3/4,4/5,5/6,6/7,10/11` gives the case's longest transients (per MC
    value for N/N+1) and K, R, exactly; the committed ring.json holds the same."""
    want = json.loads((shared_case("c-ring-transient") / "expected.json").read_text())
    fresh = _ring(COMMITTED_SPEC, tmp_path / "ring.json")
    committed = json.loads((CASES / "ring.json").read_text())
    assert set(want["longest_transient"]) == set(fresh) == set(committed)
    for data in (fresh, committed):
        for key, lt in want["longest_transient"].items():
            if "/" in key:
                got = {f"MC={mc}": data[key]["mc"][str(mc)]["longest_transient"] for mc in (0, 1)}
            else:
                got = data[key]["longest_transient"]
            assert got == lt, (key, got, lt)
        for key, kr in want["K_R"].items():
            assert [data[key]["K"], data[key]["R"]] == kr, key


def test_committed_ring_json_matches_the_count():
    """Every field of every record of tests/cases/ring.json: K, R, the loop, the longest transient
    and the start that needs it, FB_CLK, and the MC switch's worst steps and bound."""
    assert _mismatches(json.loads((CASES / "ring.json").read_text())) == []


@pytest.mark.parametrize("d", [divider(n) for n in MORE_SINGLE] + [dual_divider(n) for n in MORE_DUAL],
                         ids=lambda d: d.key)
def test_divider_matches_the_count(d):
    rec, problems = check(d)
    assert problems == []
    assert ringref.compare(d.key, rec) == []


@pytest.mark.parametrize("key,garble", [
    ("7", lambda r: r.pop("longest_transient")),
    ("7", lambda r: r.update(longest_transient="5")),
    ("7", lambda r: r.pop("worst_start")),
    ("7", lambda r: r.update(loop=r["loop"][:-1])),
    ("7", lambda r: r.update(fb_clk=r["fb_clk"][1:] + r["fb_clk"][0])),
    ("10/11", lambda r: r["mc"].pop("1")),
    ("10/11", lambda r: r.pop("switch")),
    ("10/11", lambda r: r.update(K=None)),
], ids=["no-longest", "longest-as-text", "no-worst-start", "short-loop", "fb-rotated", "no-mc1",
        "no-switch", "no-K"])
def test_garbled_record_is_named(key, garble):
    """A record with a field removed or garbled is never judged equal to the count."""
    rec = json.loads((CASES / "ring.json").read_text())[key]
    garble(rec)
    assert ringref.compare(key, rec)


def test_worst_start_needs_exactly_the_longest_transient():
    """Stepped by the product's own definition, the written worst start reaches the loop in exactly
    the written number of clocks, and no start needs more: the figure is held from both sides."""
    for d in parse_n(COMMITTED_SPEC):
        rec, _ = check(d)
        modes = rec["mc"] if d.dual else {"0": rec}
        for mc, m in modes.items():
            loop = {int(s, 2) for s in m["loop"]}

            def clocks(s):
                steps = 0
                while s not in loop:
                    s, steps = d.step(s, int(mc)), steps + 1
                return steps
            assert clocks(int(m["worst_start"], 2)) == m["longest_transient"], (d.key, mc)
            assert max(clocks(s) for s in range(1 << d.k)) == m["longest_transient"], (d.key, mc)


def test_unpatched_copy_passes_the_comparison(tmp_path):
    """The twin of the planted faults: the same copy, no patch, nothing found."""
    data = _ring(COMMITTED_SPEC, tmp_path / "ring.json", srccopy.copy_with(tmp_path, None))
    assert _mismatches(data) == []


# Each planted fault: the dividers `siloop ring` is asked for, and a record the comparison must then
# name (the field the fault changes there). The N/N+1 dividers are left out of the first three: with
# a bound below the true one the product's own switch check refuses them (see the next test).
PLANTED = {
    "longest_plus_one": ("2..16", "7", "longest_transient 6, the count gives 5"),
    "longest_minus_one": ("2..16", "7", "longest_transient 4, the count gives 5"),
    "least_transient": ("2..16", "7", "longest_transient 0, the count gives 5"),
    "least_switch": (COMMITTED_SPEC, "6/7", "MC 1->0: worst_steps 0, the count gives 2"),
}


def test_every_fault_patch_is_planted():
    assert sorted(p.stem for p in FAULTS.glob("*.patch")) == sorted(PLANTED)
    for p in FAULTS.glob("*.patch"):
        assert p.read_text().startswith("A deliberate test bug"), p.name


@pytest.mark.parametrize("fault", sorted(PLANTED))
def test_planted_fault_is_caught(tmp_path, fault):
    """`siloop ring` from a copy of src/siloop with one deliberate test bug: the comparison that
    passes the product names the changed figure."""
    spec, key, words = PLANTED[fault]
    data = _ring(spec, tmp_path / "ring.json", srccopy.copy_with(tmp_path, FAULTS / f"{fault}.patch"))
    found = ringref.compare(key, data[key])
    assert any(words in m for m in found), found


@pytest.mark.parametrize("fault", sorted(PLANTED))
def test_planted_fault_never_passes_the_committed_set(tmp_path, fault):
    """Over the dividers of the committed ring.json, each fault either stops `siloop ring` (one
    error line, nothing written) or is named by the comparison: never a clean ring.json."""
    out = tmp_path / "ring.json"
    p = _run_ring(COMMITTED_SPEC, out, srccopy.copy_with(tmp_path, FAULTS / f"{fault}.patch"))
    if p.returncode:
        assert not out.exists() and "not a correct divider" in p.stderr, p.stderr
    else:
        assert _mismatches(json.loads(out.read_text())), fault
