"""The flip-flop's setup/hold search and its leakage (issue 20).

Quick (no simulator; the engine's trial deck and ngspice replaced by a flip-flop whose clock->Q
push-out is known in closed form):
- a whole 4 x 4 setup table on the engine's slews lands at every point within ``RESOLUTION``
  above the criterion's offset, for a push-out that rises smoothly and for one with a cliff (Q
  takes the wrong value right below the limit); the lattice point the engine returned before
  issue 20 lies up to a lattice step (29 ps at 18.6 ps / 2.51 ns) above it;
- twins on the resolution: a limit ``RESOLUTION`` + 0.1 ps below a lattice point, where the
  lattice value is caught as too far, and ``RESOLUTION`` - 0.1 ps below it, where it is not;
  the search is within ``RESOLUTION`` for both;
- the bracket closing (``_close``) on three push-out shapes, and a trial that passes below one
  that fails raises;
- leakage: a state whose average at half the hold differs from the last by just past
  ``SETTLED`` raises, just inside passes; a failed measure raises; the deck integrates with
  Gear and holds each state ``HOLD``.

Slow (ngspice on sl_dff_1's Magic RC extraction at typ):
- setup, D rising, at the issue's point (D slew 18.6 ps, CLK slew 2.51 ns): the engine's value
  against a bisection on this file's own deck (its own stimulus, Gear, a 2 ps step, measures of
  its own): within ``RESOLUTION`` above the bench's limit; the engine's value passes on that
  deck and the value less ``RESOLUTION`` + ``DECKS`` fails (the twins);
- leakage: every stored state within 1 % of the cell's DC operating point in that state (this
  file's own ``.op``, Q set by a nodeset), and the engine's earlier setting (trapezoidal rule,
  2 us) more than 1 % off in at least one state.
"""

from __future__ import annotations

import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from siloop.charlib import bench, leakage, seqchar
from siloop.charlib.corners import CORNERS
from siloop.charlib.model import CellModel
from siloop.charlib.seqchar import OFFSETS, PUSHOUT, RESOLUTION, ROUNDS, _close, _first_pass, _Lattice
from siloop.errors import SiloopError

SLEWS = (0.0186e-9, 0.51636e-9, 1.263e-9, 2.5074e-9)    # the engine's constraint slews (ours.py)
RAMP = 1 / 0.6                                          # 0-100 % ramp per 20-80 % slew


# ---------------------------------------------------------------- a flip-flop in closed form

class Synthetic:
    """Setup of a flip-flop whose criterion offset is ``limit(s_d, s_c)``: at offset ``o`` the
    clock->Q delay is ``ratio(o)`` times the ample-margin delay, PUSHOUT at the limit (log-linear
    or hyperbolic in the offset), and Q ends wrong (no delay) from 0.8 x ``width`` below it; for
    the shape "cliff", right below it, the delay 3 to 6 % above the ample-margin one above it."""

    def __init__(self, shape: str, width: float = 60e-12):
        self.shape, self.width = shape, width

    def limit(self, s_d: float, s_c: float) -> float:
        rd, rc = s_d * RAMP, s_c * RAMP
        return 0.12e-9 + 0.18 * rd - 0.05 * rc + 0.01 * math.sin(7e9 * rd + 3e9 * rc) * 1e-9

    def ratio(self, o: float, limit: float) -> float | None:
        w = self.width
        if self.shape == "cliff":                      # wrong value right below the limit
            return None if o < limit else 1.06 - 0.03 * min(o - limit, w) / w
        if o < limit - 0.8 * w:
            return None
        if self.shape == "loglinear":
            return 1 + (PUSHOUT - 1) * math.exp(-(o - limit) / (0.4 * w))
        c = limit - w                                  # hyperbolic: 1 + a / (o - c)
        return 1 + (PUSHOUT - 1) * w / (o - c)

    def install(self, monkeypatch) -> dict:
        """Replace the engine's trial deck and ngspice by this flip-flop; returns counters."""
        count = {"runs": 0, "trials": 0}
        ref_d = 500e-12

        def trial(model, corner, thr, clk, edge, data, asyncs, out, kind, d_dir, s_d, s_c, offset, tag):
            return SimpleNamespace(tag=tag, offset=offset, s_d=s_d, s_c=s_c), corner.vdd

        def simulate(model, corner, points, work, name, klu=False):
            count["runs"] += 1
            res = {}
            for p in points:
                count["trials"] += 1
                if p.tag == "ref":
                    res["ref_d"], res["ref_v"] = ref_d, corner.vdd
                    continue
                r = self.ratio(p.offset, self.limit(p.s_d, p.s_c))
                res[f"{p.tag}_d"] = None if r is None else r * ref_d
                res[f"{p.tag}_v"] = 0.0 if r is None else corner.vdd
            return res

        monkeypatch.setattr(seqchar, "_trial", trial)
        monkeypatch.setattr(seqchar, "simulate", simulate)
        monkeypatch.setattr(seqchar, "_ff_pins", lambda model: ("CLK", 1, "D", [], "Q"))
        return count


