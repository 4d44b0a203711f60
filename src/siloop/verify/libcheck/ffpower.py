"""A D flip-flop's pin energies at one slew: its clock pin's and its data pin's ``internal_power``.

What the entries mean (groups of the CLK and D pins without a related_pin; ``when`` names the
state before the edge):

- CLK, per state of (D, Q): ``rise_power`` is the energy of one rising clock edge at the slew
  with Q not changing, ``fall_power`` of one falling edge. With D != Q a rising edge changes Q:
  that energy is Q's arc (related to CLK), and the file writes 0 there; the run shows that Q does
  change (``q_changed``) and reports the energy less the load's C VDD^2 / 2, judged by nothing. A
  falling edge with D != Q (D moved while the clock was high) opens the master, which flips: that
  is its energy.
- D, per clock level: the energy of one D edge at the slew, the clock held at that level (low:
  the master is transparent and follows D; high: only D's input stage moves); Q never changes.

The energy is the library's (``edges.energy``): VDD x (the charge drawn from VDD + the charge
returned into VSS) / 2 over the window, each charge less the quiescent current averaged over the
``QUIET`` before the edge times the window; the load's C VDD^2 / 2 is not taken off, Q does not
switch. A window runs from the edge's start to ``WAIT`` after its ramp; all waits double (up to
``TRIES`` times) until, at every window's end, both supply currents (averaged over its last
``QUIET``) are back within ``QUIET_I`` of their quiescent values and Q is at a rail.

One run per slew holds every edge. Each state is set up with fast edges (``FAST``) and left to
settle (``SETTLE``) before its measured edges: Q written through a fast clock pulse; for D = Q
the clock falls, then the measured rising and falling edges; for D != Q the clock stays high, D
moves, then the measured falling edge (the master flips) and the measured rising edge (Q
changes). Then D's edges with the clock low and with it high, Q written 0 first. Q's load is the
point's (the clock arc's first load).
"""

from __future__ import annotations

from pathlib import Path

from siloop.errors import SiloopError

from . import waves
from .edges import QUIET, QUIET_I, SETTLED, TRIES, WAIT0, energy, step_for
from .logic import term, vectors
from .setup import Dut
from .spice import Deck, Wave, node, run_transient

T0 = 0.3e-9
FAST = 20e-12
LEAD = 0.5e-9          # D set before the clock pulse that writes Q
CAPTURE = 0.6e-9       # the writing pulse's high time
SETTLE = 1.5e-9        # a fast action's aftermath, before a measured edge's quiescent average
WAIT = WAIT0


def _plan(clk: str, d: str, q: str, ramp: float, wait: float, vdd: float):
    """(the clock and data drives, the stop time, the measured edges: (pin, edge, state label,
    window start, window end, Q's level before the edge))."""
    wc, wd = Wave(0.0), Wave(0.0)
    t, marks = T0, []

    def edge(pin: str, wave: Wave, rise: bool, label: str, qv: int) -> None:
        nonlocal t
        a = t
        wave.move(t, ramp, vdd if rise else 0.0)
        t += ramp + wait
        marks.append((pin, "rise" if rise else "fall", label, a, t, qv))

    for st in vectors([d, q]):
        dv, qv = st[d], st[q]
        label = term(st)
        wd.move(t, FAST, qv * vdd)
        t += FAST + LEAD
        wc.move(t, FAST, vdd)                   # Q written
        t += FAST + CAPTURE
        if dv == qv:
            wc.move(t, FAST, 0.0)
            t += FAST + SETTLE
            edge(clk, wc, True, label, qv)
            edge(clk, wc, False, label, qv)
        else:
            wd.move(t, FAST, dv * vdd)          # D moves while the clock is high
            t += FAST + SETTLE
            edge(clk, wc, False, label, qv)     # the master flips
            edge(clk, wc, True, label, qv)      # Q changes: Q's arc
            wc.move(t, FAST, 0.0)
            t += FAST + SETTLE
    wd.move(t, FAST, 0.0)
    t += FAST + LEAD
    wc.move(t, FAST, vdd)                       # Q written 0
    t += FAST + CAPTURE
    wc.move(t, FAST, 0.0)
    t += FAST + SETTLE
    for level in (0, 1):
        label = term({clk: level})
        if level:
            wc.move(t, FAST, vdd)
            t += FAST + SETTLE
        edge(d, wd, True, label, 0)
        edge(d, wd, False, label, 0)
    return wc, wd, t, marks


def _settled(w: dict, vq: str, a: float, b: float, vdd: float) -> bool:
    t = w["time"]
    for i in ("i(vvdd)", "i(vvss)"):
        if abs(waves.mean(t, w[i], b - QUIET, b) - waves.mean(t, w[i], a - QUIET, a)) > QUIET_I:
            return False
    v = waves.level_at(t, w[vq], b)
    return min(v, vdd - v) <= SETTLED * vdd


def point(dut: Dut, clk: str, d: str, q: str, slew: float, load: float, work: Path) -> dict:
    """{pin: {'rise'/'fall' (the pin's edge): {state label: {'energy' (J), 'q_changed',
    'q_swing' (V, the largest excursion of Q from its level before the edge), 'window' (s)}}}}."""
    c, vdd = dut.conv, dut.vdd
    ramp = c.ramp(slew)
    wait = WAIT
    vq = f"v({node(q)})"
    for _ in range(TRIES):
        wc, wd, stop, marks = _plan(clk, d, q, ramp, wait, vdd)
        deck = Deck(dut.cell, dut.netlist, list(dut.ports), dut.corner, vdd, c.temp)
        deck.drives = {clk: wc.text(stop), d: wd.text(stop)}
        deck.loads = {q: load}
        w = run_transient(deck.transient(stop, step_for(ramp), [f"v({node(clk)})", f"v({node(d)})", vq,
                                                                 "i(vvdd)", "i(vvss)"]), work)
        if all(_settled(w, vq, a, b, vdd) for *_, a, b, _ in marks):
            break
        wait *= 2
    else:
        raise SiloopError(f"libcheck: {dut.cell}: pin energies at slew {slew:.4g} s have not settled "
                          f"after a wait of {wait / 2:.3g} s")
    tt, q_w = w["time"], w[vq]
    res: dict = {clk: {"rise": {}, "fall": {}}, d: {"rise": {}, "fall": {}}}
    for pin, edge, label, a, b, qv in marks:
        before = waves.level_at(tt, q_w, a)
        if abs(before - qv * vdd) > 0.1 * vdd:
            raise SiloopError(f"libcheck: {dut.cell}: Q is {before:.3f} V before the {edge} of {pin} "
                              f"(state {label}), not {qv}: the run did not set the state up")
        seg = (tt >= a) & (tt <= b)
        changed = abs(waves.level_at(tt, q_w, b) - before) > 0.5 * vdd
        e = energy(w, a, b, vdd, load if changed else 0.0)
        res[pin][edge][label] = {"energy": e, "q_changed": bool(changed),
                                 "q_swing": float(abs(q_w[seg] - before).max()), "window": b - a}
    return res
