"""Divider state graphs: the behaviours SPEC.md pins, checked by enumerating every start state."""

import json
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from siloop.errors import SiloopError
from siloop.ring import MAX_K, analyse_mode, check, divider, dual_divider, parse_n
from siloop.ring_report import run

CASES = Path(__file__).parent / "cases"
COMMITTED_SPEC = "2..16,3/4,4/5,5/6,6/7,10/11"


def test_div7_every_start_state_reaches_the_pinned_loop():
    d = divider(7)
    assert (d.k, d.r) == (4, 2)
    loop = ["0000", "1000", "1100", "1110", "0111", "0011", "0001"]
    rec, problems = check(d)
    assert problems == []
    assert rec["loop"] == loop
    loop_states = {int(s, 2) for s in loop}
    clocks = []
    for start in range(16):
        s, steps = start, 0
        while s not in loop_states:
            s = d.step(s)
            steps += 1
        clocks.append(steps)
    # The greatest, not a bound: a figure one clock too long or too short fails here.
    assert max(clocks) == rec["longest_transient"] == 5
    assert clocks.index(max(clocks)) == int(rec["worst_start"], 2)
    # And from inside the loop the sequence is exactly the pinned one.
    s = 0
    for want in loop[1:] + loop[:1]:
        s = d.step(s)
        assert d.fmt(s) == want


def test_div_10_11_structure_and_fb_clk():
    d = dual_divider(10)
    assert d.k == 7 and d.r == 4 and d.and_gate == (0, False)
    rec, problems = check(d)
    assert problems == []
    assert rec["mc"]["0"]["fb_clk"] == "1111" + "0" * 6
    assert rec["mc"]["1"]["fb_clk"] == "1111" + "0" * 7
    for sw in rec["switch"].values():
        assert sw["worst_steps"] <= sw["bound"]


@pytest.mark.parametrize("n", range(2, 25))
def test_every_divider_has_one_loop_of_length_n(n):
    d = divider(n)
    m = analyse_mode(d)
    assert m.attractors == 1 and len(m.loop) == n and m.loop[0] == 0
    assert d.k == (2 * n) // 3 and d.r == 2 * d.k - n + 1


@pytest.mark.parametrize("n", [2, 3, 4, 5, 6, 7, 9, 10, 12, 15])
def test_dual_modulus_both_ratios(n):
    rec, problems = check(dual_divider(n))
    assert problems == []
    assert rec["mc"]["0"]["N"] == n and len(rec["mc"]["0"]["loop"]) == n
    assert rec["mc"]["1"]["N"] == n + 1 and len(rec["mc"]["1"]["loop"]) == n + 1


def test_moved_nor_tap_is_detected():
    d = divider(7)
    wrong = replace(d, nor_inputs=tuple(i + 1 for i in d.nor_inputs))
    _, problems = check(wrong)
    assert problems, "a NOR tap moved one flip-flop must not pass as a divide-by-7"
    assert any("loop length" in p or "attractors" in p for p in problems)


def test_moved_and_gate_is_detected():
    d = dual_divider(10)
    wrong = replace(d, and_gate=(1, False))
    _, problems = check(wrong)
    assert problems


@pytest.mark.parametrize("spec,msg", [
    ("1", "N >= 2"), ("5..3", "empty"), ("7..", "malformed"), ("10/12", "N/N\\+1"),
    ("", "empty"), ("2..7,x", "malformed"), (str(3 * (MAX_K + 1) // 2 + 1), "limit"),
])
def test_bad_n_is_a_clear_error(spec, msg):
    with pytest.raises(SiloopError, match=msg):
        parse_n(spec)


def test_parse_lists():
    keys = [d.key for d in parse_n("2..7,10/11,7")]
    assert keys == ["2", "3", "4", "5", "6", "7", "10/11"]


def test_committed_ring_json_is_current_and_deterministic(tmp_path):
    out = tmp_path / "ring.json"
    run(COMMITTED_SPEC, out, quiet=True)
    first = out.read_bytes()
    run(COMMITTED_SPEC, out, quiet=True)
    assert out.read_bytes() == first
    assert first == (CASES / "ring.json").read_bytes()
    data = json.loads(first)
    assert data["7"]["loop"][0] == "0000"


def test_cli_error_is_one_line_and_keeps_existing_file(tmp_path):
    out = tmp_path / "ring.json"
    out.write_text("old\n")
    p = subprocess.run([sys.executable, "-m", "siloop.cli", "ring", "--n", "0..3", "--out", str(out)],
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert len(p.stderr.strip().splitlines()) == 1 and "error" in p.stderr
    assert out.read_text() == "old\n"
