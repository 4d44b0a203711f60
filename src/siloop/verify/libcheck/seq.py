"""A D flip-flop on the bench: clock -> Q at a table point, setup and hold by bisection, and every
(D, CLK, Q) state's leakage in a run that also proves what the flip-flop does.

Clock -> Q (clock slew = the point's slew, load = the point's load): D moves (a ``FAST`` ramp)
``LEAD`` before each rising clock edge; capture 0, then 1 (Q rises: measured), then 0 (Q falls:
measured). Per measured edge: delay from the clock's threshold to Q's, Q's transition, and the
internal energy of the window from the rising clock edge to the falling one (quiescent current
taken before D moved). The clock's charge on its rising and falling ramps and D's on its ramps
give the two pins' capacitances.

Setup (hold) for D rising or falling at (D slew, clock slew): the least data-to-clock
(clock-to-data) time between the two 50 % points at which the flip-flop still ends with the
right value and a clock -> Q delay at most ``PUSHOUT`` times the delay with an ample margin
(``MARGIN``), bracketed by trials stepping out from zero (``STEP``, doubling, within ``SPAN``)
and bisected to ``RESOLUTION``; Q's load is ``CONSTRAINT_LOAD``. For hold, Q
first holds the new value, D returns to the old one before the edge and moves to the new one
after it: Q must take the old value.

States: for every (D, CLK, Q), Q is written through a rising clock edge, D then takes its
value with the clock high (Q must not follow), the clock falls if the state has it low (a
falling edge must not capture), and after ``HOLD`` the supply current is averaged over the
last ``AVERAGE``. The run uses Gear integration: under the trapezoidal rule the supply current
of a quiet cell rings from step to step (+5 / -12 nA), ten times its leakage, and an average
over a window does not cancel it.
"""

from __future__ import annotations

from pathlib import Path

from siloop.errors import SiloopError

from . import waves
from .edges import T0, WAIT0, WAIT_PER_F, energy, step_for
from .logic import vectors
from .setup import Dut
from .spice import Deck, Wave, node, run_transient

FAST = 20e-12
LEAD = 0.5e-9
PUSHOUT = 1.10
CONSTRAINT_LOAD = 5e-15
MARGIN = 3e-9
RESOLUTION = 4e-12
SPAN = (-2.5e-9, 2.5e-9)      # the offsets searched (s): past them, no bracket is an error
STEP = 50e-12                 # the search steps out from zero by STEP, 2 STEP, 4 STEP, ... (s)
HOLD = 2e-6          # a node between two off transistors creeps for tens of us: after 2 us a
                     # state of sl_dff_1 (typ) is up to 6.3 % above its DC operating point (1 %
                     # after 50 us), inside the 25 % limit; one run holds all eight states, and a
                     # step large enough for 50 us each (0.1-0.5 us) mis-integrates the fast
                     # edges between them (a state with the clock high lost its capture)
AVERAGE = 0.2e-6
STATE_STEP = 2e-9