THR = SimpleNamespace(ramp=lambda s: s * RAMP)
MODEL = SimpleNamespace(name="synthetic_dff")


def _lattice_value(limit: float, s_d: float, s_c: float) -> float:
    """What the engine returned before issue 20: the first passing point of the first engine's
    lattice (the search of tests/test_engine_parts.py, proven equal to it)."""
    span = THR.ramp(s_d) + THR.ramp(s_c) + 0.5e-9
    lat = _Lattice(-span, span + 0.5e-9, ROUNDS)
    m = _first_pass(lat.n, lambda ms: {k: lat.offset(k) >= limit for k in ms}, None)
    assert 1 <= m <= lat.n
    return lat.offset(m)


def _within(value: float, limit: float) -> bool:
    """The criterion to ``RESOLUTION``: the value passes and lies at most RESOLUTION above it."""
    return limit <= value <= limit + RESOLUTION


@pytest.mark.parametrize("shape", ["loglinear", "hyperbolic", "cliff"])
def test_every_point_of_a_table_is_the_criterions_to_the_resolution(monkeypatch, tmp_path, shape):
    ff = Synthetic(shape)
    count = ff.install(monkeypatch)
    table = seqchar.constraint_table(MODEL, CORNERS["typ"], THR, "setup", "rise", SLEWS, tmp_path)
    worst_old = 0.0
    for i, s_d in enumerate(SLEWS):
        for j, s_c in enumerate(SLEWS):
            limit = ff.limit(s_d, s_c)
            got = table[i][j]
            assert _within(got, limit), (f"{shape} ({s_d * 1e9:.4g}, {s_c * 1e9:.4g}) ns: {got * 1e12:.3f} ps "
                                         f"for a limit of {limit * 1e12:.3f} ps")
            worst_old = max(worst_old, _lattice_value(limit, s_d, s_c) - limit)
    assert worst_old > 10 * RESOLUTION                 # the lattice alone was off by up to a step
    # the cost: 16 points, a reference per clock slew, mostly 6 to 8 trials a point
    assert count["trials"] <= 16 * 9 + 4, count


def test_the_lattice_step_at_the_issues_point():
    """At D slew 18.6 ps and CLK slew 2.51 ns the lattice is 28.9 ps fine: the value of the
    engine before issue 20 could lie that far above the criterion."""
    span = THR.ramp(SLEWS[0]) + THR.ramp(SLEWS[3]) + 0.5e-9
    lat = _Lattice(-span, span + 0.5e-9, ROUNDS)
    assert lat.n == (OFFSETS - 1) ** ROUNDS == 343
    assert (lat.offset(2) - lat.offset(1)) * 1e12 == pytest.approx(28.92, abs=0.01)


