"""Quick checks of the engine's search and wait rules and of the table comparator (no simulator):

- setup/hold: the lattice search returns exactly what the first engine's three rounds of eight
  offsets returned, for every threshold position on the lattice (and below it), from a guess or
  none, with fewer trials;
- wait: never longer than the full wait, never shorter than the 2 ns floor;
- agree: a table just inside its tolerance passes, just outside fails (time: 1 % or 2 ps;
  energy: 1 %), and a missing table fails.
"""

from __future__ import annotations

import numpy as np
import pytest

from siloop.charlib import agree, settle
from siloop.charlib.seqchar import OFFSETS, ROUNDS, _Lattice, _first_pass


def _first_engine(lo: float, hi: float, span: float, passes) -> float | None:
    """The search of the engine before issue 17 (seqchar.constraint at 0841c41), for a
    ``passes(offset)`` without a simulator: three rounds of eight offsets, each within the
    bracket the round before found, widened below once if the first offset passed."""
    for rnd in range(ROUNDS):
        offs = [lo + (hi - lo) * k / (OFFSETS - 1) for k in range(OFFSETS)]
        ok = [passes(o) for o in offs]
        if not ok[-1]:
            return None
        first = ok.index(True)
        if first == 0:
            if rnd == 0:
                lo, hi = lo - 2 * span, lo
                continue
            return offs[0]
        lo, hi = offs[first - 1], offs[first]
    return hi


def _search(lo: float, hi: float, span: float, passes, guess: float | None):
    trials = []

    def on(lat):
        def f(ms):
            trials.extend(ms)
            return {m: passes(lat.offset(m)) for m in ms}
        return f

    main = _Lattice(lo, hi, ROUNDS)
    m = _first_pass(main.n, on(main), None if guess is None else main.index(guess))
    if m > main.n:
        return None, trials
    if m >= 1:
        return main.offset(m), trials
    wide = _Lattice(lo - 2 * span, lo, ROUNDS - 1)
    return wide.offset(_first_pass(wide.n, on(wide), None)), trials


@pytest.mark.parametrize("span", [0.53e-9, 4.2e-9, 8.9e-9])
def test_lattice_search_returns_the_first_engines_value(span):
    lo, hi = -span, span + 0.5e-9
    main, wide = _Lattice(lo, hi, ROUNDS), _Lattice(lo - 2 * span, lo, ROUNDS - 1)
    # every place the pass threshold can sit: just below and just above each lattice point (a
    # simulation's verdict is a function of the deck, whose times carry 6 digits: never a float
    # exactly on a point), below the widened lattice and above the last point
    eps = 1e-16
    points = [main.offset(m) for m in range(main.n + 1)] + [wide.offset(m) for m in range(wide.n + 1)]
    thresholds = [p - eps for p in points] + [p + eps for p in points] + [lo - 3 * span, hi + 1e-12]
    counts = []
    for k, thr in enumerate(thresholds):
        passes = lambda o, thr=thr: o >= thr
        want = _first_engine(lo, hi, span, passes)
        guess = None if k % 3 == 0 else thr + (k % 7 - 3) * 0.01 * span
        got, trials = _search(lo, hi, span, passes, guess)
        assert got == want, f"threshold {thr:.4g}: first engine {want}, lattice search {got}"
        counts.append(len(trials))
    assert np.mean(counts) < 12 < 3 * (OFFSETS - 1) + 1      # the first engine tried 22 to 24 offsets


def test_a_search_that_never_passes_says_so():
    got, _ = _search(-1e-9, 1.5e-9, 1e-9, lambda o: False, 0.0)
    assert got is None


@pytest.mark.parametrize("load, tr", [(1e-15, 5e-12), (1e-15, 2e-9), (0.3e-12, 20e-12), (1.2e-12, 1e-9)])
def test_wait_stays_between_the_floor_and_the_full_wait(load, tr):
    w = settle.wait(load, tr)
    full = settle.full(load)
    if w is None:
        assert max(settle.FLOOR, settle.K * tr) >= full
    else:
        assert settle.FLOOR <= w < full and w == max(settle.FLOOR, settle.K * tr)


def test_no_transition_means_the_full_wait():
    assert settle.wait(0.1e-12, None) is None


def _one(kind: str, old: float, new: float) -> float:
    return agree.worst(np.array([[old]]), np.array([[new]]), kind)


@pytest.mark.parametrize("kind, old, new, ok", [
    ("cell_rise", 1.0, 1.0099, True), ("cell_rise", 1.0, 1.0101, False), ("cell_rise", 1.0, 0.9899, False),
    ("fall_transition", 0.050, 0.0519, True), ("fall_transition", 0.050, 0.0521, False),
    ("rise_constraint", -0.030, -0.0321, False), ("rise_constraint", -0.030, -0.0281, True),
    ("rise_power", 0.0100, 0.01009, True), ("rise_power", 0.0100, 0.01011, False),
    ("fall_power", 0.0100, 0.00989, False), ("capacitance", 0.002, 0.002019, True), ("capacitance", 0.002, 0.002021, False),
])
def test_agree_just_inside_and_just_outside(kind, old, new, ok):
    assert (_one(kind, old, new) <= 1) is ok


def test_agree_names_a_missing_table():
    from liberty.parser import parse_liberty
    text = ('library (x) { cell (c) { area : 1; pin (Y) { direction : output; timing () { related_pin : "A"; '
            'cell_rise (t) { index_1 ("1, 2"); values ("0.1, 0.2"); } %s } } } }')
    a = parse_liberty(text % 'cell_fall (t) { index_1 ("1, 2"); values ("0.1, 0.2"); }')
    b = parse_liberty(text % "")
    problems, _ = agree.compare(a.get_group("cell", "c"), b.get_group("cell", "c"), "c")
    assert problems and "other tables" in problems[0]
    assert not agree.compare(a.get_group("cell", "c"), a.get_group("cell", "c"), "c")[0]


def test_deck_saves_only_what_its_measures_read_and_names_the_solver():
    from pathlib import Path

    from siloop.charlib.bench import Point, deck, saved
    from siloop.charlib.corners import CORNERS
    from siloop.charlib.model import CellModel
    m = CellModel(name="c", inputs=("A",), outputs=("Y",), functions={"Y": "~A"}, netlist=Path("/dev/null"),
                  ports=("Y", "A", "VDD", "VSS"))
    pt = Point({"A": [(0.0, 0.0)]}, {"Y": 1e-15}, 1e-9,
               ["meas tran a_d TRIG v(x_a) VAL=0.6 RISE=1 TARG v(x_y) VAL=0.6 FALL=1",
                "meas tran a_qv INTEG i(vx_vdd) FROM=0 TO=1e-9"])
    assert saved([pt]) == ["v(x_a)", "v(x_y)", "i(vx_vdd)"]
    text = deck(m, CORNERS["typ"], [pt], "t", klu=True)
    assert "save v(x_a) v(x_y) i(vx_vdd)" in text and "option klu" in text
    assert "option klu" not in deck(m, CORNERS["typ"], [pt], "t")