def clock_point(dut: Dut, clk: str, d: str, q: str, slew: float, load: float, work: Path) -> dict:
    """{'rise'/'fall' of Q: {'delay','transition','energy'}, 'caps': {pin: {'rise','fall': [C]}}}."""
    c, vdd = dut.conv, dut.vdd
    ramp = c.ramp(slew)
    wait = WAIT0 + WAIT_PER_F * load
    wc, wd = Wave(0.0), Wave(0.0)
    t, marks = T0, []
    for value in (0, 1, 0):
        t_d = t
        wd.move(t, FAST, value * vdd)
        t += FAST + LEAD
        t_up = t
        wc.move(t, ramp, vdd)
        t += ramp + wait
        t_down = t
        wc.move(t, ramp, 0.0)
        t += ramp + wait
        marks.append((value, t_d, t_up, t_down))
    deck = Deck(dut.cell, dut.netlist, list(dut.ports), dut.corner, vdd, c.temp)
    deck.drives = {clk: wc.text(t), d: wd.text(t)}
    deck.loads = {q: load}
    vecs = [f"v({node(clk)})", f"v({node(q)})", "i(vvdd)", "i(vvss)", f"i(v{clk.lower()})", f"i(v{d.lower()})"]
    w = run_transient(deck.transient(t, step_for(ramp), vecs), work)
    tt, vc, vq = w["time"], w[f"v({node(clk)})"], w[f"v({node(q)})"]
    res: dict = {"caps": {clk: {"rise": [], "fall": []}, d: {"rise": [], "fall": []}}}
    for k, (value, t_d, t_up, t_down) in enumerate(marks):
        if abs(waves.level_at(tt, vq, t_down) - value * vdd) > 0.01 * vdd:
            raise SiloopError(f"libcheck: {dut.cell}: Q is not {value} before the clock falls "
                              f"(slew {slew:.3g} s, load {load:.3g} F): not captured or not settled")
        if k == 0:
            continue
        rising = value == 1
        t_in = waves.cross(tt, vc, c.delay_in * vdd, True, t_up, clk)
        t_out = waves.cross(tt, vq, c.delay_out * vdd, rising, t_up, q)
        lo = waves.cross(tt, vq, (c.slew_lo if rising else c.slew_hi) * vdd, rising, t_up, q)
        hi = waves.cross(tt, vq, (c.slew_hi if rising else c.slew_lo) * vdd, rising, t_up, q)
        e = energy(w, t_up, t_down, vdd, load, quiet_end=t_d)
        res["rise" if rising else "fall"] = {"delay": t_out - t_in, "transition": (hi - lo) / c.derate,
                                            "energy": e}
        ic, idd = w[f"i(v{clk.lower()})"], w[f"i(v{d.lower()})"]
        res["caps"][clk]["rise"].append(-waves.integral(tt, ic, t_up, t_up + ramp) / vdd)
        res["caps"][clk]["fall"].append(waves.integral(tt, ic, t_down, t_down + ramp) / vdd)
        qd = -waves.integral(tt, idd, t_d, t_d + FAST) / vdd
        res["caps"][d]["rise" if rising else "fall"].append(abs(qd))
    return res


def _trial(dut: Dut, clk: str, d: str, q: str, kind: str, d_rise: bool, s_d: float, s_c: float,
           offset: float, work: Path) -> tuple[bool, float | None]:
    """(Q ended right, the clock -> Q delay or None) for one offset."""
    c, vdd = dut.conv, dut.vdd
    new = 1 if d_rise else 0
    old = 1 - new
    prior, expect = (old, new) if kind == "setup" else (new, old)
    rd, rc = c.ramp(s_d), c.ramp(s_c)
    wc, wd = Wave(0.0), Wave(prior * vdd)
    t = T0
    wc.move(t, FAST, vdd)                     # write the prior value
    t += FAST + 0.6e-9
    wc.move(t, FAST, 0.0)
    t += FAST + 0.4e-9
    if kind == "hold":
        wd.move(t, FAST, old * vdd)
    t += FAST + rd + abs(offset) + 0.6e-9
    t_c50 = t + c.delay_in * rc
    t_d50 = t_c50 - offset if kind == "setup" else t_c50 + offset
    wd.move(t_d50 - c.delay_in * rd, rd, new * vdd)
    wc.move(t, rc, vdd)
    stop = max(t + rc, t_d50 + rd) + 1.5e-9
    deck = Deck(dut.cell, dut.netlist, list(dut.ports), dut.corner, vdd, c.temp)
    deck.drives = {clk: wc.text(stop), d: wd.text(stop)}
    deck.loads = {q: CONSTRAINT_LOAD}
    w = run_transient(deck.transient(stop, step_for(min(rd, rc)), [f"v({node(clk)})", f"v({node(q)})"]), work)
    tt, vq = w["time"], w[f"v({node(q)})"]
    right = abs(waves.level_at(tt, vq, stop) - expect * vdd) < 0.1 * vdd
    if not right:
        return False, None
    try:
        t_in = waves.cross(tt, w[f"v({node(clk)})"], c.delay_in * vdd, True, t - 1e-12, clk)
        t_out = waves.cross(tt, vq, c.delay_out * vdd, expect == 1, t - 1e-12, q)
    except SiloopError:
        return False, None
    return True, t_out - t_in