@pytest.mark.parametrize("below, old_ok", [(RESOLUTION + 0.1e-12, False), (RESOLUTION - 0.1e-12, True)])
def test_twins_on_the_resolution(monkeypatch, tmp_path, below, old_ok):
    """The limit sits ``below`` under a lattice point of the issue's point: the lattice value is
    caught just past the resolution and passes just inside it; the search is within it for both."""
    s_d, s_c = SLEWS[0], SLEWS[3]
    span = THR.ramp(s_d) + THR.ramp(s_c) + 0.5e-9
    lat = _Lattice(-span, span + 0.5e-9, ROUNDS)
    m = round(lat.index(30e-12))                       # the lattice point near the issue's value
    limit = lat.offset(m) - below
    ff = Synthetic("hyperbolic")
    monkeypatch.setattr(ff, "limit", lambda sd, sc: limit)
    ff.install(monkeypatch)
    old = _lattice_value(limit, s_d, s_c)
    assert old == lat.offset(m)
    assert _within(old, limit) is old_ok
    got = seqchar._constraint_point(MODEL, CORNERS["typ"], THR, "setup", "rise", s_d, s_c, tmp_path, None, {})
    assert _within(got, limit), (got, limit)


def _closing(ratio, fail: float, ok: float) -> tuple[float, int]:
    seen = {o: (r is not None and r <= PUSHOUT, r) for o in (fail, ok) for r in [ratio(o)]}
    runs = [0]

    def run(offsets):
        runs[0] += 1
        for o in offsets:
            r = ratio(o)
            seen[o] = (r is not None and r <= PUSHOUT, r)
    return _close(fail, ok, seen, run), runs[0]


@pytest.mark.parametrize("shape", ["loglinear", "hyperbolic", "cliff"])
def test_close_lands_within_the_resolution(shape):
    """Brackets as wide as the lattice's widest step (53 ps): within RESOLUTION, in one run where
    the push-out is log-linear and both ends have a delay, in at most three for the hyperbolic
    push-out, by halving (one trial a run) where the fail end has none."""
    ff = Synthetic(shape)
    limit = 0.0301e-9
    for fail, ok in [(limit - 25e-12, limit + 28.9e-12), (limit - 53e-12, limit + 0.3e-12),
                     (limit - 0.4e-12, limit + 52e-12), (limit - 40e-12, limit + 13e-12)]:
        got, runs = _closing(lambda o: ff.ratio(o, limit), fail, ok)
        assert _within(got, limit), (shape, fail, ok, got)
        if shape == "cliff":
            assert runs == math.ceil(math.log2((ok - fail) / RESOLUTION)), (fail, ok, runs)
        elif shape == "loglinear" and ff.ratio(fail, limit) is not None:
            assert runs == 1, (fail, ok, runs)
        else:
            assert runs <= 3, (shape, fail, ok, runs)


def test_close_raises_when_a_pass_lies_below_a_fail():
    """Passes from 31 ps on and in a window at 28 to 29.5 ps: the closing run tries 29.1 ps
    (passes) and 30.9 ps (fails)."""
    def ratio(o):
        return 1.05 if o >= 31e-12 or 28e-12 <= o < 29.5e-12 else 1.2
    with pytest.raises(SiloopError, match="30.9 ps fails above 29.1 ps, which passes: pass/fail is not monotonic"):
        _closing(ratio, 5e-12, 55e-12)


# ---------------------------------------------------------------- leakage, without ngspice

INV = CellModel(name="c", inputs=("A",), outputs=("Y",), functions={"Y": "~A"}, netlist=Path("/dev/null"),
                ports=("Y", "A", "VDD", "VSS"))


def _leak(monkeypatch, tmp_path, measures: dict) -> tuple[list, str]:
    seen = {}

    def run(text, work, name="deck"):
        seen["text"] = text
        return dict(measures)
    monkeypatch.setattr(bench, "run_ngspice", run)
    return leakage.leakage(INV, CORNERS["typ"], tmp_path), seen.get("text", "")