def constraint(dut: Dut, clk: str, d: str, q: str, kind: str, d_rise: bool, s_d: float, s_c: float,
               work: Path) -> float:
    """The setup or hold time (s) at one (D slew, clock slew) point."""
    ok, ref = _trial(dut, clk, d, q, kind, d_rise, s_d, s_c, MARGIN, Path(work) / "ref")
    if not ok:
        raise SiloopError(f"libcheck: {dut.cell}: no capture even with {MARGIN * 1e9:g} ns of {kind} margin")
    n = 0

    def passes(off: float) -> bool:
        nonlocal n
        n += 1
        good, delay = _trial(dut, clk, d, q, kind, d_rise, s_d, s_c, off, Path(work) / f"t{n}")
        return good and delay <= PUSHOUT * ref

    try:
        lo, hi = waves.bracket(passes, STEP, *SPAN)
    except ValueError as exc:
        end = SPAN[0] if str(exc) == "lo_end" else SPAN[1]
        how = "passes even" if end < 0 else "fails even"
        raise SiloopError(f"libcheck: {dut.cell}: {kind} {how} at {end * 1e9:g} ns: no bracket") from None
    return waves.least_passing(passes, lo, hi, RESOLUTION)


def states(dut: Dut, clk: str, d: str, q: str, work: Path) -> list[dict]:
    """Per (D, CLK, Q) in binary order: {'in': {d, clk, q}, 'leakage': W, 'q_ok': Q held its value
    through the whole state, 'captured': Q took the value at the rising edge}; and the run's
    clock edges and Q moves under the key 'moves' of the first row."""
    vdd = dut.vdd
    wc, wd = Wave(0.0), Wave(0.0)
    t, marks = T0, []
    for st in vectors([d, clk, q]):
        if wc.v:
            wc.move(t, FAST, 0.0)
            t += FAST + 0.5e-9
        wd.move(t, FAST, st[q] * vdd)
        t += FAST + LEAD
        t_up = t
        wc.move(t, FAST, vdd)
        t += FAST + 1e-9
        t_cap = t
        wd.move(t, FAST, st[d] * vdd)
        t += FAST + 0.5e-9
        if not st[clk]:
            wc.move(t, FAST, 0.0)
            t += FAST
        t += HOLD
        marks.append((st, t_up, t_cap, t))
    deck = Deck(dut.cell, dut.netlist, list(dut.ports), dut.corner, vdd, dut.conv.temp)
    deck.drives = {clk: wc.text(t + 0.1e-9), d: wd.text(t + 0.1e-9)}
    deck.loads = {q: 1e-15}
    deck.options = "method=gear"        # the trapezoidal rule rings in the supply current
    w = run_transient(deck.transient(t + 0.1e-9, STATE_STEP, [f"v({node(clk)})", f"v({node(q)})", "i(vvdd)"]), work)
    tt, vq = w["time"], w[f"v({node(q)})"]
    rows = []
    for st, t_up, t_cap, t_end in marks:
        want = st[q] * vdd
        seg = (tt >= t_cap) & (tt <= t_end)
        held = bool(seg.any()) and float(abs(vq[seg] - want).max()) < 0.1 * vdd
        rows.append({"in": st, "captured": abs(waves.level_at(tt, vq, t_cap) - want) < 0.1 * vdd,
                     "q_ok": held,
                     "leakage": -waves.mean(tt, w["i(vvdd)"], t_end - AVERAGE, t_end) * vdd})
    return rows