@pytest.mark.parametrize("rel, settled", [(leakage.SETTLED * 0.98, True), (leakage.SETTLED * 1.02, False)])
def test_leakage_not_settled_twins(monkeypatch, tmp_path, rel, settled):
    end = -40e-12
    m = {"s0": end, "s0_half": end * (1 + rel), "s1": -30e-12, "s1_half": -30e-12}
    if settled:
        got, text = _leak(monkeypatch, tmp_path, m)
        assert got == [("!A", pytest.approx(40e-12 * 1.2)), ("A", pytest.approx(30e-12 * 1.2))]
        control = text.split("\n.control\n")
        assert len(control) == 2 and ".options method=gear" in control[0].splitlines()
        assert re.search(rf"^tran {leakage.HOLD / leakage.STEPS:.4g} {leakage.HOLD:.7g}$", control[1], re.M)
    else:
        with pytest.raises(SiloopError, match=r"state !A: not settled after 1000 us"):
            _leak(monkeypatch, tmp_path, m)


def test_leakage_failed_measure_raises(monkeypatch, tmp_path):
    with pytest.raises(SiloopError, match="state A: measure failed"):
        _leak(monkeypatch, tmp_path, {"s0": -4e-11, "s0_half": -4e-11, "s1": None, "s1_half": -3e-11})


def test_gear_only_where_asked():
    pt = bench.Point({"A": bench.const(0.0)}, {"Y": 1e-15}, 1e-9, [])
    with_gear = bench.deck(INV, CORNERS["typ"], [pt], "t", gear=True)
    assert ".options method=gear" in with_gear.split("\n.control\n")[0]
    assert "method=gear" not in bench.deck(INV, CORNERS["typ"], [pt], "t")


# ---------------------------------------------------------------- on ngspice (slow)

DECKS = 0.5e-12        # this file's deck and the engine's may place the limit this far apart (s)
BISECT = 0.25e-12      # this file's bisection resolution (s)


@pytest.fixture(scope="module")
def dff():
    from siloop import cells
    from siloop.build import build_one
    from siloop.charlib.ours import from_spec
    from siloop.charlib.thresholds import from_kit
    build_one("sl_dff_1")
    return from_spec(cells.get("sl_dff_1")), from_kit()


class Bench:
    """Setup trials of sl_dff_1 (D rising) on a deck of this file's own: capture 0, then the
    tested clock edge with D's 50 % point ``offset`` before the clock's, linear ramps (slew /
    0.6), Gear, a 2 ps step; Q's 50 % crossing and final value measured by ngspice."""

    LOAD = 5e-15

    def __init__(self, model, corner, s_d, s_c, work: Path):
        self.m, self.c, self.rd, self.rc, self.work = model, corner, s_d * RAMP, s_c * RAMP, work
        self.ref = None
        self.n = 0

    def _run(self, offset: float) -> tuple[bool, float | None]:
        from siloop.spice.ngspice import model_lib_line, run_ngspice
        vdd, rc, rd = self.c.vdd, self.rc, self.rd
        t_c = 5e-9                                   # the tested edge starts (offsets up to 3 ns)
        t_c50 = t_c + rc / 2
        t_d = t_c50 - offset - rd / 2
        stop = max(t_c + rc, t_d + rd) + 1.5e-9
        clk = [(0, 0), (0.2e-9, 0), (0.22e-9, vdd), (1.0e-9, vdd), (1.02e-9, 0), (t_c, 0), (t_c + rc, vdd)]
        d = [(0, 0), (t_d, 0), (t_d + rd, vdd)]
        pwl = lambda w: " ".join(f"{t:.9g} {v:.6g}" for t, v in w)
        nodes = {p: p.lower() for p in self.m.ports}
        text = "\n".join([
            "* test_seqchar setup trial", model_lib_line(self.c.mos), f".include {self.m.netlist}",
            f".temp {self.c.temp:g}", ".options method=gear",
            f"Vvdd vdd 0 {vdd}", "Vvss vss 0 0", f"Vclk clk 0 PWL({pwl(clk)})", f"Vd d 0 PWL({pwl(d)})",
            f"Cq q 0 {self.LOAD:g}", f"Xdut {' '.join(nodes[p] for p in self.m.ports)} {self.m.name}",
            ".control", f"tran 2p {stop:.9g} 0 2p",
            f"meas tran dq TRIG v(clk) VAL={vdd / 2:g} TD={t_c - 1e-12:.9g} RISE=1 "
            f"TARG v(q) VAL={vdd / 2:g} TD={t_c - 1e-12:.9g} RISE=1",
            f"meas tran vq FIND v(q) AT={stop - 1e-12:.9g}", "quit", ".endc", ".end", ""])
        self.n += 1
        res = run_ngspice(text, self.work, name=f"t{self.n}")
        right = res.get("vq") is not None and res["vq"] > 0.9 * vdd
        return right, res.get("dq") if right else None

    def passes(self, offset: float) -> bool:
        if self.ref is None:
            ok, self.ref = self._run(3e-9)
            assert ok and self.ref, "the flip-flop fails even with 3 ns of setup margin"
        ok, delay = self._run(offset)
        return ok and delay <= PUSHOUT * self.ref

    def limit(self, lo: float, hi: float) -> tuple[float, float]:
        """(last failing, first passing) offsets of a bisection from ``lo`` (must fail) to ``hi``
        (must pass), to ``BISECT``."""
        assert not self.passes(lo), f"passes at {lo * 1e12:.2f} ps: no bracket"
        assert self.passes(hi), f"fails at {hi * 1e12:.2f} ps: no bracket"
        while hi - lo > BISECT:
            mid = (lo + hi) / 2
            if self.passes(mid):
                hi = mid
            else:
                lo = mid
        return lo, hi


@pytest.mark.slow
def test_setup_at_the_issues_point_is_the_criterions(dff, tmp_path):
    """The issue's point (D slew 18.6 ps, CLK slew 2.51 ns, D rising, typ): the engine's value,
    from scratch, within RESOLUTION above this file's bisection (both decks' limits within
    DECKS); the value passes on this deck (just inside) and the value less RESOLUTION + DECKS
    fails (just past). Before issue 20 the engine gave the lattice point 33.09 ps, which fails the
    second twin (the limit is near 29 ps)."""
    model, thr = dff
    s_d, s_c = SLEWS[0], SLEWS[3]
    got = seqchar._constraint_point(model, CORNERS["typ"], thr, "setup", "rise", s_d, s_c, tmp_path / "engine",
                                    None, {})
    bench = Bench(model, CORNERS["typ"], s_d, s_c, tmp_path / "bench")
    lo, hi = bench.limit(got - 20e-12, got + 20e-12)
    assert hi - DECKS <= got <= hi + RESOLUTION + DECKS, \
        f"engine {got * 1e12:.3f} ps, this file's bisection ({lo * 1e12:.3f}, {hi * 1e12:.3f}] ps"
    assert bench.passes(got + DECKS), f"{got * 1e12:.3f} ps + {DECKS * 1e12} ps fails"
    assert not bench.passes(got - RESOLUTION - DECKS), f"{(got - RESOLUTION - DECKS) * 1e12:.3f} ps passes"


def _inner_nodes(netlist: Path, cell: str, ports) -> list[str]:
    """Every node of the cell's subcircuit but its ports (terminals of its R, C and X lines)."""
    nodes: dict[str, None] = {}
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "RrCc":
            nodes.update(dict.fromkeys(words[1:3]))
        elif inside and words[0][0] in "Xx":
            nodes.update(dict.fromkeys(words[1:5]))
    return [n for n in nodes if n not in ports and n != "0"]


def _operating_points(model, corner, work: Path) -> dict[str, tuple[float, float]]:
    """{state: (leakage W, Q V)}: per (D, CLK, Q), a short transient of this file's own sets the
    state (Q written through a rising clock edge, D set with the clock high, the clock falls if
    the state has it low) and gives every inner node's voltage after 10 ns; ``.op`` with D and
    CLK held and every inner node nodeset to it is the state's DC operating point."""
    from siloop.spice.ngspice import model_lib_line, run_ngspice
    vdd = corner.vdd
    inner = _inner_nodes(model.netlist, model.name, model.ports)
    nodes = {p: p.lower() for p in model.ports}
    head = ["* test_seqchar state", model_lib_line(corner.mos), f".include {model.netlist}",
            f".temp {corner.temp:g}", ".options method=gear", f"Vvdd vdd 0 {vdd}", "Vvss vss 0 0",
            "Cq q 0 1f", f"Xdut {' '.join(nodes[p] for p in model.ports)} {model.name}"]
    pwl = lambda w: " ".join(f"{t:.9g} {v:.6g}" for t, v in w)
    out = {}
    for dv in (0, 1):
        for cv in (0, 1):
            for qv in (0, 1):
                state = "&".join([("D" if dv else "!D"), ("CLK" if cv else "!CLK"), ("Q" if qv else "!Q")])
                clk = [(0, 0), (0.3e-9, 0), (0.32e-9, vdd)] + ([] if cv else [(2e-9, vdd), (2.02e-9, 0)])
                d = [(0, qv * vdd), (1.3e-9, qv * vdd), (1.32e-9, dv * vdd)]
                at = 10e-9
                tran = head + [f"Vclk clk 0 PWL({pwl(clk)})", f"Vd d 0 PWL({pwl(d)})", ".control",
                               f"tran 5p {at:g}"] + \
                    [f"meas tran n{k} FIND v(xdut.{n}) AT={at:g}" for k, n in enumerate(inner)] + \
                    [f"meas tran q FIND v(q) AT={at:g}", "quit", ".endc", ".end", ""]
                res = run_ngspice("\n".join(tran), work / state.replace("!", "n").replace("&", "_"), name="set")
                assert abs(res["q"] - qv * vdd) < 0.1 * vdd, f"{state}: Q={res['q']} after the state was set"
                sets = " ".join(f"v(xdut.{n})={res[f'n{k}']:.6g}" for k, n in enumerate(inner))
                op = head + [f"Vclk clk 0 {cv * vdd}", f"Vd d 0 {dv * vdd}", f".nodeset {sets} v(q)={res['q']:.6g}",
                             ".control", "op", "let ivdd = -i(vvdd)", "let vq = v(q)",
                             "echo opres $&ivdd $&vq", "quit", ".endc", ".end", ""]
                w = work / state.replace("!", "n").replace("&", "_")
                run_ngspice("\n".join(op), w, name="op")
                m = re.search(r"^opres (\S+) (\S+)$", (w / "op.out").read_text(), re.M)
                assert m, f"{state}: no operating point (log: {w / 'op.out'})"
                out[state] = (float(m.group(1)) * vdd, float(m.group(2)))
    return out


@pytest.mark.slow
def test_leakage_is_the_operating_points(dff, tmp_path, monkeypatch):
    model, _ = dff
    corner = CORNERS["typ"]
    ops = _operating_points(model, corner, tmp_path / "op")
    for state, (_, q) in ops.items():
        want = corner.vdd if state.endswith("&Q") else 0.0
        assert abs(q - want) < 0.05 * corner.vdd, f"{state}: the operating point holds Q={q:.3f} V"
    got = dict(leakage.leakage(model, corner, tmp_path / "now"))
    assert set(got) == set(ops)
    off = {s: got[s] / ops[s][0] - 1 for s in ops}
    assert all(abs(e) <= 0.01 for e in off.values()), {s: f"{e:+.2%}" for s, e in off.items()}
    # the engine's earlier setting: trapezoidal rule, 2 us, averaged over the last 0.2 us
    monkeypatch.setattr(leakage, "HOLD", 2e-6)
    monkeypatch.setattr(leakage, "AVG", 0.2e-6)
    monkeypatch.setattr(leakage, "SETTLED", 1.0)
    monkeypatch.setattr(leakage, "simulate", lambda *a, gear=True, **k: bench.simulate(*a, gear=False, **k))
    before = dict(leakage.leakage(model, corner, tmp_path / "before"))
    worst = max(abs(before[s] / ops[s][0] - 1) for s in ops)
    assert worst > 0.01, f"the 2 us trapezoidal run is within {worst:.2%} of every operating point"
